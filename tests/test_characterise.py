# ----------------------------------------------------------------------------
# test_characterise.py    Characterisation decks and measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from lekvane import spice
from lekvane.cells import make_cell
from lekvane.characterise import deck, measure, run
from lekvane.characterise.measure import Edge, MeasureError, Waveform
from lekvane.characterise.model import Corner, ModelError, Table, corners

TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
HEADER = "time v(a) v(y) i(vdd) i(vin)\n"


def write_wave(path: Path, rows) -> Path:
    path.write_text(HEADER + "".join(" ".join(f"{value:.9e}" for value in row) + "\n"
                                     for row in rows))
    return path


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_of_the_limits_file():
    names = [corner.name for corner in corners()]
    assert names == ["tt_025C_1v80", "ss_n40C_1v60", "tt_025C_0v40", "ss_025C_0v40"]
    assert corners()[1] == Corner("ss_n40C_1v60", "ss", 1.6, -40.0)


@pytest.mark.parametrize("text", [
    None, "", "kind = 'cells'\n", "[[corner]]\nname = 'x'\n",
    "[[corner]]\nname = 'x'\nprocess = 'typ'\nvdd = 1.8\ntemp = 25\n",
    "[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 'high'\ntemp = 25\n",
    "[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 0\ntemp = 25\n",
    "[[corner\n",
])
def test_bad_limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError):
        corners(path)


def test_table_shape_and_values():
    with pytest.raises(ModelError):
        Table((1.0, 2.0), (1.0,), ((1.0,),))
    with pytest.raises(ModelError):
        Table((1.0,), (1.0,), ((math.nan,),))


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

TIME = np.array([0.0, 1.0, 2.0, 3.0])


def test_crossing_just_past_the_level():
    values = np.array([0.0, 0.0, 0.5001, 0.5001])
    found = measure.crossing(TIME, values, 0.5, rising=True)
    assert found == pytest.approx(1.0 + 0.5 / 0.5001)


def test_crossing_just_short_of_the_level():
    values = np.array([0.0, 0.0, 0.4999, 0.4999])
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(TIME, values, 0.5, rising=True)


def test_crossing_takes_the_asked_direction():
    values = np.array([1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(TIME, values, 0.25, rising=False) == pytest.approx(0.75)
    assert measure.crossing(TIME, values, 0.25, rising=True) == pytest.approx(1.25)
    assert measure.crossing(TIME, values, 0.25, rising=False, after=1.0) == pytest.approx(2.75)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    None,
    "",
    "time v(a) v(y) i(vdd)\n0 0 0 0\n1 0 0 0\n2 0 0 0\n",
    HEADER + "0 0 1.8 0 0\n1 0 1.8 0\n2 0 1.8 0 0\n",
    HEADER + "0 0 1.8 0 0\n1 0 x 0 0\n2 0 1.8 0 0\n",
    HEADER + "0 0 1.8 0 0\n1 0 nan 0 0\n2 0 1.8 0 0\n",
    HEADER + "0 0 1.8 0 0\n2 0 1.8 0 0\n1 0 1.8 0 0\n",
    HEADER + "0 0 1.8 0 0\n",
])
def test_bad_waveform_file(tmp_path, text):
    path = tmp_path / "point.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read(path)


# ----------------------------------------------------------------------------
# Edges against hand figures
# ----------------------------------------------------------------------------

def falling_output(settled=True, start_high=True) -> Waveform:
    # Input ramps 0 to 1 V from 1 to 2 ns and the output falls from 2 to 4 ns.
    # The supply gives 1 uA from 1 to 3 ns and the input source 1 uA from 1 to 2 ns.
    time = np.linspace(0, 6e-9, 6001)
    vdd = 1.0
    low = 0.0 if settled else 0.05
    top = vdd if start_high else 0.9
    output = ramp(time, 2e-9, 4e-9, top, low)
    supply = np.where((time > 1e-9) & (time < 3e-9), -1e-6, 0.0)
    source = np.where((time > 1e-9) & (time < 2e-9), -1e-6, 0.0)
    return Waveform(time, ramp(time, 1e-9, 2e-9, 0, vdd), output, supply, source)


