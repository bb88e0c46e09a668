.. ----------------------------------------------------------------------------
.. slice_frame.rst    Slice frame edge lines, rows and tracks
.. ----------------------------------------------------------------------------

===========
Slice frame
===========

1. Frame
========

Every slice is drawn in one frame, which fixes everything a slice shares with a
neighbour at a junction. At the default pitch of 8 met1 tracks (2.72 um on the
0.34 um met1 pitch) the frame follows the kit's unithd row, so a slice is a
legal row cell that abuts sky130_fd_sc_hd cells and flipped copies of itself.
The width is a whole number of 0.46 um unithd sites.

All values below are in um at the default pitch, with x measured from the left
edge and y from the VSS edge. W is the slice width. The values are kept in
lekvane/tech/frame.py, and the generator in lekvane/layout/slice.py reads them
from there.

2. Rails and well
=================

The rails, their straps and the n-well run the full width of the slice, as
listed below.

=============  =====  =================  ================  ==========================
Shape          Layer  x                  y                 Note
=============  =====  =================  ================  ==========================
VSS rail       met1   0 to W             -0.24 to 0.24     0.48 wide, centred on 0
VDD rail       met1   0 to W             2.48 to 2.96      0.48 wide, centred on 2.72
VSS strap      li1    0 to W             -0.085 to 0.085   0.17 wide
VDD strap      li1    0 to W             2.635 to 2.805    0.17 wide
Rail contacts  mcon   0.23 + 0.46 k      0 and 2.72        one in every site
N-well         nwell  -0.19 to W + 0.19  1.305 to 2.91     0.19 beyond three edges
=============  =====  =================  ================  ==========================

Each rail is centred on its edge, so a neighbour flipped about that edge shares
it. The well overhangs the top and both side edges by the same 0.19 um as the
kit's cells and merges with theirs.

3. Implants
===========

The implant shapes are listed below. Device implants run flush to the right
edge, as the kit's cells paint theirs, so they merge with any neighbour's.

==================  =====  ============  ===============  =========================
Shape               Layer  x             y                Rule
==================  =====  ============  ===============  =========================
VSS edge band       nsdm   0 to W        -0.19 to 0.19    as the kit's cells
VDD edge band       psdm   0 to W        2.53 to 2.91     as the kit's cells
Pull-down implant   nsdm   0.45 to W     up to 1.01       nsd.5a, nsdm.1
Pull-up implant     psdm   0.45 to W     1.36 and up      psd.5a, psdm.1
p-tap implant       psdm   0 to 0.45     0.19 to 0.97     psd.5a
n-tap implant       nsdm   0 to 0.45     1.395 to 2.53    nsd.5a
Low-Vt implant      lvtn   gates ± 0.18  0.19 to 1.065    lvtn.4b, lvtn.1a, lvtn.2
Top hvtp strip      hvtp   0 to W        2.34 to 2.72     hvtp.1, hvtp.4
Tap column hvtp     hvtp   0 to 0.46     1.25 to 2.72     as the kit's tap cell
==================  =====  ============  ===============  =========================

The CMOS pull-downs are nfet_01v8_lvt devices, and a pseudo-NMOS pull-down may
be. One lvtn rectangle covers each run of lvt pull-down fingers, and a
pull-down of nfet_01v8 has none. The rectangle encloses the gates by 0.18 um
and stays at least 0.19 um (half of lvtn.2) inside every edge. An lvtn drawn flush with the VSS edge would meet a
flipped neighbour's lvtn across the shared rail. Wherever a kit cell, which has
no lvtn, then sits beside one of the two, the merged shape has a width neck or
a corner-to-corner touch that fails lvtn.1a and lvtn.2.

The pull-ups are plain pfet_01v8 devices, so the slice cannot carry the kit's
full-width hvtp band over them. Every kit cell paints hvtp from y = 1.25 up to
the VDD edge across its width, and without hvtp at its own top edge a slice
would leave two kit cells' hvtp touching at a single corner across the shared
VDD rail (a kit cell beside the slice in one row, and one in the flipped row
beyond the same side edge). The slice therefore draws a 0.38 um hvtp strip
(hvtp.1) along its whole top edge, which merges with any neighbour's hvtp in
both rows, and it covers its tap column with hvtp as the kit's tap cell does.
The strip keeps 0.18 um from the highest pull-up gate, which is the hvtp
enclosure of a gate that the 0.36 um FET spacing of hvtp.4 counts on.

4. Device rows
==============

The diffusion of every device lies inside one of the two rows below.

=====  ================  ==============  ============
Row    Devices           y               Finger width
=====  ================  ==============  ============
n-row  pull-down (nfet)  0.37 to 0.885   up to 0.515
p-row  pull-up (pfet)    1.485 to 2.16   up to 0.675
=====  ================  ==============  ============

The top of the n-row is held at 0.885 because nsdm must enclose n-diffusion by
0.125 um (nsd.5a), which puts the nsdm top at 1.01. That nsdm must keep 0.38 um
(nsdm.1) from the n-tap implant of the kit's tap cell
sky130_fd_sc_hd__tapvpwrvgnd_1, which starts at y = 1.395. The bottom of the
n-row is held at 0.37 so that the lvtn, enclosing the gates by 0.18 um, ends
0.19 um inside the VSS edge. The unithd row's own n-row starts at 0.235, and
the slice gives up that strip to keep the lvtn clear of the edge.

