<!--
-------------------------------------------------------------------------------
README.md    Lekvane overview, set-up and use
-------------------------------------------------------------------------------
-->

# Lekvane

Lekvane generates pitch-matched inverter and buffer slices for the SkyWater SKY130 kit (sky130A), working from 1.8 V down into subthreshold. A slice is one row of a driver column beside a custom array. At the default pitch of 8 met1 tracks (2.72 um) a slice is also a legal row cell on the kit's unithd site and abuts sky130_fd_sc_hd cells. The package is written in Python on gdsfactory, and the library is signed off with the installed `signoff` command.

## 1. Set-up

Two commands do all set-up on a fresh machine, run from the repository root.

| Command | Effect |
|---|---|
| `make library` | creates the Python environment in .venv, draws every cell into build/, extracts it with `signoff extract` and characterises it at every corner |
| `make check` | runs the library build, the tests, the routed block, `signoff run signoff/lekvane.toml` and the device, delay integral, styles and spread studies |

The kit is read from `$PDK_ROOT/sky130A` (`PDK_ROOT=/opt/pdk` on the image). `make views` runs the library build and copies its views over the committed ones (section 4).

CI runs .ci/run on a clean clone, which installs the environment and runs `make check`, and it prints the time of each stage. The whole run must end within 60 minutes on 2 cores. The stage times of clean-clone runs are listed below, each with the machine to itself. The runs of 89dcef3 came after the chain floors moved to bisection and the kit bench to 500 steps a chain. f17a82b reads the model section's own lines in place of a .lib line in every deck (section 4) and characterises the pseudo-NMOS cells at the 0.40 V corners too. 1a820e6 starts each floor chain from its expected levels, keeps only the probed nodes (section 4), and leaves pip to compile each module on its first import. c1b9879 finds the floors at five sections and adds the delay integral, styles and spread studies. The tests, the block, the sign-off and the studies run side by side once the library is built, so the check stage is shorter than their sum.

| Stage | 2 cores, 89dcef3 (s) | 8 cores, 89dcef3 (s) | 2 cores, f17a82b (s) | 2 cores, 1a820e6 (s) | 2 cores, c1b9879 (s) |
|---|---|---|---|---|---|
| install | 137 | 144 | 129 | 60 | 95 |
| library | 1785 | 670 | 1443 | 1103 | 1380 |
| characterisation in the library | 1188 (106 starts) | 388 (106 starts) | 1052 (116 starts) | 710 (116 starts) | 898 (148 starts) |
| kit comparison in the library, 32 ngspice starts | 573 | 266 | 368 | 366 | 444 |
| test | 827 | 559 | 620 | 366 | 569 |
| block | 126 | 93 | 103 | 119 | 168 |
| signoff | 632 | 207 | 537 | 531 | 658 |
| devices | 168 | 28 | 15 | 19 | 32 |
| delay-integral | | | | | 74 |
| styles | | | | | 393 |
| spread | | | | | 434 |
| whole run | 2848 | 1374 | 2227 | 1832 | 2800 |

The run of 1a820e6 took 30.5 minutes. The run of c1b9879 took 46.7 minutes and leaves 13.3 of the 60 on 2 cores. Every stage whose work it shares with 1a820e6 ran 20% to 70% longer there (install 95 s against 60 s, kit comparison 444 s against 366 s with the same 32 starts, sign-off 658 s against 531 s), so the machine itself was slower during that run. The budget of "Lekvane architecture" (section 8) gives the library 16 minutes, the check 12, the spread configuration 10 and the delay integral and styles studies 10. The library, at 23 minutes, does not fit. The library stage makes 180 ngspice starts: 80 for the floors (16 cells at five sections), 4 for the corner probes, 64 for the grid and 32 for the kit comparison. The 80 floor jobs took 459 s in all in the run of c1b9879. In the run of 1a820e6 the 48 floor jobs at three sections took 245 s, against 736 s in that of f17a82b, whose 15 pseudo-NMOS floor jobs alone took 449 s because their chains needed gmin stepping at nearly every operating point. The Monte Carlo of the spread configuration (signoff/pending, study:spread) must fit in what is left.

## 2. Tools and packages

The tools below are installed on the image.

| Tool | Use |
|---|---|
| ngspice | simulation and characterisation |
| Magic, Netgen | extraction, DRC and LVS |
| KLayout | layout database and DRC |
| OpenSTA, Yosys | synthesis and timing of the routed block, and the Liberty checks of `signoff` |
| Icarus Verilog | compiling the Verilog models in the tests |
| OpenROAD flow scripts | the routed block |
| `signoff` | the project's sign-off |

Only a last line of SIGNOFF PASS from `signoff` means the library is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending.

The project runs on Python 3.11 with the pinned packages below. gdsfactory 9.45.0 is the newest release served for Python 3.11 here.

