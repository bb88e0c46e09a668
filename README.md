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
| `make library` | creates the Python environment in .venv, then builds the library's views into build/ |
| `make check` | runs the tests, the library build and `signoff run signoff/lekvane.toml` |

The kit is read from `$PDK_ROOT/sky130A` (`PDK_ROOT=/opt/pdk` on the image).

## 2. Tools and packages

The tools below are installed on the image.

| Tool | Use |
|---|---|
| ngspice | simulation |
| Magic, Netgen | extraction, DRC and LVS |
| KLayout | layout database and DRC |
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

One slice is generated into a folder by the slice command, for example:

    lekvane slice --pitch 2.72 --drive 4 --style cmos --function inv --out DIR

The command is installed in .venv/bin by `make library`. The arguments are checked before anything is written. A pitch that is not a whole number of met1 tracks or is below 8 tracks, a drive below 1, or an unknown style or function is refused with a message naming the argument and its legal range, and the command exits with status 2. A slice of high drive gets further tap columns among its fingers, so that no diffusion lies more than 15 um from a tap. The pseudo style is known but has no generator yet.

`make views` copies the rebuilt CDL and LEF into cells/ and lef/. `signoff` holds the committed files equal to the rebuilt ones, so they must be copied after every change to the generator.

## 4. Repository layout

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| lekvane/tech | layer map, rule table, slice frame, devices |
| lekvane/cells | circuit descriptions |
| lekvane/layout | slice generator and GDS output |
| lekvane/views | CDL and LEF writers |
| lekvane/study | unit sizing study |
| cells | committed CDL views |
| lef | committed LEF views |
| signoff | sign-off configuration and the pending list |
| tests | pytest |
| doc | slice frame, design review and reports |

## 5. Cells

The cells shipped now are listed below. The rest of the library is listed in signoff/pending.

| Cell | Function | Size (um) | Area (um2) | Kit cell of the same drive | Kit area (um2) |
|---|---|---|---|---|---|
| lekvane__inv_1 | Y = !A | 1.84 x 2.72 | 5.00 | sky130_fd_sc_hd__inv_1, 1.38 x 2.72 | 3.75 |
| lekvane__inv_4 | Y = !A | 4.60 x 2.72 | 12.51 | sky130_fd_sc_hd__inv_4, 2.30 x 2.72 | 6.26 |

The areas of the slices are the lvs figures of `signoff run signoff/lekvane.toml`, and those of the kit cells come from the SIZE lines of the kit's LEF. A slice carries its own tap column, which takes 1.25 um2 of each area, while kit cells need a separate sky130_fd_sc_hd__tapvpwrvgnd_1 (0.46 x 2.72 um) within every 15 um of a row. The slices also pay for the two 0.515 um low-Vt pull-down fingers of each unit, which balance a 0.42 um pull-up in subthreshold (doc/reports/unit_sizing.rst).

Two generated slices that the library does not ship are signed off as blocks on every build, so that the generator is checked away from the default pitch and drive: lekvane__inv_3_t9 (9 tracks, drive 3) and lekvane__inv_20_t16 (16 tracks, drive 20, with an inner tap column).