The bottom of the p-row is the well edge plus the 0.18 um n-well enclosure of
p-diffusion (diff/tap.8). The pull-up psdm starts at 1.36, which keeps 0.385 um
from the tap cell's p-tap implant ending at 0.975 (psdm.1 asks 0.38) and still
encloses the row by 0.125 um. The top of the p-row is 0.18 um below the hvtp strip.
Both kinds of finger are drawn at the bottom of their row, so the gap between
the rows, which holds the input contact and the output bar, is the same for
every drive.

Every diffusion must lie within 15 um of a tap (the latch-up reach). Where
the next fingers would lie farther from the last tap column, the generator
ends the diffusion and inserts another tap column before going on, so an
inverter above drive 16 with the current unit carries two or more. Section 5
gives the inner column.

5. Tap column
=============

Every slice carries one tap column, one site (0.46 um) wide, at its left edge.
Its shapes are given below, with the psdm around the p-tap and the nsdm around
the n-tap.

=====  =====  ==============  ==============  ===========  ==============
Tap    Layer  x               y               Implant x    Implant y
=====  =====  ==============  ==============  ===========  ==============
p-tap  tap    0.135 to 0.305  0.315 to 0.845  0 to 0.45    0.19 to 0.97
n-tap  tap    0.135 to 0.305  1.52 to 2.405   0 to 0.45    1.395 to 2.53
=====  =====  ==============  ==============  ===========  ==============

The p-tap sits in the n-row and the n-tap in the p-row, each joined to its rail
strap in li1. The left tap edge at 0.135 um is half of difftap.3, so the taps
of two slices mirrored about a side edge keep 0.27 um. The implant boundary at
x = 0.45 encloses the tap, which ends at 0.305, by 0.145 um, and the first
device diffusion, which starts at x = 0.575 (difftap.3 from the tap), by
0.125 um.

An inner tap column has the same taps and rail straps, 0.27 um (difftap.3)
from the diffusion on either side. Its psdm and nsdm are 0.125 um wider than
the tap on each side (0.42 um, above psdm.2 and nsdm.2), and the device
implants are opened over it, so they enclose the device diffusion on either
side by 0.145 um. It carries hvtp 0.46 um wide from y = 1.25, as
the left column does. The poly bar and the output bar of the stage cross it
between the two taps, so its fingers need no second input contact.

The taps are kept clear of the edge bands. A tap under a rail would lie in the
kit's opposite implant band wherever a kit cell abuts the slice (an n-tap under
VDD would sit in psdm and be read as a p-tap in the n-well).

6. Side edges
=============

Every shape other than the rails, li1 straps, wells, implants and the npc band
of a pseudo-NMOS load keeps at least half its spacing rule from the left and
right edges, so any slice can abut any other slice or a kit cell. The
clearances are given below.

=========  =========  =========
Layer      Clearance  Rule
=========  =========  =========
diff, tap  0.135      difftap.3
poly       0.105      poly.2
li1        0.085      li.3
met1       0.07       m1.2
=========  =========  =========

7. Device columns and stages
============================

Source and drain contacts are placed in columns at the contacted pitch, which is
the licon width (0.17) plus twice the contact-to-gate spacing of licon.11
(0.055) plus the longer gate length of the stage. The current unit gives 0.435
um. Gates are placed by their left edge, so both edges of a 0.155 um gate fall
on the 5 nm grid.

A stage draws two pull-down fingers for every pull-up finger. The pull-up
fingers sit on gates 2 and 3 of every four, so each pair shares a VDD source
and every p-diffusion island ends on drains. The gates of a stage are joined by
a poly bar between the rows, and the input poly contact is placed in the first
column with 0.10 um of npc around it. The drains are joined by an li1 bar on
the signal track.

A pseudo-NMOS stage takes its sizes from the description in
lekvane/tech/devices.py, which gives one pull-down and one load stack for each
unit of drive. The pull-down is nfet_01v8 or nfet_01v8_lvt with its own length
and finger count, so its column pitch is set by its gate alone (0.43 um for the
committed 0.15 um gate). A load stack is one or more pfet_01v8 fingers in
series, gates on VSS, between an output column and a VDD column. The inner
nodes of a stack take no contact, so its gates are placed 0.21 um (poly.2)
apart, and a stack of s fingers of length L spans 0.28 + s L + 0.21 (s - 1) um
between its two contacted columns. The stacks lie at the top of the p-row over
the pull-down and alternate in direction leftwards from the last pull-down
column, which is always an output column of the load. The output columns drop
to the output bar in li1. Placing the load diffusion at the top of the row
keeps the load gates 0.21 um (poly.2) or more above the input's poly bar.

The input contact is placed in the first column of the stage, and the stage is
as wide as the wider of its pull-down and its load. A load of an even number of
stacks ends on an output column at the left, which needs a further 0.34 um so
that its li1 clears the input pad by 0.17 um (li.3). Where the load is the
wider, the pull-down is placed under the right end of the load and the input's
poly bar runs from the contact to the first pull-down gate.