| Package | Version |
|---|---|
| gdsfactory | 9.45.0 |
| numpy | 2.4.6 |
| scipy | 1.17.1 |
| pytest | 9.2.0 |

## 3. Generating a slice

The slice command draws one slice and writes every view of it at one supply, for example:

    lekvane slice --pitch 3.06 --drive 5 --style pseudo --function inv --supply 0.45 --out DIR

The command is installed in .venv/bin by `make library`, and `lekvane slice --help` describes each argument. Its arguments are listed below.

| Argument | Meaning | Unit | Default | Legal values |
|---|---|---|---|---|
| --pitch | slice height, the array's row pitch | um | 2.72 (8 tracks) | a whole number of 0.34 um met1 tracks, from 8 tracks to 16 tracks (5.44 um) |
| --drive | output drive, in CMOS unit inverters or in pseudo-NMOS unit stages | | 1 | a whole number from 1 to 32 for the cmos style and from 1 to 13 for the pseudo style |
| --style | cmos, or pseudo (pseudo-NMOS) | | cmos | pseudo draws inverters only |
| --function | inv (Y = !A), buf (Y = A) or clkbuf (Y = A, matched edges) | | inv | |
| --supply | supply of the Liberty corners and the datasheet | V | 1.80 | the slice's floor up to 1.95 V, in 1 mV steps |
| --out | folder of the views | | build/slice | a new or existing folder in a writable place, with no space in its path |

Each maximum has the reason given below.

| Maximum | Reason |
|---|---|
| pitch, 16 tracks | the tallest frame that `signoff` judges on every run, in the pitch checks lekvane__inv_20_t16 and lekvane__pninv_6_t16 |
| cmos drive, 32 | run time: the slowest characterisation job of a clock buffer at 1.80 V took 209 s at drive 32 and 455 s at drive 64, pinned to 2 cores of a shared machine, and ngspice is stopped at 600 s |
| pseudo drive, 13 | the largest drive whose pseudo-NMOS stage and load lie within the 15 um tap reach of the left tap column at 8 tracks. The generator splits a longer stage at inner tap columns, but no such slice is among the cells that `signoff` judges on every run |

The folder receives the views below, all of the one slice, and a work/ folder with the extracted netlist and the characterisation runs.

| Folder | View |
|---|---|
| gds/ | layout |
| cells/ | CDL schematic |
| lef/ | LEF abstract, CLASS CORE at 8 tracks and CLASS BLOCK at other pitches |
| lib/ | Liberty at tt and ss, 25 C, at the supply (CELL__tt_025C_0v45.lib for 0.45 V) |
| verilog/ | Verilog model with the specify delays of the tt Liberty |
| datasheet/ | one-page datasheet |

The arguments are checked before anything is simulated or written. A pitch, drive, style, function, supply or folder outside the table above is refused with a message naming the argument and its legal range, and the command exits with status 2. The views are written to a staging folder (.lekvane-slice- and a random suffix, in --out or in its nearest existing parent) and moved into --out only once every one of them is written. The folders gds/, cells/, lef/, lib/, verilog/, datasheet/ and work/ of an earlier run are then replaced whole, so that every view in them is of the last run, and any other file in --out is left alone. A run that fails leaves --out as it was. The decks and configuration in work/ name the staging folder, in which they were run. The supply is then checked against the slice's floor, the lowest supply at which a 31-stage chain of its schematic holds every output within 10% of its rail at the tt, ss, ff, sf (n-fast) and fs (p-fast) sections at 25 C, as in the library build (section 4). A supply below any of the five floors is refused the same way, with the floors and the legal range in the message, and nothing is written. The floor takes 10 ngspice starts. The five at 25 C, one for each section, run first and alone decide a refusal, and five more then find the floors at the datasheet's other temperatures. The characterisation takes 4 more. Pinned to 2 cores (`taskset -c 6,7 .venv/bin/lekvane slice ...`) on a machine shared with other work, refusing `--supply 0.30` for the CMOS drive-1 slice took 9.5 s to 10.5 s in three runs, and refusing `--supply 0.349` for the pseudo-NMOS slice lekvane__pninv_5_t9 took 28 s. The command prints each job as it ends, with the jobs done of the total, and at the end the ngspice starts used.

Characterisation runs on the netlist that `signoff extract` writes for the slice, through a configuration that the command writes into work/, with the same code and grid rules as the library build. The floors hold no device mismatch (signoff/pending, review:floor_mismatch), and the datasheet says so.

