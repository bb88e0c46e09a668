.. ----------------------------------------------------------------------------
.. README.rst    gdsfactory cells and the column routing example
.. ----------------------------------------------------------------------------

===================================
gdsfactory cells and column routing
===================================

1. Cells
========

The lekvane PDK for gdsfactory (lekvane.tech.pdk) holds the kit's layers, the
li1, met1 and met2 wire cross-sections and the cells listed below. The
generator activates the PDK whenever it draws, and a script can activate it
itself with ``pdk.activate()`` before calling ``gf.get_component``.

=======  ===============================  =========================  ==================================
Cell     Arguments                        Defaults                   Returns
=======  ===============================  =========================  ==================================
slice    pitch (um), drive, style,        2.72, 1, cmos, inv         one slice (lekvane__inv_1)
         function
column   name                             lekvane__column_mixed      a driver column
via1     none                                                        one via from met1 to met2
=======  ===============================  =========================  ==================================

The slice arguments are those of the slice command. Style is cmos or pseudo,
function is inv, buf or clkbuf, and the pseudo style draws inverters only. The
pitch must be a whole number of 0.34 um met1 tracks and at least 8 tracks.
The columns are lekvane__column_mixed and lekvane__column_t11. Any other value
raises ValueError, as does a drive that cannot be drawn at the given pitch.

Slices and columns keep the names of their GDS, LEF and CDL views, and a cell
asked for twice with the same arguments is returned from the cache. Note that
drawing a cell again through lekvane.layout (as the library build does)
replaces the cell of that name, so a component taken from the PDK before then
must be fetched again.

2. Ports
========

Every port is electrical, on met1 (68/20), and carries the met1 cross-section
of its own width. Each lies on the met1 pin shape under the cell's met1 label
of the same name. The ports are listed below, with n the number of slices in a
column and W its width.

==================  ======  ===========================================  =====  ===========
Port                Cell    Position                                     Faces  Width (um)
==================  ======  ===========================================  =====  ===========
A                   slice   west edge of the input pad                   west   0.29
Y                   slice   east edge of the output pad                  east   0.29
A0 to An-1          column  west edge of the input strap, at x = 0       west   0.29
Y0 to Yn-1          column  east edge of the output strap, at x = W      east   0.29
VSS                 both    centre line of the lowest VSS rail           south  rail length
VDD                 both    centre line of the highest VDD rail          north  rail length
==================  ======  ===========================================  =====  ===========

The signal pads are 0.29 um square (an mcon and its met1 enclosure) on the
signal track. In a slice the input pad lies inside the cell, east of the tap
column. The signal track carries no met1 between either pad and the side edge
it faces, so a met1 wire can reach the pad along the track.

A column has a rail on every pitch, and only one rail of each net carries a
port. In a column of an even number of slices both edge rails carry VSS, so
the VDD port lies one pitch below the top edge, with the top slice's met1
above it. It should be reached on met2 or higher. The other rails are not
ports. They must be joined by the power grid, and the column's LEF lists all
of them.

3. Via
======

The via1 cell is a single cut with square landing pads, sized from the rules
below so that every side of the cut meets the two-edge enclosure.

=========  ======  ==============  ==================================
Shape      Layer   Size (um)       Rules
=========  ======  ==============  ==================================
Cut        68/44   0.15 x 0.15     via.1a_a, via.1a_b
met1 pad   68/20   0.32 x 0.32     via.4a (0.055), via.5a (0.085)
met2 pad   69/20   0.32 x 0.32     m2.4 (0.055), m2.5 (0.085)
=========  ======  ==============  ==================================

Port e1 is on met1 at the east edge of the pad, facing east, and port e2 on
met2 at the west edge, facing west. Both are 0.32 um wide.

4. Column routing example
=========================

The example column_routing.py places a column and brings each input out to a
met2 pin at the column's west side. From every A port a met1 wire as wide as
the strap (0.29 um) runs 1.0 um west to a via1, and a met2 pin 0.5 um long and
0.32 um wide continues west from the via. The pin is drawn on met2.drawing and
met2.pin (69/16), with a met2.label (69/5) text of the input's name at its
centre. The column is placed 1.82 um east of the origin, so that the pins
begin at x = 0, and the block's prBoundary runs from the origin to the
column's east edge. The routed block has one port on each pin, facing west,
and passes on the column's Y, VDD and VSS ports. Their met1 labels are
repeated in the block's own top cell, where LVS and the LEF writer look for
ports.

The example is run with an output folder and, optionally, a column name.

.. code-block:: shell

   .venv/bin/python doc/examples/column_routing.py example --column lekvane__column_t11

It writes the views of lekvane__column_t11_routed into the folders below.

=======  ==================  ====================================================
Folder   View                Contents
=======  ==================  ====================================================
gds      GDS                 the column and the vias as instances, wires and pins
cells    CDL schematic       one instance of the column
verilog  structural Verilog  one instance of the column
lef      CLASS BLOCK LEF     A pins on met2, Y, VDD and VSS pins on met1
=======  ==================  ====================================================

An unknown column name stops it with exit status 2, and nothing is written.

5. Checks
=========

The library build runs the example on lekvane__column_mixed and writes
lekvane__column_mixed_routed under build/. Its committed CDL, LEF and Verilog
must equal the rebuilt ones, and its outline is 22.06 x 27.20 um (the lef
check of ``signoff``). ``signoff`` judges the block on every run as a cell
with no Liberty. Its drc check runs the kit's KLayout deck and Magic's rules
over the wires, vias and pins, and its lvs check matches the extracted layout
against the schematic, so that every met2 pin must reach its own input and no
other net. The lef and logic checks judge the abstract and the Verilog netlist
as for the columns.

The tests check the example's own code: the ports and outline of the routed
block, the place of every pin and label, the views it writes and the refusal
of an unknown column.
