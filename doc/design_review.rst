.. ----------------------------------------------------------------------------
.. design_review.rst    Design review findings and their cover
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the first review
===============================

The design review raised ten findings against the architecture before any
layout was drawn. Each is restated below with the case that fails, its
severity, the fix now in the design and the test or sign-off run that covers
it. Where the covering test or run is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - blocker
     - Every kit cell paints nsdm 0.19 um across its VSS edge and psdm 0.19 um
       across its VDD edge. A tap under a rail then lies in the opposite
       implant next to a kit cell (an n-tap under VDD sits in psdm and is read
       as a p-tap in the n-well). Moving the taps clear of the bands inside
       the device rows, as the kit's tap cell does, leaves 0.69 um for
       W_n + W_p, less than two minimum devices.
     - The frame takes the unithd edge lines and every slice carries one tap
       column at its left edge, clear of the edge bands (doc/slice_frame.rst).
     - tests/test_frame.py (frame against the kit's edge lines). ``signoff
       run`` drc and abutment with kit cells on lekvane__inv_1 and
       lekvane__inv_4, which pass.
   * - 2
     - blocker
     - Timing-driven global placement in the flow runs remove_buffers, which
       deletes every Y = A slice between a decoder net and a port, so the
       routed check finds no lekvane__buf_2. Footprint matching on sky130hd
       also lets repair swap one slice for another.
     - dont_touch on every slice instance before global placement, and a
       cell_footprint of its own for every slice.
     - Built. block/dont_touch.tcl runs before floorplan, where the flow
       first removes buffers, joins the slices' VDD and VSS pins to the grid
       (global connections skip dont_touch instances) and sets dont_touch on
       the ten slice instances, one of each row cell, stopping the flow if
       it finds any other number. The Liberty writer gives every slice a
       cell_footprint of its own. ``make block`` builds the select-line
       driver bank on sky130hd, and in ``signoff run signoff/lekvane.toml``
       (the run made for findings 6 to 8 of section 3, 343 routed instances)
       the routed check finds every row cell as now drawn in it and passes
       its DRC (Magic and KLayout) and LVS (162 devices match).
   * - 3
     - blocker
     - A Monte Carlo study of 200 samples is 200 ngspice starts of about 8 s
       each, repeated by the study, plus about 1,000 transient bisection steps
       at supplies where a stage takes microseconds. A CI run would take about
       three hours.
     - Full swing is read from two DC operating points, with ten chain copies
       in each of 30 samples. Studies read the results of ``signoff``, and the
       budget is counted in ngspice starts and printed for every stage.
     - Not built yet. The stage times that .ci/run prints on every run will
       cover it.
   * - 4
     - blocker
     - The pseudo-NMOS load was to be sized at the sf corner, but the installed
       sf section lowers the nfet_01v8_lvt threshold by 27 mV and raises the
       pfet_01v8 threshold magnitude by 37 mV. It is n-fast, the easiest case
       for the low level, and a load that meets 10% there leaves the output
       near the top rail at the other skewed corner.
     - Both levels are bounded, the low level at the p-fast corner and the
       high level at the n-fast corner. Corners are named by their measured
       direction, and the supply floor is stated for each corner.
     - Built. The device study (``make devices``, doc/reports/devices.rst
       section 6) measures sf as n-fast and fs as p-fast at -40, 27 and
       125 C, and test_report_skew_directions_of_sf_and_fs in
       tests/test_study_devices.py fails if either ever changes. The
       pseudo-NMOS stage study (``make pseudo-load``,
       doc/reports/pseudo_load.rst) takes the floors of both levels from the
       build's chain code at sf and fs, and picks one nfet_01v8_lvt finger of
       0.515/0.35 um under two pfet_01v8 load fingers of 0.42/0.25 um in
       series, whose sf and fs floors at 25 C are 0.280 V and 0.350 V.
       tests/test_study_pseudo.py checks its sf floor at 25 C with a
       hand-written 31-stage chain deck. lekvane__pninv_1 and
       lekvane__pninv_2 carry that stage, their ``levels`` entry in
       signoff/lekvane.toml states the 10% to 90% swing, and ``signoff run``
       passes drc, abutment, lvs, lef, logic, liberty and arcs on both at
       all four corners. Their datasheets give the chain floors at tt, sf
       and fs at -40, 27 and 125 C (``make library``). The stage built
       before that study had an sf floor of 0.425 V at 25 C and was left out
       of the 0.40 V corners. In tests/test_characterise.py,
       test_levels_at_the_swing_line takes a level just inside and just
       outside 10% of its rail, test_pseudo_cell_just_below_its_floor_is_left_out
       and test_highest_floor_refuses_the_corner judge the left-out corners,
       and test_pseudo_levels_and_static_current_against_a_hand_deck repeats
       the levels and the static current with a hand-written op deck.
       tests/test_layout.py checks the load's gate tie to VSS and its
       clearance from the input, and the planted fault
       tests/faults/pninv1_float_load.patch, which floats the load gates of
       lekvane__pninv_1, is caught by lvs on every sign-off run.
   * - 5
     - major
     - Equations 12 to 14 of "Computing With Subthreshold Leakage:
       Device/Circuit/Architecture Co-Design for Ultralow-Power Subthreshold
       Operation" (Section III-B) hold the pfet fully on. Applied to the
       balanced CMOS lekvane__inv_1 they leave about 2% net discharge current
       at 0.30 V and no crossing of Vdd/2 at 0.15 to 0.25 V, so the 25% bar
       fails although the inverter switches. The extracted capacitors alone do
       not give C_L.
     - The equations are used as printed for lekvane__pninv_1. For
       lekvane__inv_1 the pull-up gate follows the input. C_L is taken at
       each output level from a charge run of the extracted driver and load,
       wiring included.
     - The delay integral study (``make delay-integral``,
       doc/reports/delay_integral.rst), which CI rebuilds and holds equal to
       the committed report. Both edges of both cells lie within 25% of an
       ngspice transient of the extracted FO1 pair at every supply from 0.15
       to 0.40 V, the largest errors being -23.6% (lekvane__inv_1) and -20.2%
       (lekvane__pninv_1). With the pull-up held on, the study's own tables
       give lekvane__inv_1 no crossing up to 0.30 V, where its output stays
       at 0.19 V, one step higher than the review found.
   * - 6
     - major
     - The default gmin of ngspice (1e-12 S) adds 0.3 pA to a drain current at
       0.3 V. That is 60.8 times the off current of a minimum nfet_01v8
       (4.938 fA at tt and 27 C, from ``python -m lekvane.study.unit`` in
       doc/reports/unit_sizing.rst section 2) and more than a long
       pseudo-NMOS load supplies.
     - gmin at most 1e-15 and abstol at most 1e-16 in every deck, and gmin
       1e-19 in the characterisation decks and the ``[spice]`` options of the
       sign-off (finding 6 of section 3). I_off is read in the source lead,
       and the leakage of a cell as the power drawn from its supply and
       input (finding 9 of section 3).
     - Every deck the project writes sets gmin 1e-15 or lower and abstol
       1e-16 (lekvane/spice.py, tests/test_spice.py). The unit study reruns
       its 117 tt currents, I_off among them, at gmin 1e-16 S and stops with
       no report at a relative change of 1% or more. The largest change is
       5.7e-07 (``python -m lekvane.study.unit``, doc/reports/unit_sizing.rst
       section 2). The device study reruns the off current of each device at
       tt, 27 C and 0.30 V at gmin 1e-16 S and finds no change in the seven
       printed digits (``make devices``, doc/reports/devices.rst section 7).
       Both studies read source leads, where no gmin shunt flows, so they
       do not cover the leakage of a cell, whose leads carry the shunt of
       every off junction. That leakage was six times the devices' at
       ss_n40C_1v60 until finding 6 of section 3 was fixed, and the cover
       of cell leakage is given there. The leakage of lekvane__pninv_1 and
       lekvane__pninv_2 with the input high is their static current, and
       test_pseudo_levels_and_static_current_against_a_hand_deck in
       tests/test_characterise.py holds it within 5% of a hand-written op
       deck (28.27 uA for drive 1 at tt, 1.8 V and 25 C).
   * - 7
     - major
     - The generator accepted any supply from 0.10 V, but no CMOS chain holds
       full swing at 0.10 V and pseudo-NMOS chains fail below 0.17 V. The
       characteriser would crash or write a meaningless table.
     - A DC floor check at tt and the skewed corners runs before
       characterisation. A supply below the floor is refused with nothing
       written, and a slice with no crossing fails.
     - Built for the library build. The floors of every shipped cell at
       25 C are 0.110 V (tt), 0.240 V (sf, n-fast) and 0.330 V (fs,
       p-fast), from ``make library`` (doc/datasheets). tests/test_floor.py
       takes a sweep just inside and just outside the 10% band and checks
       one floor with a hand-written chain deck at the floor plus and minus
       10 mV. tests/test_characterise.py refuses a supply 1 mV below a floor,
       checks that a refused build runs no grid job and writes no Liberty,
       Verilog or datasheet, and fails a waveform just short of a
       threshold. The slice command checks its ``--supply`` against the
       slice's floors at 25 C before it writes anything.
       tests/test_build.py runs it on the pseudo-NMOS slice
       lekvane__pninv_5_t9 1 mV below its sf floor of 0.425 V, which is
       refused with the floors and the legal range and with nothing written,
       and at the floor, which writes every view. A garbled supply, 0 V,
       a negative one and one past 1.95 V are refused there too.
   * - 8
     - major
     - A yield bar of 99% over 200 samples passes a cell whose true yield is
       98% with probability 0.24. At 0.30 V the CMOS chains never fail, so
       every sample prints the same flag and ``signoff`` refuses the row.
     - 300 chain draws per cell. CMOS passes with no failing draw at 0.25 V
       and pseudo-NMOS with at most 8 at 0.40 V. Each draw also prints its
       worst output level.
     - Not built yet. The Monte Carlo ``[[spec]]`` rows will cover it.
   * - 9
     - major
     - The tiled column had only GDS and CDL, so the logic and lef checks of
       ``signoff`` cannot run on it, and a check that cannot run fails.
     - The column also gets a structural Verilog model and a CLASS BLOCK LEF,
       both committed and held equal to the rebuilt ones by ``[[rebuilt]]``.
     - Built. lekvane/layout/column.py writes the GDS, CDL, structural
       Verilog and CLASS BLOCK LEF of lekvane__column_mixed and of the
       11-track lekvane__column_t11, the three text views of each are
       committed and ``[[rebuilt]]`` holds them equal to the rebuilt ones,
       and ``signoff run`` passes drc, lvs, lef and logic on both columns
       (tests/test_column.py checks the stacking, straps and port lists of
       both).
   * - 10
     - major
     - A drive-1 unit balanced with a minimum pfet needs 1.338 um of lvt
       pull-down, taller than one finger of the n-row. The width is from
       ``python -m lekvane.study.unit`` (doc/reports/unit_sizing.rst
       section 5).
     - The finger limits are stated in doc/slice_frame.rst (0.515 um n,
       0.675 um p). The unit folds the pull-down into two 0.515 um fingers and
       lengthens the pfet to 0.155 um, as the unit sizing study
       (doc/reports/unit_sizing.rst) chose.
     - tests/test_layout.py (the unit fits the finger limits). ``signoff run``
       lvs on lekvane__inv_1 and lekvane__inv_4, which passes.

2. Cases from the second review
===============================

A second review raised the four cases below. Each open part is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 32 40 24

   * - No.
     - Failing case
     - Fix
     - Status
   * - 1
     - The supply floor ignores device mismatch.
     - The floor will be the lowest supply at which seeded mismatch draws,
       centred on the worst skewed corner, meet the yield bar of the spread
       study.
     - Not built yet, listed in signoff/pending.
   * - 2
     - Slices at other pitches or drives were never checked.
     - The generator scales the rows at other pitches, and the 9-track frame
       keeps every edge on the 5 nm grid. Generated slices of both styles at 9
       tracks and larger pitches with drives not in the library, and a column
       at one of those pitches, are to be added as row = false cells.
     - Built. CMOS inverters at 9 and 16 tracks with unlisted drives
       (lekvane__inv_3_t9, lekvane__inv_20_t16), pseudo-NMOS inverters at 9
       and 16 tracks (lekvane__pninv_3_t9, lekvane__pninv_6_t16) and the
       11-track column lekvane__column_t11 of lekvane__inv_3_t11 and
       lekvane__pninv_3_t11 are listed as row = false
       cells and pass drc, lvs, pex, lef, liberty, arcs and logic in
       ``signoff run``, each slice with Liberty at every corner its floor
       allows. The column's CDL, structural Verilog and CLASS BLOCK LEF
       are committed and held equal to the rebuilt ones. The pseudo-NMOS
       slices are left out of the two 0.40 V corners, which lie below their
       sf floor of 0.425 V (signoff/pending).
   * - 3
     - One tap column cannot serve high drives. Latch-up rules need every
       diffusion within 15 um of a tap (tap_distance_um of 15 in the limits
       of ``signoff``), and a drive-64 slice spans about 28 um of fingers.
     - The generator inserts a tap column wherever diffusion would otherwise
       lie more than 15 um from a tap. Each run of a split stage has its own
       input contact and output bar, the inputs are strapped in met1 on the
       signal track and the outputs in met1 two tracks up, so no run is fed
       through the poly bar alone.
     - Fixed. tests/test_layout.py (drives 16, 17 and 40 and a drive-20
       buffer keep every diffusion within 15 um of a tap;
       test_split_stage_strapped_in_metal takes drive 16, one run, and drive
       17, just past the reach, whose two runs are strapped;
       test_clock_buffer_16_runs_all_strapped). lekvane__inv_20_t16 and
       lekvane__clkbuf_16, which need an inner tap column, pass drc, lvs,
       pex and lef in ``signoff run``. The datasheet of lekvane__clkbuf_16
       gives the extracted resistance from each stage's driving point to its
       nearest and farthest gate (465 and 1035 ohm for the output stage,
       ``make library``), and tests/test_gate.py repeats two of them with
       ngspice on the same resistor network.
   * - 4
     - A chain can pass the yield bar while slices inside it miss their
       levels.
     - A draw fails if any of the 31 slice outputs is outside 10% of its rail
       at either operating point, and the printed worst level is taken over
       all of them.
     - Built for the chain floors. The chain code of
       lekvane/characterise/floor.py judges all 62 outputs of the two chains
       at every probe, for the library build, the slice command and the
       spread study alike. tests/test_study_spread.py holds a chain that
       misses only at its 31st output as failing. The Monte Carlo bench
       decks of the spread configuration must judge every output the same
       way when they are written (study:spread in signoff/pending).

3. Findings of the project
==========================

Layout work, the review of the slice frame landing, the review of the
core landing, the sign-off runs and checks of the documents raised the
findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 18 20 20

   * - No.
     - Severity
     - Failing case
     - Found by
     - Fix
     - Covered by
   * - 1
     - major (blocker for abutment)
     - The first frame drew the n-row from 0.235 to 0.965 um, the unithd
       row's own lines. An lvtn enclosing the gates by 0.18 um then comes
       within 0.19 um of the VSS edge and meets a flipped neighbour's lvtn
       across the shared rail, which fails lvtn.1a or lvtn.2 wherever a kit
       cell sits beside it. The nsdm over the top of the row comes closer than
       0.38 um (nsdm.1) to the n-tap implant of sky130_fd_sc_hd__tapvpwrvgnd_1
       at 1.395 um. The n-row is now 0.37 to 0.885 um, for the reasons given
       in doc/slice_frame.rst.
     - Abutment and drc faults of ``signoff run`` on the first layout
       (lvtn.1a and lvtn.2 across the VSS edge, difftap and nsdm spacing).
       That run was made on an earlier frame and was not kept.
     - lekvane/tech/frame.py
     - ``signoff`` abutment on the listed cells, which passes, and
       tests/test_frame.py.
   * - 2
     - major (blocker for abutment)
     - The kit's cells paint hvtp from 1.25 um up to the VDD edge across their
       width, and the slices' pfet_01v8 pull-ups can carry none. With a kit
       cell beside a slice in one row and another beyond the same side edge
       in the flipped row, the two kit cells' hvtp touch at a single corner
       across the shared VDD rail, which fails hvtp.1 and hvtp.2.
     - An abutment run of ``signoff`` on generated lekvane__buf_4 and
       lekvane__inv_16 slices beside sky130_fd_sc_hd__dfxtp_1. That run used
       a scratch configuration that is not in the repository, and it was not
       kept.
     - A 0.38 um hvtp strip along the top edge of every slice and hvtp over
       its tap column. The pull-up row now ends 0.18 um below the strip
       (2.16 um), both rows draw their fingers at the bottom, and the signal
       track moves to track 3 (1.19 um), in the gap between the rows.
     - ``signoff`` abutment on the listed cells, which passes, and
       tests/test_frame.py (the hvtp strip against the kit's band). The generated slices of that run are not in
       the sign-off configuration yet (second review, case 2).
   * - 3
     - major
     - The unit of two 0.669 um lvt fingers against one minimum pfet no
       longer fits the 0.515 um n-row of finding 1. Two 0.515 um fingers
       leave the pull-up 1.30 times stronger at 0.30 V. Both figures are from
       ``python -m lekvane.study.unit`` (doc/reports/unit_sizing.rst
       section 5).
     - The frame's new n-row limit.
     - The pfet is lengthened by 5 nm to 0.155 um, which brings the ratio to
       about 1.04 at tt and 27 C (doc/reports/unit_sizing.rst section 1).
     - The unit sizing study and its tests (tests/test_study_unit.py), and
       ``signoff`` lvs.
   * - 4
     - minor
     - The design review carried figures that no run repeated. These were 9
       times the off current of a minimum nfet_01v8 (first review, finding
       6), a 1.02 um lvt pull-down (first review, finding 10) and two 0.65 um
       lvt fingers (finding 3 above).
     - The review of the slice frame landing.
     - The unit study prints I_off of a minimum nfet_01v8 and the default
       gmin current over I_off in section 2 of doc/reports/unit_sizing.rst,
       and the balancing lvt width in section 5. The three figures are now
       taken from it.
     - tests/test_study_unit.py. A hand-written ngspice deck repeats I_off
       within 5% (test_report_off_current_against_own_deck), the ratio is
       recomputed from its formula (test_report_gmin_ratio_by_hand) and the width
       from the report's own tables
       (test_report_balance_width_recomputed_from_its_tables).
   * - 5
     - major
     - The deck guard of lekvane/spice.py read only the first ``.option`` or
       ``.options`` line that named gmin or abstol. A later ``.option``,
       ``.opt`` or continuation line, or an ``option`` or ``set`` command in
       the ``.control`` block, was accepted, and ngspice then ran the deck
       at the later value (1e-9 S instead of 1e-15 S in a probe deck).
     - The review of the slice frame landing.
     - The guard takes every form that ngspice applies. That is any dot line
       that starts with ``.opt`` and its continuations, ``.include`` and the
       chosen ``.lib`` section, ``option`` and ``set`` in ``.control``, and
       circuits read with ``source``. The last deck line wins, every
       ``.control`` setting must keep the limit, the title line is skipped
       and ``unset`` is refused.
     - tests/test_spice.py. test_run_refuses_later_settings fails on the old
       guard for each bypass. test_guard_against_ngspice runs ngspice on a
       reverse diode, whose current is gmin times 1 V, and compares the
       value ngspice used with the guard's verdict for each form.
   * - 6
     - major
     - Leakage was read in the supply lead, which also carries the gmin
       shunt of every off junction, 1.6 fA at 1e-15 S and 1.6 V. Every
       cell's figure at ss_n40C_1v60 scaled with its finger count, and
       lekvane__inv_1 gave 0.006096 pW with its input low (3.81 fA), six
       times the 0.586 fA that its ground lead carries at 1e-21 S. Read in
       the supply lead, the current also came in steps of 6.9e-18 A and
       stayed 1.8% above the ground lead's from 1e-18 S down to 1e-22 S
       (an op deck of the extracted cell).
     - The review of the core landing.
     - The characterisation decks and the ``[spice]`` options of
       signoff/lekvane.toml set gmin 1e-19 S. Leakage was then read in the
       ground lead, which finding 9 moved back to the supply, and each
       leakage operating point is run again at 1e-21 S. A leakage that moves
       by 1% or more fails the build.
     - tests/test_characterise.py. test_leakage_just_past_the_gmin_limit_fails
       takes a change of 1.01% in both directions at either input state,
       test_leakage_just_inside_the_gmin_limit_passes 0.99%, and
       test_inv_1_leakage_at_ss_n40C_1v60_is_the_devices holds the committed
       Liberty leakage of lekvane__inv_1 within 1% of a hand-written op deck
       at 1e-21 S. ``make library`` runs the check on every cell, corner
       and input state.
   * - 7
     - major
     - The kit comparison bench loaded only one of the four cells on the
       output of the cell under test, so three loads switched with no load
       of their own and the cell's output edge was faster than in an FO4
       chain. The 1.80 V rise of lekvane__inv_4 was 185.6 ps on that bench
       and is 156.9 ps on the corrected one (doc/reports/kit_comparison.rst,
       ``make library``). The cross-check of tests/test_kit.py divided a charge
       by the delay of the same waveform, so the delay cancelled and a wrong
       bench passed.
     - The review of the core landing.
     - Every copy driven by the shaper, the driver or the cell under test
       drives four more, so the driver, the cell under test and each cell it
       drives see a fanout of 4 and the input edges have the FO4 shape. Each
       chain runs in an ngspice start of its own on the job pool, with a time
       step that follows its own speed.
     - tests/test_kit.py (test_every_stage_around_the_cell_under_test_sees_four,
       and a bench with one load cut, which that check refuses).
       tests/test_kit_chain.py builds a five-stage FO4 chain deck of the
       inv_1 pair apart from lekvane/characterise/kit.py and holds the
       report's rise and fall within 10% at tt_025C_1v80 and tt_025C_0v40.
       At 1.80 V the rise and fall of both cells lie far enough apart that a
       swap fails the bound. At 0.40 V they lie within 13% of each other, so
       a swap there passes, and that case is a listed miss (strict xfail).
   * - 8
     - minor
     - The tests repeated checks that ``signoff`` makes. tests/test_example.py
       ran its own via and met2 rules and a KLayout connectivity check on the
       routed example, tests/test_views_models.py ran OpenSTA and Yosys on
       the Liberty files, and tests/test_column.py compiled the column's
       structural Verilog with the slice models.
     - The review of the core landing.
     - Those tests are removed. The example writes its routed column with a
       schematic, and signoff/lekvane.toml lists it as a cell with
       row = false.
     - ``signoff run signoff/lekvane.toml`` judges the routed column
       lekvane__column_mixed_routed on every run. In the run made for
       findings 6 to 8 it passed drc, lvs (28 devices and 22 ports
       match), lef and logic.
   * - 9
     - major
     - Leakage read in the ground lead missed the well junction current of
       the kit's pfet model, which the model returns to node 0, not to the
       cell's VSS. With the input low at ss_n40C_1v60 the Liberty leakage of
       lekvane__pninv_3_t9 was 0.001258 pW, 29% under the 0.001765 pW drawn
       from the supply, and ``signoff run`` failed arcs on it and on
       lekvane__pninv_3_t11. One pfet_01v8 finger with drain, source and
       body at 1.6 V and its gate at 0 V draws 4.2e-17 A from its body
       source that no other source returns (an op deck at ss, -40 C).
     - The sign-off run after the second pseudo-NMOS stage went in.
     - Leakage is the power drawn from the supply and the input source over
       the supply voltage, from operating points run at abstol 1e-20 A,
       because at 1e-16 A the supply current of lekvane__inv_1 at
       ss_n40C_1v60 came in steps of 6.9e-18 A. Finding 6 stands for gmin.
     - tests/test_characterise.py (the grid deck's leakage lines and their
       abstol, and a hand-written op deck of lekvane__inv_1 at
       ss_n40C_1v60 that reads the supply lead and holds the Liberty
       leakage within 1%). ``signoff run`` compares every leakage state of
       every cell with its own ngspice runs.
   * - 10
     - minor
     - The documents gave no supply at which mismatch fails a chain, and
       called the pseudo-NMOS FO4 figures off only at low supplies.
     - Seeded fs_mm and extracted FO4 chains.
     - Datasheets and README state both.
     - tests/test_views_models.py checks both datasheet sentences.

4. Findings of the review of the studies
========================================

The review of the studies and the CI budget raised the five findings below
against the architecture, numbered on from the first review. Each open part
is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - 11
     - blocker
     - One Monte Carlo deck holding ten copies of every cell's chain is too
       large to run. One copy of the eleven chains is about 5,270
       transistors and took 2.95 GB, and ten copies would need about 29 GB
       and 97 minutes for 30 samples on 2 cores.
     - One bench deck a cell in signoff/spread.toml. A larger cell's chain
       may be composed from its stages' transfer curves, checked against a
       direct operating point. The locked yield rows cover lekvane__inv_1,
       lekvane__buf_2 and lekvane__pninv_1, with sky130_fd_sc_hd__inv_1
       beside them as a stretch row.
     - Not built yet (study:spread in signoff/pending). The spread
       configuration's run time will be printed in every .ci/run log.
   * - 12
     - blocker
     - The CI budget did not fit on 2 cores. The library stage alone was
       over 18 minutes, and the studies were still to come.
     - Cost counted in core-seconds of one-thread ngspice. The library
       stage is cut first: floors by bisection, the kit comparison in the
       process pool, decks that take the model section's own lines in place
       of a .lib line, and floor chains started from their expected levels.
     - Built. A clean-clone run of 1a820e6 pinned to 2 cores ended in
       30.5 minutes: install 60 s, library 1103 s, then the tests, block,
       sign-off and device study side by side in 669 s (README, section 1).
       The studies still to come must fit in the rest.
   * - 13
     - major
     - The pseudo-NMOS cells were left out of the 0.40 V corners, because
       their n-fast floor at 25 C was 0.425 V.
     - The pseudo-NMOS stage study chooses the pull-down device, its length
       and fingers, and the series load fingers. The pick is one
       nfet_01v8_lvt finger of 0.515/0.35 um under two pfet_01v8 fingers of
       0.42/0.25 um in series (doc/reports/pseudo_load.rst).
     - Built. The floors of lekvane__pninv_1 at 25 C are 0.280 V (sf) and
       0.350 V (fs), and at -40 C its sf floor is 0.335 V (datasheet).
       ``signoff run`` passes liberty and arcs on lekvane__pninv_1 and
       lekvane__pninv_2 at both 0.40 V corners. The fs floor of 0.470 V at
       125 C is a listed miss of the stage study.
   * - 14
     - major
     - The rule that adds tt_025C_0v25 asked for floors with mismatch at
       tt, sf and fs at 25 C, which nothing in the design produces.
     - The corner is added once the build's own floors at 25 C lie below
       0.25 V for every CMOS cell and the yield row at 0.25 V passes.
     - Open. The fs floor at 25 C is 0.330 V for every CMOS cell, so the
       build's floor check refuses the corner (corner:tt_025C_0v25 in
       signoff/pending).
   * - 15
     - major
     - Leakage read in the supply lead carries the gmin shunt of every off
       junction. At ss, -40 C and 1.6 V about 84% of the published leakage
       of lekvane__inv_1 with its input low was the 1e-15 S shunt.
     - Leakage points run at a gmin low enough that a hundred times lower
       moves no figure by 1%, and the sign-off's ``[spice]`` gmin follows.
     - Built. The characterisation decks and ``[spice]`` set gmin to
       1e-19 S, and every leakage point is run again at 1e-21 S in each
       library build, which fails if a figure moves by 1% or more
       (finding 6 of section 3).