The timing tables are driven by a straight ramp, and the datasheet's FO4 delay drives each edge with a ramp as slow as the cell's own output transition. A pseudo-NMOS output rises through its load in no such ramp, so its FO4 figures are off at every supply, the rise slower and, at 1.80 V and 1.60 V, the fall faster than in a chain of the extracted cell. For lekvane__pninv_5_t9 at 0.350 V the datasheet gives an FO4 rise of 9.69 us and a chain of the extracted cell 7.37 us, and tests/test_build.py keeps this as a listed miss. At one grid point of the same slice, tests/test_build.py holds the delays and transitions of both edges within 5% of a ramp deck on the same netlist.

A pseudo-NMOS slice needs a little more supply than a CMOS one. The drive-5 slice at 9 tracks above has floors of 0.130 V at tt, 0.280 V at sf and 0.350 V at fs at 25 C, so `--supply 0.34` is refused. A CMOS slice goes down to 0.330 V (its fs floor).

A slice of high drive gets further tap columns among its fingers, so that no diffusion lies more than 15 um from a tap. Each run of fingers between tap columns then has its own input contact, and the runs' inputs are strapped in met1 on the signal track and their outputs in met1 two tracks higher, so that no run is fed through the poly bar alone. The LEF pins of A and Y are the met1 pads, with the li1 of the cell as obstruction. A buffer of drive D has a first stage of a quarter of D, at least 1, and a clock buffer has the same two stages, whose rise and fall delays match where both stages drive the same fanout. The pseudo style draws, for each unit of drive, the pull-down and the load stack of its description in lekvane/tech/devices.py, with the load gates tied to VSS. The committed description, the pick of the pseudo-NMOS stage study (section 5), is one nfet_01v8_lvt finger of W 0.515 um and L 0.35 um under two pfet_01v8 load fingers in series, each of W 0.42 um and L 0.25 um. The load sits in the p-row over the pull-down, and the stage is as wide as the wider of the two. A pseudo-NMOS stage beyond the 15 um tap reach is split at inner tap columns as a CMOS stage is, with a load gate contact in every run.

The slices and columns are also gdsfactory cells of the package's own PDK (lekvane.tech.pdk), with electrical met1 ports A, Y, VDD and VSS on a slice and A0 to An-1, Y0 to Yn-1, VDD and VSS on a column. doc/examples/README.rst describes them, and its example (doc/examples/column_routing.py) places a column and brings its inputs out to met2 pins with the package's cross-sections. The library build runs the example on lekvane__column_mixed, and `signoff` judges the routed block, lekvane__column_mixed_routed, by DRC and LVS on every run, as it does the columns.

`lekvane layout CELL` draws the GDS of one library cell only, as the planted fault of the sign-off needs.

## 4. Characterisation

The library build characterises the netlist that `signoff extract` writes for each cell (build/extracted/CELL.spice) with the kit's models from libs.tech/combined. Every deck of the project takes the model section it needs (tt, ss, ff, sf, fs or tt_mm of libs.tech/combined/sky130.lib.spice) as that section's own .param and .include lines, with the includes made absolute, in place of a .lib line. Given a .lib line, ngspice reads every section of the library with all its includes to take one, which took 11 s a start on this machine against 0.6 s for the section's lines alone, and tests/test_spice.py holds the operating point of one deck equal both ways. One ngspice process runs all points of one cell at one corner in its own folder under build/characterise, with one thread, and a process pool runs one such job on every core. Every deck sets abstol to 1e-16 A. The characterisation decks and the `[spice]` options of signoff/lekvane.toml set gmin to 1e-19 S, because the gmin shunt of every off junction flows in the cell's leads and at 1e-15 S it drew six times the off current of lekvane__inv_1 at ss_n40C_1v60. The other decks set 1e-15 S. Leakage is the power drawn from the supply and the input source, from operating points run at an abstol of 1e-20 A, and each is run again at 1e-21 S. It is not read in the ground lead, because the kit's pfet model returns its well junction current to node 0, and the ground lead missed 29% of the supply current of lekvane__pninv_3_t9 at ss_n40C_1v60. A leakage that moves by 1% or more fails the build. A shipped cell with a stage split by an inner tap column is also extracted with resistance, through a configuration that the build writes to build/rc and that includes signoff/lekvane.toml, into build/extracted_rc. That netlist serves only the input resistance figure of the cell's datasheet.

The corners are those of the specification, listed below. Each has one Liberty file for the shipped cells, lib/lekvane__CORNER.lib, and one for the generated blocks of section 7, lib/lekvane_checks__CORNER.lib.

| Corner | Process | Supply (V) | Temperature (C) |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 |
| ss_n40C_1v60 | ss | 1.60 | -40 |
| tt_025C_0v40 | tt | 0.40 | 25 |
| ss_025C_0v40 | ss | 0.40 | 25 |