def test_falling_edge_by_hand():
    result = measure.edge(falling_output(), 1.0, True, False, 0.5e-9, 6e-9, 0.0, 0.0)
    assert result.delay == pytest.approx(3e-9 - 1.5e-9, rel=1e-6)
    assert result.transition == pytest.approx(0.6 * 2e-9, rel=1e-6)
    assert result.supply_energy == pytest.approx(2e-15, rel=1e-3)
    assert result.input_charge == pytest.approx(1e-15, rel=1e-3)
    assert not result.output_rising


def test_leakage_is_taken_out_by_state():
    # 1 nA before the output's mid point at 3 ns and 2 nA after, from 0.5 to 6 ns
    result = measure.edge(falling_output(), 1.0, True, False, 0.5e-9, 6e-9, 1e-9, 2e-9)
    leakage = 1e-9 * 2.5e-9 + 2e-9 * 3e-9
    assert result.supply_energy == pytest.approx(2e-15 - leakage, rel=1e-3)
    swapped = measure.edge(falling_output(), 1.0, True, False, 0.5e-9, 6e-9, 2e-9, 1e-9)
    assert swapped.supply_energy == pytest.approx(2e-15 - (2e-9 * 2.5e-9 + 1e-9 * 3e-9), rel=1e-3)


def test_unsettled_output_fails():
    with pytest.raises(MeasureError, match="not settled"):
        measure.edge(falling_output(settled=False), 1.0, True, False, 0.5e-9, 6e-9, 0, 0)


def test_output_off_its_rail_at_the_start_fails():
    with pytest.raises(MeasureError, match="starts"):
        measure.edge(falling_output(start_high=False), 1.0, True, False, 0.5e-9, 6e-9, 0, 0)


def test_wrong_output_sense_fails():
    with pytest.raises(MeasureError):
        measure.edge(falling_output(), 1.0, True, True, 0.5e-9, 6e-9, 0, 0)


@pytest.mark.parametrize("rising", [True, False])
def test_internal_energy_takes_the_load_only_on_a_rise(rising):
    edge = Edge(rising, 1e-9, 1e-9, 10e-15, 1e-15)
    expected = 10e-15 - 2e-15 * 1.8 ** 2 if rising else 10e-15
    assert measure.internal_energy(edge, 2e-15, 1.8) == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_time_scale_by_hand():
    # 1 fF over 1.8 V at 72 uA is 25 ps, from the weaker device in either order
    assert deck.time_scale(7.2e-5, 1e-3, 1.8) == pytest.approx(2.5e-11)
    assert deck.time_scale(1e-3, 7.2e-5, 1.8) == pytest.approx(2.5e-11)


@pytest.mark.parametrize("currents", [(0.0, 1e-6), (-1e-6, 1e-6), (math.nan, 1e-6)])
def test_time_scale_refuses_bad_currents(currents):
    with pytest.raises(ValueError):
        deck.time_scale(*currents, 1.8)


def test_points_fit_their_edges():
    cell = make_cell("buf", 4)
    grid = deck.points(cell, TT, 2.5e-11, 7e-5)
    assert len(grid) == 25 and len({point.name for point in grid}) == 25
    for point in grid:
        assert point.ramp == pytest.approx(point.slew / 0.6)
        assert 0 < point.rise_at < point.rise_at + point.ramp < point.fall_at
        assert point.fall_at + point.ramp < point.stop
    assert deck.loads(cell)[0] == pytest.approx(4 * 0.5e-15)


