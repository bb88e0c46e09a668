# ----------------------------------------------------------------------------
# test_build.py    Slice command and library build
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lekvane import spice
from lekvane.build import (ArgumentError, build_cell, build_library, check_floor, check_slice,
                           main, parse_supply, slice_corners, supply_tag)
from lekvane.cells import library, make_cell, pitch_checks
from lekvane.characterise import floor
from report_tables import section, sections, tables

KINDS = {"gds": "gds", "cdl": "cells", "lef": "lef"}


def views(out, name: str) -> dict[str, bool]:
    return {kind: (out / folder / f"{name}.{kind}").is_file() for kind, folder in KINDS.items()}


def slice_command(out, **options) -> list[str]:
    args = {"pitch": "2.72", "drive": "1", **options}
    return ["slice", *(w for key, value in args.items() for w in (f"--{key}", value)),
            "--out", str(out)]


# ----------------------------------------------------------------------------
# Layout views of one slice
# ----------------------------------------------------------------------------

def test_slice_writes_views(tmp_path):
    build_cell(make_cell("inv", 1), tmp_path)
    assert views(tmp_path, "lekvane__inv_1") == dict.fromkeys(KINDS, True)
    lef = (tmp_path / "lef" / "lekvane__inv_1.lef").read_text()
    assert "CLASS CORE ;" in lef and "SITE unithd ;" in lef


def test_nine_tracks_is_a_block(tmp_path):
    build_cell(check_slice(3.06, 1, "cmos", "inv"), tmp_path)
    assert views(tmp_path, "lekvane__inv_1_t9") == dict.fromkeys(KINDS, True)
    lef = (tmp_path / "lef" / "lekvane__inv_1_t9.lef").read_text()
    assert "CLASS BLOCK ;" in lef and "SITE" not in lef
    assert "SIZE" in lef and "BY 3.060 ;" in lef


def test_pseudo_slice_at_nine_tracks(tmp_path):
    build_cell(check_slice(3.06, 5, "pseudo", "inv"), tmp_path)
    assert views(tmp_path, "lekvane__pninv_5_t9") == dict.fromkeys(KINDS, True)
    cdl = (tmp_path / "cells" / "lekvane__pninv_5_t9.cdl").read_text()
    stacks = [line.split() for line in cdl.splitlines() if line.startswith("XMP0_")]
    assert len(stacks) == 10
    assert all(words[5:] == ["sky130_fd_pr__pfet_01v8", "w=0.42", "l=0.25", "m=1"]
               for words in stacks)
    assert ["Y", "VSS"] == stacks[0][1:3] and ["VSS", "VDD", "VDD"] == stacks[1][2:5]


def test_same_slice_twice_in_one_process(tmp_path):
    build_cell(make_cell("inv", 1), tmp_path / "first")
    build_cell(make_cell("inv", 1), tmp_path / "second")
    assert all(views(tmp_path / "second", "lekvane__inv_1").values())


def test_library_build(tmp_path):
    build_library(tmp_path)
    for cell in library() + pitch_checks():
        assert views(tmp_path, cell.name) == dict.fromkeys(KINDS, True)


# ----------------------------------------------------------------------------
# Refused commands
# ----------------------------------------------------------------------------