Tables are 5 by 5, input slew by load, with delays at 50% of the supply and transitions from 20% to 80%, driven by a straight ramp. The slew axis is a set of multiples (0.5, 2, 8, 32, 128) of the corner's time scale, which is the time that the weaker device of the unit takes to swing 1 fF over the supply, so the axes follow the supply. The load axis is 0.5, 2, 8, 32 and 128 fF per unit of output drive at every corner. A pseudo-NMOS cell rises through its load, which is weaker than the unit (3.9 times at tt_025C_1v80 and 16 times at tt_025C_0v40, from the probe deck), so its slew axis continues in steps of 4 (512, 2048 and so on) until it passes 128 times that ratio. Its input is its pull-down gate alone, so four of its inputs load it lightly, and its pull-down is stronger than the weaker unit device (2.1 times at tt_025C_1v80 and 4.8 times at tt_025C_0v40). Its slew axis therefore also continues below 0.5 in steps of 4 until it lies under 0.5 over that ratio, so that its FO4 point lies within the tables. Each table shape has its own Liberty template. Pin capacitance is the charge over the swing at the middle point, leakage is the power drawn from the supply and the input source at both input states (for a pseudo-NMOS cell with its input high, this is its static current times the supply), and internal energy is the supply energy of each output edge less the load's C V^2 on a rise and less leakage, which is taken as that of the old input state up to the input's mid point and of the new one after it, as Liberty keys leakage by the input. Each input edge is a transient of its own that starts from the DC state of the other input level. Some table entries are negative. A slow input edge can carry the output past its mid point before the input reaches its own (lekvane__inv_1 cell_fall down to -0.48 ns at a 3.2 ns slew, tt_025C_1v80), and an output fall can return a little energy to the supply (lekvane__inv_1 fall_power about -0.4 fJ against +5 fJ for a rise at the same corner).

The output level of each input state is read at the same operating points as the leakage. A level further than 10% of the supply from its rail fails the cell at that corner. Every edge must start within 2% of the supply of its old level and end within 2% of its new one, which lets the low level of a pseudo-NMOS cell lie above VSS. Each transient leaves every stage twelve times its C V / I to settle, where I is the current of the weaker unit device, on a pseudo-NMOS output rise the weaker of that and its load, and on a pseudo-NMOS output fall the weaker of that and the stage's own pull-down. It is stepped at no more than 1/2000 of its own length. The source drives the input through 1 ohm. A probe deck at each corner measures both unit devices and one unit of the pseudo-NMOS pull-down with gate and drain at the supply, and one load stack with gate and drain at 0 V. The slew axis of a pseudo-NMOS cell stretches to the weaker of its load and its pull-down.

Before any cell is characterised, its supply floor is found at the tt, ss, ff, sf and fs sections, at each corner's temperature and at -40, 27 and 125 C, the temperatures of the spread study. The floor is the lowest supply on a 5 mV grid from 0.050 V to 0.600 V at which every output of two 31-stage chains of the cell's schematic, one with its first input low and one with it high, lies within 10% of its rail. One ngspice start for each cell and section runs all temperatures. At each temperature the chains must hold at 0.600 V and fail at 0.050 V, or the build fails with the floor reported as lying outside that bracket. A bisection on DC operating points then narrows the gap between a failing and a holding supply to one grid step, in 8 or 9 operating points in all. Each operating point starts Newton from the expected levels, every high output at 0.325 V (the middle of the bracket) and every low one at 0 V. A stage draws no DC input current, so a chain has one operating point at each supply and the start cannot move it. From 0 V, the pseudo-NMOS chains needed gmin stepping at nearly every point. The deck also keeps only the supply and the 62 outputs, because with every node of a chain kept, writing and testing one probe took about 0.35 s for lekvane__pninv_6_t16.

The bisection claims only what it probed. The chains hold at the floor and at every supply probed above it, and they fail 5 mV below it and at every supply probed below it. This is the floor that a sweep of the whole grid gives (the lowest supply above which every grid supply holds) when the chains change from failing to holding once in the bracket. A failing stretch above the floor that falls between the probes is not seen, and tests/test_floor.py keeps that case as a listed miss. The bisection was compared once with the sweep of commit 7b881bc before the sweep was removed, on the same schematics. For the 16 cells of the library and the pitch checks, at the three sections and four temperatures, the sweep changed once in all 192 cases and gave the same floor as the bisection in all 192. The bisection's ngspice runs took 697 core-seconds against 1,829 for the sweeps, of which about 7.5 s a start was then spent reading the model library. The start from the expected levels and the kept nodes were compared the same way with the decks of commit 522b196, which started from 0 V and kept every node. All 192 floors came out equal, and the floor jobs took 315 s against 626 s, three at a time on a machine shared with other work.