def test_decks_pass_the_guard(tmp_path):
    cell = make_cell("inv", 1)
    grid = deck.points(cell, TT, 2.5e-11, 7e-5)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt lekvane__inv_1 A Y VDD VSS\n.ends\n")
    spice.check_deck("deck.sp", deck.grid_deck(cell, TT, netlist, grid), tmp_path)
    spice.check_deck("deck.sp", deck.probe_deck(TT), tmp_path)


# ----------------------------------------------------------------------------
# Tables from edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("function", ["inv", "buf"])
def test_rise_and_fall_land_in_their_tables(function):
    cell = make_cell(function, 2)
    grid = deck.points(cell, TT, 2.5e-11, 7e-5)

    # Every figure names its grid point: i + 10 j, in ns, fJ or fC. The
    # input's rise comes first, and its output edge has the smaller figures.
    inverting = function == "inv"
    edges = {}
    for point in grid:
        mark = point.slew_index + 10 * point.load_index
        first = Edge(not inverting, (1 + mark) * 1e-9, (1 + mark) * 1e-10, (1 + mark) * 1e-15,
                     2e-15)
        second = Edge(inverting, (100 + mark) * 1e-9, (100 + mark) * 1e-10,
                      (100 + mark) * 1e-15, 2.2e-15)
        edges[point.slew_index, point.load_index] = (first, second)
    floors = {("tt", 25.0): 0.2, ("sf", 25.0): 0.25, ("fs", 25.0): 0.3}
    result = run.assemble(cell, TT, Path("x.spice"), grid, edges, 1e-12, 2e-12, floors)

    arc = result.arcs[0]
    rise_base, fall_base = (100, 1) if inverting else (1, 100)
    loads = deck.loads(cell)
    assert arc.cell_rise.slews == deck.slews(2.5e-11) and arc.cell_rise.loads == loads
    for i in range(5):
        for j in range(5):
            mark = i + 10 * j
            assert arc.cell_rise.at(i, j) == pytest.approx((rise_base + mark) * 1e-9)
            assert arc.cell_fall.at(i, j) == pytest.approx((fall_base + mark) * 1e-9)
            assert arc.rise_transition.at(i, j) == pytest.approx((rise_base + mark) * 1e-10)
            assert arc.fall_transition.at(i, j) == pytest.approx((fall_base + mark) * 1e-10)

            # The supply charges the load on a rise only
            assert arc.rise_energy.at(i, j) == pytest.approx(
                (rise_base + mark) * 1e-15 - loads[j] * 1.8 ** 2)
            assert arc.fall_energy.at(i, j) == pytest.approx((fall_base + mark) * 1e-15)

    assert arc.sense == ("negative_unate" if inverting else "positive_unate")
    assert result.inputs[0].rise_capacitance == pytest.approx(2e-15 / 1.8)
    assert result.inputs[0].fall_capacitance == pytest.approx(2.2e-15 / 1.8)
    assert result.leakage == {"!A": pytest.approx(1.8e-12), "A": pytest.approx(3.6e-12)}
    assert result.floor == {"tt": 0.2, "sf": 0.25, "fs": 0.3}


# ----------------------------------------------------------------------------
# Datasheet FO4 delay against a chain of the extracted cell
# ----------------------------------------------------------------------------

REPO      = Path(__file__).resolve().parents[1]
EXTRACTED = REPO / "build" / "extracted" / "lekvane__inv_1.spice"
SHEET     = REPO / "doc" / "datasheets" / "lekvane__inv_1.rst"
SCALE     = {"ps": 1e-12, "ns": 1e-9}


def sheet_row(corner: str) -> dict[str, str]:
    lines = SHEET.read_text().splitlines()
    heads = [k for k, line in enumerate(lines) if line.startswith("Corner  ")]
    assert heads, f"{SHEET} has no corner table"
    names = [name.strip() for name in lines[heads[0]].split("  ") if name.strip()]
    for line in lines[heads[0] + 2:]:
        cells = line.split()
        if cells and cells[0] == corner:
            return dict(zip(names, cells))
    raise AssertionError(f"{SHEET} has no row for {corner}")