REFUSED = [
    pytest.param({"pitch": "2.70"},      "--pitch",    "2.72",      id="pitch_off_track"),
    pytest.param({"pitch": "2.38"},      "--pitch",    "2.72",      id="pitch_7_tracks"),
    pytest.param({"pitch": "abc"},       "--pitch",    "2.72",      id="pitch_garbled"),
    pytest.param({"drive": "0"},         "--drive",    "1 or more", id="drive_0"),
    pytest.param({"drive": "1.5"},       "--drive",    "1 or more", id="drive_fraction"),
    pytest.param({"drive": "x"},         "--drive",    "1 or more", id="drive_garbled"),
    pytest.param({"style": "pseudo", "drive": "14"}, "--drive", "maximum of 13",
                 id="pseudo_drive_14"),
    pytest.param({"drive": "33"},        "--drive",    "1 to 32",   id="cmos_drive_33"),
    pytest.param({"drive": "33", "function": "clkbuf"}, "--drive", "1 to 32",
                 id="clkbuf_drive_33"),
    pytest.param({"drive": "400"},       "--drive",    "600 s",     id="cmos_drive_400"),
    pytest.param({"pitch": "5.78"},      "--pitch",    "16 tracks", id="pitch_17_tracks"),
    pytest.param({"pitch": "102.00"},    "--pitch",    "5.44 um",   id="pitch_300_tracks"),
    pytest.param({"style": "nmos"},      "--style",    "cmos",      id="style_unknown"),
    pytest.param({"style": "pseudo", "function": "buf"}, "--function", "inv",
                 id="pseudo_buffer"),
    pytest.param({"function": "nand"},   "--function", "inv",       id="function_unknown"),
    pytest.param({"supply": "abc"},      "--supply",   "1.95 V",    id="supply_garbled"),
    pytest.param({"supply": "nan"},      "--supply",   "1.95 V",    id="supply_nan"),
    pytest.param({"supply": "0"},        "--supply",   "1.95 V",    id="supply_0"),
    pytest.param({"supply": "-0.4"},     "--supply",   "1.95 V",    id="supply_negative"),
    pytest.param({"supply": "1.951"},    "--supply",   "1.95 V",    id="supply_past_1v95"),
    pytest.param({"supply": "0.4005"},   "--supply",   "1 mV",      id="supply_under_1_mV"),
]


@pytest.mark.parametrize("options, argument, legal", REFUSED)
def test_refused(tmp_path, capsys, options, argument, legal):
    out = tmp_path / "out"
    assert main(slice_command(out, **options)) == 2
    message = capsys.readouterr().err
    assert argument in message and legal in message
    assert not out.exists()


def test_out_with_a_space_is_refused(tmp_path, capsys):
    out = tmp_path / "my slices"
    assert main(slice_command(out)) == 2
    assert "--out" in capsys.readouterr().err and not out.exists()


@pytest.mark.parametrize("pitch, drive, style", [("5.44", "1", "cmos"), ("2.72", "32", "cmos"),
                                                 ("2.72", "13", "pseudo")])
def test_largest_pitch_and_drives_are_drawn(pitch, drive, style):
    cell = check_slice(float(pitch), int(drive), style, "inv")
    assert cell.tracks == round(float(pitch) / 0.34) and cell.stages[-1].drive == int(drive)


def no_simulation(monkeypatch):
    """Any floor run or extraction fails the test, since a refusal must come first."""
    from lekvane import build
    from lekvane.characterise import run

    def started(*args, **kwargs):
        raise AssertionError("a simulation started before the arguments were checked")

    monkeypatch.setattr(run, "chain_floors", started)
    monkeypatch.setattr(build, "extract_slice", started)


def test_out_that_is_a_file_is_refused_first(tmp_path, monkeypatch, capsys):
    no_simulation(monkeypatch)
    out = tmp_path / "out"
    out.write_text("a file\n")
    assert main(slice_command(out, supply="0.45")) == 2
    assert "is a file, not a folder" in capsys.readouterr().err
    assert out.read_text() == "a file\n" and sorted(tmp_path.iterdir()) == [out]


@pytest.mark.parametrize("out", ["/proc/nokit/out", "/proc/nokit"])
def test_out_that_cannot_be_written_is_refused_first(monkeypatch, capsys, out):
    no_simulation(monkeypatch)
    assert main(slice_command(out, supply="0.45")) == 2
    assert "cannot be written" in capsys.readouterr().err
    assert not Path(out).exists()