A CMOS cell whose supply lies below the floor at any of the five sections is refused, the build exits with status 1 and no Liberty, Verilog or datasheet is written. A pseudo-NMOS cell below a floor is left out of that corner instead. The build prints one line naming the cell, the corner, the supply and the highest floor above it, the corner's Liberty file holds no entry for the cell, and its datasheet lists the corner with that floor. No cell of the library or the pitch checks lies below a floor at any corner now. The highest floor of the pseudo-NMOS cells at 25 C is 0.350 V (fs), as the stage study found for its pick (doc/reports/pseudo_load.rst). A measurement that finds no threshold crossing, or an output that has not settled, fails the build the same way. The floor holds no device mismatch yet (signoff/pending, review:floor_mismatch). With mismatch, the chains of lekvane__inv_1 and lekvane__pninv_1 fail at 0.40 V at the fs section and 25 C.

The Verilog models (verilog/CELL.v) take their specify delays from the tt_025C_1v80 tables at the middle grid point, and each datasheet (doc/datasheets/CELL.rst) gives the figures of every corner and the floors.

`make views` copies the rebuilt CDL, LEF, Liberty, Verilog and datasheets into cells/, lef/, lib/, verilog/ and doc/datasheets/. `signoff extract` reads the committed schematic, so a cell new to the library needs its CDL in cells/ before its first extraction: run `.venv/bin/lekvane library --views-only` and copy the cell's file from build/cells/. `signoff` holds the committed files equal to the rebuilt ones, Liberty figures within 1%, so they must be copied after every change to the generator or the characteriser.

## 5. Studies

The unit sizing study (`python -m lekvane.study.unit`, doc/reports/unit_sizing.rst) sets the CMOS unit. The device study (`make devices`, doc/reports/devices.rst) gives the off current, subthreshold slope, DIBL and on current of nfet_01v8, nfet_01v8_lvt and pfet_01v8 at the tt, ss, ff, sf and fs sections and at -40, 27 and 125 C, the balance of the unit at each of those points, and the measured direction of each skewed section. It runs in `make check` after the sign-off, writes its figures to build/study/devices.csv for later studies, and fails when a sweep crashes, a figure cannot be read, the off current moves by 1% or more at ten times lower gmin, or its report differs from the committed one.

The delay integral study (`make delay-integral`, doc/reports/delay_integral.rst) predicts the subthreshold delay of lekvane__inv_1 and lekvane__pninv_1 from device currents and capacitances alone, with equations 12 to 14 of "Computing With Subthreshold Leakage" (Section III-B), and holds it against an ngspice transient of each cell's extracted FO1 pair at tt, 27 C, from 0.15 V to 0.40 V in 50 mV steps. The device currents are tabulated from DC sweeps of the cell's own extracted devices, and the load capacitance at each output level comes from a charge run of the extracted driver and load. The estimator must lie within 25% of ngspice on both edges at every supply where ngspice finds a crossing. An edge past that is a listed miss of the study's own module, and the study fails on a miss that is not listed, on a listed miss that passes, and where ngspice finds a crossing that the estimator does not. Every edge now lies within 25%. The largest errors are -23.6% (lekvane__inv_1, rise at 0.30 V) and -20.2% (lekvane__pninv_1, rise at 0.40 V), and the report splits each error into the part that the straight input ramp costs, the part that the input's coupling through the gate-drain and wiring capacitance costs (equation 14 leaves it out) and the rest, which stays within 4% on every edge. The study makes 26 ngspice starts and runs in `make check` beside the tests, and CI holds its report equal to the committed one.

The pseudo-NMOS stage study (`make pseudo-load`, doc/reports/pseudo_load.rst, outside CI) sizes the pull-down and the grounded-gate pfet_01v8 load of the pseudo-NMOS slices, which the generator takes from lekvane/tech/devices.py. It searches 288 stages, with pull-downs of 1, 2 or 4 fingers of nfet_01v8 or nfet_01v8_lvt and loads of one to three fingers in series, at lengths from 0.15 um to 0.50 um. Of the stages whose sf and fs chain floors at 25 C are at or under 0.375 V and whose levels hold at the Liberty supplies above 0.60 V, it picks the one with the lowest FO1 delay at tt, 25 C, 0.40 V. That is one nfet_01v8_lvt finger of 0.515/0.35 um under two pfet_01v8 fingers of 0.42/0.25 um in series, with floors of 0.280 V (sf) and 0.350 V (fs) at 25 C and an FO1 delay of 1.12 us against 10.05 us for the stage built before the study. Its fs floor at 125 C is 0.470 V, which the study lists as a miss. The slices carry the pick. The stage built before the study, two nfet_01v8_lvt fingers of 0.515/0.15 um under one load finger of 0.42/0.40 um, had an sf floor of 0.425 V at 25 C and was left out of the 0.40 V corners.