The load gates are joined by a poly bar 0.075 um (poly.4) above their
diffusion. A poly strip at the right end carries them down to a poly contact on
the signal track. This contact is placed 0.34 um right of the last column, or
0.42 um where that column is a drain with its li1 widened at the sides, so that
its li1 clears the output bar by 0.17 um (li.3). li1 ties the contact down to
the VSS rail. The npc around this contact runs to the right edge of the slice.
The kit's cells run their npc band to both side edges, and an npc that stopped
short of the edge would lie closer than 0.27 um (npc.2) to theirs. A
pseudo-NMOS stage must therefore be the last stage of its slice.

A pseudo-NMOS stage that would reach beyond the 15 um tap reach is split at
inner tap columns into runs of whole units of drive, as a CMOS stage is. Every
run has its own input contact, load and load gate contact, and the inner tap
column is placed with its li1 0.17 um (li.3) right of that contact's li1. The
inputs and outputs of the runs are joined in met1 as in a split CMOS stage, but
not by a poly bar, which would cross the load gate contact. A description is
refused when one unit of drive does not fit within tap reach, which at 8
tracks allows at most 22 load fingers of 0.40 um in series.

8. Pins and signal track
========================

The signal track is the met1 track nearest the middle of the gap between the
rows. At 8 tracks it is track 3 counted from zero, at y = 0.17 + 3 × 0.34 =
1.19, the row the kit's cells use for their pins. The input poly contact and
the output bar are centred on it, 0.19 um (licon.14) or more from both rows.
The pins are listed below.

====  =========  ===================================  ========================================
Pin   Direction  Shapes                               Place
====  =========  ===================================  ========================================
A     input      li1 pin, mcon, 0.29 square met1 pad  first li1 column right of the tap column
Y     output     li1 pin, mcon, 0.29 square met1 pad  rightmost li1 column
VDD   power      met1 rail                            top edge
VSS   ground     met1 rail                            bottom edge
====  =========  ===================================  ========================================

The pads of A and Y are centred on the signal track.

9. Rules
========

The rules behind the frame are summarised below, with the names and values of
lekvane/tech/rules.py.

================  =====  ==================================================
Rule              Value  Use in the frame
================  =====  ==================================================
difftap.3         0.27   tap to device diffusion, half at each side edge
diff/tap.8        0.18   n-well over the p-row
diff/tap.10       0.18   n-well over the n-tap
nsd.5a            0.125  nsdm around the n-row and the n-tap
psd.5a            0.125  psdm around the p-row and the p-tap
nsdm.1            0.38   n-row implant to the kit tap cell's n-tap implant
psdm.1            0.38   p-row implant to the kit tap cell's p-tap implant
hvtp.1            0.38   height of the top hvtp strip
hvtp.4            0.36   pull-up gates 0.18 below the top hvtp strip
licon.14          0.19   input contact to both rows
lvtn.4b           0.18   lvtn around the lvt pull-down gates
lvtn.1a           0.38   lvtn width across a junction
lvtn.2            0.38   lvtn inset of 0.19 from every edge
licon.3           0.17   contact width in the contacted pitch
licon.11          0.055  contact to gate in the contacted pitch
npc.poly_contact  0.10   npc around the input poly contact
poly.2            0.21   poly clearance at the side edges, load gates to the input bar
poly.4            0.075  load gate bar and strip to the load diffusion
li.3              0.17   li1 clearance at the side edges
m1.2              0.14   met1 clearance at the side edges
m1.5              0.06   met1 pad around the pin mcon
================  =====  ==================================================

10. Other pitches
=================

A slice can be drawn at any whole number T of met1 tracks from 8 upwards. The
extra height of (T − 8) × 0.34 um is split between the two rows. The well edge
and every line tied to it move up by half of the extra (L below, snapped to the
5 nm grid), lines tied to the VDD edge follow the pitch, and lines near the VSS
edge stay. The lines that move are listed below.

=================  ===========================  ==============
Line               At T tracks                  At 9 tracks
=================  ===========================  ==============
Pitch              0.34 T                       3.06
Well edge          1.305 + L                    1.475
n-row              0.37 to 0.885 + L            0.37 to 1.055
p-row              1.485 + L to pitch − 0.56    1.655 to 2.5  
Pull-down nsdm     up to 1.01 + L               up to 1.18
Pull-up psdm       from 1.36 + L                from 1.53
p-tap              0.315 to 0.845 + L           0.315 to 1.015
n-tap implant      from 1.395 + L               from 1.565
n-tap              1.52 + L to pitch − 0.315    1.69 to 2.745
VDD edge band      from pitch − 0.19            from 2.87
Signal track       nearest the gap's middle     3 (y = 1.19)
=================  ===========================  ==============

Slices at more than 8 tracks are not row cells. Their LEF is CLASS BLOCK, and
such a slice is listed in the sign-off configuration with row = false.

11. Verification
================

The test tests/test_frame.py compares the frame's edge lines at the default
pitch with the kit's row conventions read from the kit's GDS.