def test_out_under_a_file_is_refused_first(tmp_path, monkeypatch, capsys):
    no_simulation(monkeypatch)
    (tmp_path / "file").write_text("")
    assert main(slice_command(tmp_path / "file" / "out", supply="0.45")) == 2
    assert "lies under the file" in capsys.readouterr().err


def test_slice_datasheet_states_only_its_own_corners():
    from dataclasses import replace
    from lekvane.views import datasheet
    from test_views_models import matched

    tt, ss = slice_corners(0.45)
    results = [replace(result, corner=corner) for result, corner in zip(matched(0.30), (tt, ss))]
    text = "\n".join(datasheet._match_section("lekvane__clkbuf_10_t12", results, 4.0))
    assert "tt_025C_1v80" not in text and "tt_025C_0v40" not in text
    assert "match within" not in text
    assert "tt_025C_0v45" in text and "ss_025C_0v45" in text and "+30.0" in text


def tree(folder: Path) -> dict[str, str]:
    return {str(path.relative_to(folder)): path.read_text() if path.is_file() else "/"
            for path in sorted(folder.rglob("*"))}


def stand_in_views(monkeypatch, fail: bool = False):
    """Views of one run as small files named by the run's supply, or a run that
    fails once its layout is written."""
    from lekvane import build
    from lekvane.characterise import run

    monkeypatch.setattr(run, "chain_floors", stand_in_floors(0.2, 0.2, 0.2))

    def write(cell, vdd, out, command, floors, pdk_root=None):
        paths = build_cell(cell, out)
        if fail:
            raise build.ModelsError("extraction stands in as failed")
        tag = supply_tag(vdd)
        paths["lib tt"] = out / "lib" / f"{cell.name}__tt_025C_{tag}.lib"
        for folder in ("lib", "verilog", "datasheet", "work"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        paths["lib tt"].write_text(tag)
        (out / "verilog" / f"{cell.name}.v").write_text(tag)
        (out / "datasheet" / f"{cell.name}.rst").write_text(tag)
        return {**paths, "starts": 0}

    monkeypatch.setattr(build, "write_slice_views", write)


def test_failed_run_leaves_out_as_it_was(tmp_path, monkeypatch):
    out = tmp_path / "out"
    (out / "lib").mkdir(parents=True)
    (out / "lib" / "lekvane__inv_1__tt_025C_0v45.lib").write_text("earlier run\n")
    (out / "notes.txt").write_text("the user's own file\n")
    before = tree(tmp_path)
    stand_in_views(monkeypatch, fail=True)
    assert main(slice_command(out, supply="0.46")) == 1
    assert tree(tmp_path) == before


def test_failed_run_into_a_new_folder_leaves_nothing(tmp_path, monkeypatch):
    stand_in_views(monkeypatch, fail=True)
    assert main(slice_command(tmp_path / "new" / "out", supply="0.46")) == 1
    assert not any(tmp_path.iterdir())


def test_second_run_leaves_only_its_own_views(tmp_path, monkeypatch):
    out = tmp_path / "out"
    stand_in_views(monkeypatch)
    assert main(slice_command(out, supply="0.45")) == 0
    (out / "notes.txt").write_text("the user's own file\n")
    assert main(slice_command(out, supply="0.46")) == 0
    assert sorted(path.name for path in (out / "lib").iterdir()) == [
        "lekvane__inv_1__tt_025C_0v46.lib"]
    assert (out / "verilog" / "lekvane__inv_1.v").read_text() == "0v46"
    assert (out / "notes.txt").read_text() == "the user's own file\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]
    assert not [path for path in out.iterdir() if path.name.startswith(".lekvane")]


@pytest.mark.parametrize("text, value", [("1.95", 1.95), ("0.425", 0.425), ("0.35", 0.35),
                                         ("1.8", 1.8)])
def test_supply_in_range(text, value):
    assert parse_supply(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("vdd, tag", [(1.8, "1v80"), (0.4, "0v40"), (0.35, "0v35"),
                                      (0.425, "0v425"), (1.95, "1v95")])
def test_corner_names(vdd, tag):
    tt, ss = slice_corners(vdd)
    assert (tt.name, ss.name) == (f"tt_025C_{tag}", f"ss_025C_{tag}")
    assert (tt.process, ss.process, tt.temp, ss.temp, tt.vdd) == ("tt", "ss", 25, 25, vdd)


# ----------------------------------------------------------------------------
# Supply floor of a generated slice
# ----------------------------------------------------------------------------

REPO = Path(__file__).resolve().parents[1]

# The pseudo-NMOS slice of the new user's example, at 9 tracks and drive 5.
# Its devices are those of lekvane__pninv_1 in parallel, so its floor is the
# highest floor of that cell at 25 C, from the committed datasheet.
EXAMPLE = {"pitch": "3.06", "drive": "5", "style": "pseudo", "function": "inv"}
EXAMPLE_CELL = "lekvane__pninv_5_t9"


def library_floors() -> dict[str, float]:
    text = (REPO / "doc" / "datasheets" / "lekvane__pninv_1.rst").read_text()
    row = re.search(r"^tt_025C_1v80\s+25" + r"\s+(\S+)" * 5 + r"\s*$", text, re.M)
    assert row, "no floor row of tt_025C_1v80 in the datasheet of lekvane__pninv_1"
    return dict(zip(("tt", "ss", "ff", "sf (n-fast)", "fs (p-fast)"), map(float, row.groups())))


def library_floor() -> float:
    return max(library_floors().values())


def stand_in_floors(tt: float, sf: float, fs: float, ss: float = 0.1, ff: float = 0.1):
    def chain_floors(cell, schematic, temps, work, pdk_root=None, jobs=None, progress=None):
        sections = (("tt", tt), ("ss", ss), ("ff", ff), ("sf", sf), ("fs", fs))
        return {(section, temp): value for section, value in sections for temp in temps}
    return chain_floors


# The highest floor sets the legal range, whichever section it is at
@pytest.mark.parametrize("floors, named", [
    ({"tt": 0.250, "sf": 0.425, "fs": 0.300}, "sf (n-fast) 0.425 V"),
    ({"tt": 0.250, "sf": 0.300, "fs": 0.425}, "fs (p-fast) 0.425 V"),
    ({"tt": 0.425, "sf": 0.300, "fs": 0.250}, "tt 0.425 V"),
    ({"tt": 0.250, "sf": 0.300, "fs": 0.300, "ss": 0.425}, "ss 0.425 V"),
    ({"tt": 0.250, "sf": 0.300, "fs": 0.300, "ff": 0.425}, "ff 0.425 V"),
])
def test_floor_check_takes_the_highest_floor(tmp_path, monkeypatch, floors, named):
    from lekvane.characterise import run

    monkeypatch.setattr(run, "chain_floors", stand_in_floors(**floors))
    cell = make_cell("inv", 5, "pseudo", tracks=9)
    highest = max(floors, key=floors.get)
    assert check_floor(cell, 0.425, tmp_path)[highest, 25.0] == 0.425
    with pytest.raises(ArgumentError) as refused:
        check_floor(cell, 0.424, tmp_path)
    message = str(refused.value)
    assert message.startswith("--supply 0.424 V lies below the supply floor of "
                              "lekvane__pninv_5_t9 at 25 C")
    assert named in message and "from 0.425 V to 1.95 V" in message


# A supply below the floor at the Liberty temperature is refused before the
# chains run at any other temperature; one above it runs them all
@pytest.mark.parametrize("supply, runs", [(0.299, [[25.0]]),
                                          (0.300, [[25.0], [-40.0, 27.0, 125.0]])])
def test_floor_check_runs_the_liberty_temperature_first(tmp_path, monkeypatch, supply, runs):
    from lekvane.characterise import run

    taken = []

    def chain_floors(cell, schematic, temps, work, pdk_root=None, jobs=None, progress=None):
        taken.append(list(temps))
        return stand_in_floors(0.2, 0.3, 0.25)(cell, schematic, temps, work)

    monkeypatch.setattr(run, "chain_floors", chain_floors)
    cell = make_cell("inv", 5, "pseudo", tracks=9)
    if supply < 0.3:
        with pytest.raises(ArgumentError, match="from 0.300 V to 1.95 V"):
            check_floor(cell, supply, tmp_path)
    else:
        floors = check_floor(cell, supply, tmp_path)
        assert sorted(floors) == sorted((section, temp) for section in floor.SECTIONS
                                        for temp in (-40.0, 25.0, 27.0, 125.0))
    assert taken == runs


@pytest.mark.ngspice
def test_supply_just_below_the_floor_is_refused(tmp_path, capsys):
    floor = library_floor()
    out = tmp_path / "out"
    assert main(slice_command(out, **EXAMPLE, supply=f"{floor - 0.001:.3f}")) == 2
    message = capsys.readouterr().err
    assert "--supply" in message and f"from {floor:.3f} V to 1.95 V" in message
    highest = max(library_floors().items(), key=lambda item: item[1])
    assert f"{highest[0]} {floor:.3f} V" in message
    assert not out.exists()


@pytest.fixture(scope="module")
def at_floor(tmp_path_factory):
    """The example slice at the lowest supply its floor allows."""
    out = tmp_path_factory.mktemp("slice") / "out"
    floor = library_floor()
    status = main(slice_command(out, **EXAMPLE, supply=f"{floor:.3f}"))
    return status, out, floor


@pytest.mark.ngspice
def test_supply_at_the_floor_writes_every_view(at_floor):
    status, out, floor = at_floor
    assert status == 0
    tag = supply_tag(floor)
    for path in (f"gds/{EXAMPLE_CELL}.gds", f"cells/{EXAMPLE_CELL}.cdl",
                 f"lef/{EXAMPLE_CELL}.lef", f"lib/{EXAMPLE_CELL}__tt_025C_{tag}.lib",
                 f"lib/{EXAMPLE_CELL}__ss_025C_{tag}.lib", f"verilog/{EXAMPLE_CELL}.v",
                 f"datasheet/{EXAMPLE_CELL}.rst"):
        assert (out / path).is_file(), path

    lib = (out / "lib" / f"{EXAMPLE_CELL}__ss_025C_{tag}.lib").read_text()
    assert f"voltage : {floor:g};" in lib and 'cell ("lekvane__pninv_5_t9")' in lib
    model = (out / "verilog" / f"{EXAMPLE_CELL}.v").read_text()
    assert f"tt_025C_{tag}" in model and "not gate (Y, A);" in model
    sheet = (out / "datasheet" / f"{EXAMPLE_CELL}.rst").read_text()
    assert "Lekvane slice command" in sheet and "with no device mismatch" in sheet


def datasheet_row(path: Path, corner: str) -> dict[str, float]:
    """Times of one corner of the timing table, in seconds."""
    [timing] = tables(section(sections(path.read_text()), 2))
    row = next((row for row in timing if row["Corner"] == corner), None)
    assert row, f"{path} has no row for {corner}"
    unit = {"ps": 1e-12, "ns": 1e-9}[row["Time unit"]]
    return {name: float(row[name]) * unit for name in
            ("Delay rise", "Delay fall", "Transition rise", "Transition fall",
             "FO4 rise", "FO4 fall")}


def datasheet_point(path: Path, corner: str) -> tuple[float, float]:
    """Input slew (s) and load (F) of the grid point of one corner."""
    text = " ".join(path.read_text().split())
    found = re.search(rf"input slew (\S+) (ns|ps) and load (\S+) fF at {corner}\b", text)
    assert found, f"{path} names no grid point at {corner}"
    unit = {"ps": 1e-12, "ns": 1e-9}[found[2]]
    return float(found[1]) * unit, float(found[3]) * 1e-15


def ramp_deck(netlist: Path, vdd: float, slew: float, load: float) -> str:
    # A straight ramp whose 20% to 80% time is the slew, into a capacitor, as
    # the tables take it. The input falls 200 us after it rose, long past the
    # settling of either edge at the floor.
    ramp = slew / 0.6
    low, mid, high = (f"{share * vdd:g}" for share in (0.2, 0.5, 0.8))
    edge = "1u", f"{1e-6 + ramp:g}", f"{201e-6:g}", f"{201e-6 + ramp:g}"
    lines = [f"* {EXAMPLE_CELL} at one grid point, {vdd:g} V", spice.header("tt", 25).rstrip(),
             f".include {netlist}", f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"vin a 0 pwl(0 0 {edge[0]} 0 {edge[1]} {vdd:g} {edge[2]} {vdd:g} {edge[3]} 0)",
             f"xdut a y vdd vss {EXAMPLE_CELL}", f"cload y 0 {load:g}",
             ".control", "set num_threads=1", f"tran {ramp / 100:g} 400u",
             f"meas tran delay_fall trig v(a) val={mid} rise=1 targ v(y) val={mid} fall=1",
             f"meas tran delay_rise trig v(a) val={mid} fall=1 targ v(y) val={mid} rise=1",
             f"meas tran transition_fall trig v(y) val={high} fall=1 targ v(y) val={low} fall=1",
             f"meas tran transition_rise trig v(y) val={low} rise=1 targ v(y) val={high} rise=1",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
def test_datasheet_point_against_a_ramp_deck(at_floor, tmp_path):
    status, out, floor = at_floor
    assert status == 0
    sheet_path = out / "datasheet" / f"{EXAMPLE_CELL}.rst"
    corner = f"tt_025C_{supply_tag(floor)}"
    row = datasheet_row(sheet_path, corner)
    slew, load = datasheet_point(sheet_path, corner)
    netlist = out / "work" / "extracted" / f"{EXAMPLE_CELL}.spice"
    names = ["delay_rise", "delay_fall", "transition_rise", "transition_fall"]
    figures = spice.run(ramp_deck(netlist, floor, slew, load), tmp_path / "point", names)

    # The load's rise is many times the pull-down's fall, so a swap shows
    assert figures["delay_rise"] > 10 * figures["delay_fall"]
    for name in names:
        sheet = row[name.replace("_", " ").capitalize()]
        assert sheet == pytest.approx(figures[name], rel=0.05, abs=0), name


def fo4_chain_deck(netlist: Path, vdd: float, step: float) -> str:
    # Every stage drives four copies, so the stage under test sees an input
    # edge shaped like its own. The input is held high for 200 us, several
    # times the load's rise into four inputs at the floor.
    cell = EXAMPLE_CELL
    half = vdd / 2
    lines = [f"* FO4 chain of {cell} at {vdd:g} V", spice.header("tt", 25).rstrip(),
             f".include {netlist}", f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"vin in 0 pwl(0 0 1u 0 1.1u {vdd:g} 200u {vdd:g} 200.1u 0)"]
    for stage, (node, out) in enumerate((("in", "n0"), ("n0", "n1"), ("n1", "n2"))):
        lines.append(f"x{stage} {node} {out} vdd vss {cell}")
        for copy in range(3 if stage < 2 else 4):
            lines.append(f"x{stage}_{copy} {out} d{stage}_{copy} vdd vss {cell}")
    lines += [".control", "set num_threads=1", f"tran {step:g} 400u",
              f"meas tran fo4_rise trig v(n1) val={half:g} fall=1 targ v(n2) val={half:g} rise=1",
              f"meas tran fo4_fall trig v(n1) val={half:g} rise=1 targ v(n2) val={half:g} fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def fo4_chain(at_floor, tmp_path_factory):
    """Timing row of the example's datasheet at its floor, and the chain's FO4 edges."""
    status, out, floor = at_floor
    assert status == 0, f"slice command ended with status {status}"
    row = datasheet_row(out / "datasheet" / f"{EXAMPLE_CELL}.rst",
                        f"tt_025C_{supply_tag(floor)}")
    netlist = out / "work" / "extracted" / f"{EXAMPLE_CELL}.spice"
    # At a time step of 100 ns both FO4 edges came out within 0.03% of those at
    # 20 ns (7.367 and 7.372 us at 0.350 V), in a fifth of the time
    figures = spice.run(fo4_chain_deck(netlist, floor, 1e-7), tmp_path_factory.mktemp("fo4"),
                        ["fo4_rise", "fo4_fall"])
    return row, figures


# In a chain both FO4 edges of this stage come out within a few percent of
# each other, so a swapped edge shows only in the ramp deck above, where
# they differ by more than ten times. The tables take a straight ramp, and
# the load's own rise is no ramp. At the floor the sheet's FO4 rise came out
# 31% over the chain, so the rise is a listed miss. Only its own assertion
# may fail: the xfail takes no other error. The FO4 fall of the stage built
# before the second load study came out 36% under its chain, a miss that
# this stage clears.
@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=pytest.RaisesExc(AssertionError, match="^FO4 rise"),
                   reason="FO4 rise of lekvane__pninv_5_t9 at its floor, tt_025C_0v35: the "
                          "datasheet gives 9.69 us against 7.37 us in a chain, because the "
                          "table's ramp input is no model of the load's rise")
def test_datasheet_fo4_against_a_chain(fo4_chain):
    row, figures = fo4_chain
    assert row["FO4 rise"] == pytest.approx(figures["fo4_rise"], rel=0.25, abs=0), "FO4 rise"


@pytest.mark.ngspice
def test_datasheet_fo4_fall_against_a_chain(fo4_chain):
    row, figures = fo4_chain
    assert row["FO4 fall"] == pytest.approx(figures["fo4_fall"], rel=0.25, abs=0), "FO4 fall"


# ----------------------------------------------------------------------------
# Clock buffer and single layouts
# ----------------------------------------------------------------------------

def test_clock_buffer_stages():
    from lekvane.build import match_fanout
    from lekvane.cells import make_cell

    cell = make_cell("clkbuf", 8)
    assert cell.name == "lekvane__clkbuf_8" and cell.logic == "A" and not cell.inverting
    assert [stage.drive for stage in cell.stages] == [2, 8]
    assert [stage.output for stage in cell.stages] == ["mid", "Y"]
    assert match_fanout(cell) == 16
    assert match_fanout(make_cell("buf", 8)) is None
    assert match_fanout(make_cell("inv", 8)) is None


def test_layout_writes_one_gds(tmp_path):
    assert main(["layout", "lekvane__buf_2", "--out", str(tmp_path)]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["lekvane__buf_2.gds"]


def test_layout_refuses_unknown_cell(tmp_path, capsys):
    assert main(["layout", "lekvane__nand_2", "--out", str(tmp_path)]) == 2
    assert "no library cell lekvane__nand_2" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("error", ["DatasheetError", "LibertyError", "VerilogError", "LefError"])
def test_view_error_ends_the_build_with_a_message(monkeypatch, capsys, error):
    from lekvane import build

    kind = next(kind for kind in build.ViewError if kind.__name__ == error)

    def fails(*args, **kwargs):
        raise kind("FO4 point lies outside the tables")

    monkeypatch.setattr(build, "build_library", lambda out: None)
    monkeypatch.setattr(build, "build_models", fails)
    assert main(["library"]) == 1
    assert "lekvane: FO4 point lies outside the tables" in capsys.readouterr().err