The styles study (`make styles`, doc/reports/styles.rst) repeats the comparison of CMOS and pseudo-NMOS inverters in "Computing With Subthreshold Leakage" (Section III-A, Table I and Fig. 6c) on the extracted netlists. lekvane__inv_1 and lekvane__pninv_1 are its pair, and lekvane__buf_2, lekvane__clkbuf_8 and the kit's sky130_fd_sc_hd__inv_1, buf_2 and clkbuf_8 run beside them on the same testbenches at tt, 27 C and seven supplies from 0.15 V to 0.50 V. One ngspice start for each cell and supply takes the transfer curve of the cell loaded by a copy of itself in 1 mV steps, and runs an FO1 and an FO4 bench whose input edge comes from a shaping copy of the cell, at a period of 20 mean delays. The report gives the noise margins at the unity-gain points beside Table I, the delays, switching energy and PDP at FO1 and FO4, and the total power of each inverter pair against switching activity at the clock of the slower cell, with the crossover. Its two SVG pictures, the transfer curves and the power curves at 0.20 V and 0.40 V, are drawn by the study itself, and `make styles` holds the report and both pictures equal to the committed ones. The study fails when an ngspice run crashes, a figure cannot be read or a bench has not settled. In the committed report the PDP of lekvane__pninv_1 is 12 to 19 times that of lekvane__inv_1 at every supply and fanout, because it is 5.4 to 6.6 times slower and draws two to three times the energy, so the PDP advantage of about 20% in the paper does not hold for our pair. Against sky130_fd_sc_hd__inv_1, whose pull-up is a pfet_01v8_hvt, it is lower from 0.15 V to 0.40 V and higher at 0.50 V. The worst noise margins at 0.20 V are 0.254 VDD (lekvane__inv_1) and 0.364 VDD (lekvane__pninv_1), against 0.45 and 0.35 in Table I. The power curves of neither pair cross between 0.1% and 100% activity at any supply, where the paper finds a crossover at about 6%. The study makes 49 ngspice starts, which took 364 core-seconds of ngspice in a run on 2 cores that wrote the committed report and pictures again byte for byte. It runs in `make check` beside the tests.

The spread study (`make spread`, doc/reports/spread.rst) gives the supply floor of every cell of the library and of sky130_fd_sc_hd__inv_1 from their extracted netlists, at the tt, ss, ff, sf and fs sections and at -40, 27 and 125 C, with the chain code of the library build. Magic writes every finger as a transistor of its own, so the study first merges transistors that are alike in their nets and every parameter into one with a multiplier, which is exact without device mismatch and is never used with it. For lekvane__clkbuf_16 at tt and 27 C the merged chain took 3.3 s against 61.5 s as extracted, with the same floor (run 9a08d8b). The worst floor is 0.380 V (fs, 125 C) for every CMOS cell, 0.470 V (fs, 125 C) for the pseudo-NMOS cells and 0.395 V (sf, -40 C) for the kit's inverter. The report also sets the extracted floors beside the schematic floors of the datasheets. They agree at 27 and 125 C but for 5 mV, and at -40 C the extracted floors of the CMOS cells are up to 110 mV lower at ss and 65 mV lower at tt, and 5 mV higher at fs, because the schematic carries no junction areas or perimeters (signoff/pending, floor:extracted). The study makes 56 ngspice starts, about 340 core-seconds, and runs in `make check` beside the tests.

The measured directions name the skewed sections everywhere in the project: sf is n-fast and fs is p-fast at all three temperatures. The unit as built is skewed most by sf at -40 and 27 C and by fs at 125 C (doc/reports/devices.rst, section 6).

## 6. Repository layout

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| lekvane/tech | layer map, rule table, slice frame, devices, gdsfactory PDK |
| lekvane/cells | circuit descriptions |
| lekvane/layout | slice and column generators, gdsfactory cells and GDS output |
| lekvane/views | CDL, LEF, Liberty, Verilog and datasheet writers |
| lekvane/characterise | decks, measurements, supply floor and job pool |
| lekvane/study | unit sizing, device, pseudo-NMOS stage, delay integral, styles and spread studies (doc/reports) |
| cells | committed CDL views |
| lef | committed LEF views |
| lib | committed Liberty, one file a corner |
| verilog | committed Verilog models |
| signoff | sign-off configuration and the pending list |
| block | the routed driver bank for the OpenROAD flow scripts |
| tests | pytest |
| doc | slice frame, design review, datasheets, reports and the gdsfactory example |

## 7. Cells

The cells shipped now are listed below. The rest of the library is listed in signoff/pending.