def fo4_chain_deck() -> str:
    # Every stage drives four copies, so the stage under test sees an input
    # edge shaped like its own
    lines = ["* FO4 chain of lekvane__inv_1", spice.header("tt", 25).rstrip(),
             f".include {EXTRACTED}", "vdd vdd 0 1.8", "vss vss 0 0",
             "vin in 0 pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0)"]
    for stage, (node, out) in enumerate((("in", "n0"), ("n0", "n1"), ("n1", "n2"))):
        lines.append(f"x{stage} {node} {out} vdd vss lekvane__inv_1")
        for copy in range(3 if stage < 2 else 4):
            lines.append(f"x{stage}_{copy} {out} d{stage}_{copy} vdd vss lekvane__inv_1")
    lines += [".control", "set num_threads=1", "tran 1p 5n",
              "meas tran fo4_rise trig v(n1) val=0.9 fall=1 targ v(n2) val=0.9 rise=1",
              "meas tran fo4_fall trig v(n1) val=0.9 rise=1 targ v(n2) val=0.9 fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
def test_datasheet_fo4_against_a_chain(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make library first"
    row = sheet_row("tt_025C_1v80")
    unit = SCALE[row["Time unit"]]
    sheet = {"rise": float(row["FO4 rise"]) * unit, "fall": float(row["FO4 fall"]) * unit}

    figures = spice.run(fo4_chain_deck(), tmp_path / "fo4", ["fo4_rise", "fo4_fall"])

    # The tables take a straight ramp for the driving edge, which the chain's
    # own edge is not. 25% still tells a factor of 2, and a swap too, because
    # rise is more than three times fall at this corner.
    assert figures["fo4_rise"] > 3 * figures["fo4_fall"]
    for edge in ("rise", "fall"):
        assert sheet[edge] == pytest.approx(figures[f"fo4_{edge}"], rel=0.25), edge


# ----------------------------------------------------------------------------
# Refusal below the floor
# ----------------------------------------------------------------------------

LOW = Corner("tt_025C_0v40", "tt", 0.40, 25.0)


def floors_at(sf: float) -> dict:
    return {"lekvane__inv_1": {("tt", 25.0): 0.11, ("sf", 25.0): sf, ("fs", 25.0): 0.33}}


def test_supply_at_the_floor_is_characterised():
    run.refuse_below_floor([make_cell("inv", 1)], (LOW,), floors_at(0.40))


def test_supply_just_below_the_floor_is_refused():
    with pytest.raises(run.CharacteriseError, match="lekvane__inv_1 refused at tt_025C_0v40"):
        run.refuse_below_floor([make_cell("inv", 1)], (LOW,), floors_at(0.401))


def test_missing_floor_is_refused():
    floors = floors_at(0.2)
    del floors["lekvane__inv_1"][("fs", 25.0)]
    with pytest.raises(run.CharacteriseError):
        run.refuse_below_floor([make_cell("inv", 1)], (LOW,), floors)


def fake_floor(cell, schematic, section, temps, folder, pdk_root=None):
    return {temp: 0.401 if section == "fs" else 0.2 for temp in temps}


def fake_probe(corner, folder, pdk_root=None):
    return 1e-9, 1e-6


def no_grid(*arguments):
    raise AssertionError("a grid job ran at a supply below the floor")


def test_refused_library_writes_no_views(tmp_path, monkeypatch):
    from lekvane import build

    # The pool forks after these are set, so its jobs see them too
    monkeypatch.setattr(run, "floor_job", fake_floor)
    monkeypatch.setattr(run, "probe_job", fake_probe)
    monkeypatch.setattr(run, "grid_job", no_grid)
    monkeypatch.setattr(build, "extract", lambda cells: {cell.name: tmp_path for cell in cells})

    with pytest.raises(run.CharacteriseError, match="refused at tt_025C_0v40"):
        build.build_models(tmp_path / "out")
    for folder in ("lib", "verilog", "datasheets"):
        assert not (tmp_path / "out" / folder).exists()


# ----------------------------------------------------------------------------
# Clock buffer edge match against a chain of the extracted cell
# ----------------------------------------------------------------------------

CLOCK_NETLIST = REPO / "build" / "extracted" / "lekvane__clkbuf_8.spice"
CLOCK_SHEET   = REPO / "doc" / "datasheets" / "lekvane__clkbuf_8.rst"


def clock_sheet() -> tuple[dict, dict]:
    """Input capacitance (fF) and the edge match rows of the datasheet, by corner."""
    lines = CLOCK_SHEET.read_text().splitlines()
    pins = next(line.split() for line in lines if line.startswith("A    input"))
    heads = [line for line in lines if line.startswith("Pin  ")][0]
    corners = [name.split()[2] for name in heads.split("  ") if name.startswith("C at ")]
    capacitance = dict(zip(corners, (float(value) for value in pins[2:])))

    start = lines.index("4. Clock edge match")
    rows = {}
    for line in lines[start:]:
        cells = line.split()
        if cells and cells[0] in capacitance:
            rows[cells[0]] = {"unit": SCALE[cells[2]], "rise": float(cells[3]),
                              "fall": float(cells[4]), "difference": float(cells[5]) / 100}
    return capacitance, rows


def clock_chain_deck(vdd: float, capacitance: float, period: float) -> str:
    # Four buffers in a row, each loaded by the next and 15 more input
    # capacitances, so the third sees the load and input edge of the datasheet
    extra = 15 * capacitance
    lines = ["* chain of lekvane__clkbuf_8", spice.header("tt", 25).rstrip(),
             f".include {CLOCK_NETLIST}", f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"vin in 0 pwl(0 0 {period / 200:.6g} 0 {period / 199:.6g} {vdd:g} "
             f"{period / 2:.6g} {vdd:g} {period / 2 * 1.001:.6g} 0)"]
    for stage, (node, out) in enumerate((("in", "n0"), ("n0", "n1"), ("n1", "n2"), ("n2", "n3"))):
        lines.append(f"x{stage} {node} {out} vdd vss lekvane__clkbuf_8")
        if stage < 3:
            lines.append(f"c{stage} {out} 0 {extra:.6g}")
    middle = vdd / 2
    lines += [".control", "set num_threads=1", f"tran {period / 20000:.6g} {period:.6g}",
              f"meas tran clock_rise trig v(n1) val={middle:g} rise=1 targ v(n2) val={middle:g} rise=1",
              f"meas tran clock_fall trig v(n1) val={middle:g} fall=1 targ v(n2) val={middle:g} fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
@pytest.mark.parametrize("corner, vdd, period", [("tt_025C_1v80", 1.8, 4e-9),
                                                 ("tt_025C_0v40", 0.4, 40e-6)])
def test_clock_edge_match_against_a_chain(tmp_path, corner, vdd, period):
    from lekvane.views.datasheet import MATCH_TOLERANCE

    assert CLOCK_NETLIST.is_file(), f"{CLOCK_NETLIST} is missing: run make library first"
    capacitance, rows = clock_sheet()
    row = rows[corner]
    deck = clock_chain_deck(vdd, capacitance[corner] * 1e-15, period)
    figures = spice.run(deck, tmp_path / corner, ["clock_rise", "clock_fall"])

    # The datasheet reads the tables with a straight-ramp input edge, and the
    # chain drives its own edge. 25% still tells a factor of 2.
    for edge in ("rise", "fall"):
        assert row[edge] * row["unit"] == pytest.approx(figures[f"clock_{edge}"], rel=0.25), edge
    assert abs(row["difference"]) <= MATCH_TOLERANCE
    rise, fall = figures["clock_rise"], figures["clock_fall"]
    assert abs(rise - fall) / ((rise + fall) / 2) <= MATCH_TOLERANCE