| Cell | Function | Size (um) | Area (um2) | Kit cell of the same drive | Kit area (um2) |
|---|---|---|---|---|---|
| lekvane__inv_1 | Y = !A | 1.84 x 2.72 | 5.00 | sky130_fd_sc_hd__inv_1, 1.38 x 2.72 | 3.75 |
| lekvane__inv_4 | Y = !A | 4.60 x 2.72 | 12.51 | sky130_fd_sc_hd__inv_4, 2.30 x 2.72 | 6.26 |
| lekvane__buf_2 | Y = A | 4.14 x 2.72 | 11.26 | sky130_fd_sc_hd__buf_2, 1.84 x 2.72 | 5.00 |
| lekvane__clkbuf_8 | Y = A | 10.58 x 2.72 | 28.78 | sky130_fd_sc_hd__clkbuf_8, 5.06 x 2.72 | 13.76 |
| lekvane__pninv_1 | Y = !A | 2.76 x 2.72 | 7.51 | sky130_fd_sc_hd__inv_1, 1.38 x 2.72 | 3.75 |
| lekvane__pninv_2 | Y = !A | 3.68 x 2.72 | 10.01 | sky130_fd_sc_hd__inv_2, 1.38 x 2.72 | 3.75 |
| lekvane__inv_2 | Y = !A | 2.76 x 2.72 | 7.51 | sky130_fd_sc_hd__inv_2, 1.38 x 2.72 | 3.75 |
| lekvane__inv_8 | Y = !A | 8.28 x 2.72 | 22.52 | sky130_fd_sc_hd__inv_8, 4.14 x 2.72 | 11.26 |
| lekvane__buf_4 | Y = A | 5.98 x 2.72 | 16.27 | sky130_fd_sc_hd__buf_4, 2.76 x 2.72 | 7.51 |
| lekvane__clkbuf_16 | Y = A | 20.24 x 2.72 | 55.05 | sky130_fd_sc_hd__clkbuf_16, 9.20 x 2.72 | 25.02 |

The areas of the slices are the lvs figures of `signoff run signoff/lekvane.toml`, and those of the kit cells come from the SIZE lines of the kit's LEF. A slice carries its own tap column, which takes 1.25 um2 of each area, while kit cells need a separate sky130_fd_sc_hd__tapvpwrvgnd_1 (0.46 x 2.72 um) within every 15 um of a row. The slices also pay for the two 0.515 um low-Vt pull-down fingers of each unit, which balance a 0.42 um pull-up in subthreshold (doc/reports/unit_sizing.rst).

Every CMOS cell is compared with its kit namesake on one FO4 testbench, both extracted by `signoff extract` (doc/reports/kit_comparison.rst and each datasheet, from `make library`). Each cell is simulated in a chain of its own copies in which the driver, the cell under test and every cell it drives see a fanout of 4, one ngspice start a chain and corner on the job pool. tests/test_kit_chain.py holds the rise and fall of the inv_1 pair within 10% of a longer FO4 chain written apart from the bench. The figures are listed below, with the FO4 delay as the mean of rise and fall and the energy per transition including the load's charge.

| Cell | Area ratio | FO4 at 1.80 V, ours / kit (ps) | Energy at 1.80 V, ours / kit (fJ) | FO4 at 0.40 V, ours / kit (us) | Energy at 0.40 V, ours / kit (fJ) |
|---|---|---|---|---|---|
| lekvane__inv_1 | 1.33 | 111.3 / 97.5 | 18.53 / 18.77 | 0.719 / 21.38 | 0.7400 / 0.7046 |
| lekvane__inv_2 | 2.00 | 106.3 / 91.2 | 35.47 / 35.20 | 0.680 / 19.51 | 1.401 / 1.287 |
| lekvane__inv_4 | 2.00 | 104.1 / 92.7 | 69.52 / 72.05 | 0.663 / 20.09 | 2.733 / 2.657 |
| lekvane__inv_8 | 2.00 | 103.1 / 92.3 | 137.7 / 144.1 | 0.654 / 20.11 | 5.399 / 5.319 |
| lekvane__buf_2 | 2.25 | 124.9 / 126.2 | 30.60 / 27.00 | 0.816 / 21.21 | 1.253 / 1.074 |
| lekvane__buf_4 | 2.17 | 138.0 / 124.9 | 42.71 / 43.34 | 0.920 / 27.43 | 1.737 / 1.698 |
| lekvane__clkbuf_8 | 2.09 | 135.7 / 127.9 | 83.61 / 73.59 | 0.902 / 28.62 | 3.382 / 2.868 |
| lekvane__clkbuf_16 | 2.20 | 140.9 / 127.0 | 172.0 / 145.1 | 0.948 / 28.40 | 6.987 / 5.643 |

At 1.80 V the slices are 1.0 to 1.2 times the kit's FO4 delay at about twice its area. At 0.40 V they are 26 to 32 times faster. The kit's cells are built from standard-Vt nfets and high-Vt pfets (their extracted netlists), which carry far less current at 0.40 V than the slices' low-Vt pull-downs and standard-Vt pull-ups.

Timing, energy, leakage and supply floors of each shipped cell are given in its datasheet. The eight CMOS cells have chain floors of 0.110 V at tt, 0.240 V at sf (n-fast) and 0.330 V at fs (p-fast), at 25 C (`make library`), so the deep-subthreshold corner at 0.25 V is refused and stays on signoff/pending.

lekvane__buf_2 is drive 1 into drive 2 with the inner node mid, and lekvane__clkbuf_8 is drive 2 into drive 8. The rise and fall delays of lekvane__clkbuf_8 at 16 times its input capacitance differ by 5.6% at tt_025C_1v80 and 0.6% at tt_025C_0v40 (its datasheet, section 4), within the 15% it states. lekvane__inv_2 and lekvane__inv_8 are single stages, lekvane__buf_4 is drive 1 into drive 4, and lekvane__clkbuf_16 is drive 4 into drive 16, whose rise and fall delays at 16 times its input capacitance differ by 2.5% at tt_025C_1v80 and 2.9% at tt_025C_0v40 (its datasheet, section 4). Its output stage spans an inner tap column, and its datasheet gives the extracted resistance from each stage's driving point to its nearest and farthest gate (465 and 1035 ohm for the output stage, `make library`).

The pseudo-NMOS cells lekvane__pninv_1 and lekvane__pninv_2 hold both output levels within 10% of their rails down to 0.130 V at tt, 0.280 V at sf and 0.350 V at fs, at 25 C (`make library`, their datasheets), so they are characterised at all four corners. At 125 C their fs floor is 0.470 V, above 0.40 V, and no Liberty corner lies at that temperature. With the input high they draw a static current of 18.9 uA per unit of drive at tt_025C_1v80 and 0.23 nA at tt_025C_0v40, which their Liberty leakage holds, and their low level is then 59 mV and 0.5 mV. Their rise is set by the always-on load (429 ps against 136 ps for the fall of lekvane__pninv_2 at 8 fF per unit of drive, tt_025C_1v80, and 7.8 us against 0.71 us at tt_025C_0v40), and their `levels` entry in signoff/lekvane.toml states the 10% to 90% swing to `signoff`.

The sign-off plants two faults on every run, each a patch of the generator after which `signoff` must fail lvs: tests/faults/buf2_cut_mid.patch cuts the inner node mid of lekvane__buf_2, and tests/faults/pninv1_float_load.patch cuts the load gates of lekvane__pninv_1 from VSS.

The routed block (block/, `make block`) is a select-line driver bank. A decoder of a 4-bit address and an enable, synthesised to sky130_fd_sc_hd cells, drives one instance of each of the ten row cells, and every output is a port. The OpenROAD flow scripts place and route it on sky130hd with the slices' LEF, tt_025C_1v80 Liberty and GDS, on every core of the machine. block/dont_touch.tcl runs before floorplan, where the flow first removes buffers. It joins the slices' VDD and VSS pins to the grid, because the flow's global connections skip dont_touch instances, and then sets dont_touch on every slice. The block holds 26 cells before taps and fill and 343 after, and the flow alone took 32 s pinned to 2 cores (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk NUM_CORES=2`). The routed check of `signoff` finds every row cell as now drawn in the block and passes its DRC and LVS.

Generated slices that the library does not ship are signed off as blocks on every build, so that the generator is checked away from the default pitch and drive. They are listed below, and their Liberty is lib/lekvane_checks__CORNER.lib.

| Cell | Pitch (tracks) | Style | Drive | Size (um) |
|---|---|---|---|---|
| lekvane__inv_3_t9 | 9 | CMOS | 3 | 3.68 x 3.06 |
| lekvane__inv_20_t16 | 16 | CMOS, with an inner tap column | 20 | 19.32 x 5.44 |
| lekvane__pninv_3_t9 | 9 | pseudo-NMOS | 3 | 4.60 x 3.06 |
| lekvane__pninv_6_t16 | 16 | pseudo-NMOS | 6 | 7.82 x 5.44 |
| lekvane__inv_3_t11 | 11 | CMOS | 3 | 3.68 x 3.74 |
| lekvane__pninv_3_t11 | 11 | pseudo-NMOS | 3 | 4.60 x 3.74 |

The pseudo-NMOS slices among them have the floors of the library's own and are characterised at all four corners. The two 11-track slices, one of each style, make up the column lekvane__column_t11 (4.60 x 7.48 um), built and judged as the column below.

The driver column lekvane__column_mixed stacks one slice of each of the ten shipped cells, in the order of the cell table from the bottom, with every second slice flipped so that neighbours share their rails and wells. It is 20.24 um wide and 27.20 um tall. Each slice's input is strapped in met1 on its signal track to the left edge (A0 to A9) and its output to the right edge (Y0 to Y9), and every rail runs across the column. The library build writes its GDS, CDL, structural Verilog and CLASS BLOCK LEF (lekvane/layout/column.py), and `signoff` judges it as a block with no Liberty. Its VDD and VSS rails are separate stripes that the level above must join, as the rails of a row of cells are.
