# ----------------------------------------------------------------------------
# test_characterise.py    Characterisation decks and measurements
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lekvane import spice
from lekvane.cells import make_cell
from lekvane.characterise import deck, floor, measure, run
from lekvane.tech import devices
from lekvane.characterise.measure import Edge, MeasureError, Waveform
from lekvane.characterise.model import Corner, LeftOut, Levels, ModelError, Table, corners

TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
HEADER = "time v(a) v(y) i(vdd) i(vin)\n"
RAILS = Levels(0.0, 1.0)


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
    assert found == pytest.approx(1.0 + 0.5 / 0.5001, rel=1e-6, abs=0)


def test_crossing_just_short_of_the_level():
    values = np.array([0.0, 0.0, 0.4999, 0.4999])
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(TIME, values, 0.5, rising=True)


def test_crossing_takes_the_asked_direction():
    values = np.array([1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(TIME, values, 0.25, rising=False) == pytest.approx(0.75, rel=1e-6, abs=0)
    assert measure.crossing(TIME, values, 0.25, rising=True) == pytest.approx(1.25, rel=1e-6, abs=0)
    assert measure.crossing(TIME, values, 0.25, rising=False, after=1.0) == pytest.approx(2.75, rel=1e-6, abs=0)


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
    # Sampled every 1 ps, each pulse integrates to one step less than its width.
    time = np.linspace(0, 6e-9, 6001)
    vdd = 1.0
    low = 0.0 if settled else 0.05
    top = vdd if start_high else 0.9
    output = ramp(time, 2e-9, 4e-9, top, low)
    supply = np.where((time > 1e-9) & (time < 3e-9), -1e-6, 0.0)
    source = np.where((time > 1e-9) & (time < 2e-9), -1e-6, 0.0)
    return Waveform(time, ramp(time, 1e-9, 2e-9, 0, vdd), output, supply, source)


def test_falling_edge_by_hand():
    result = measure.edge(falling_output(), 1.0, True, False, 0.5e-9, 6e-9, 0.0, 0.0, RAILS)
    assert result.delay == pytest.approx(3e-9 - 1.5e-9, rel=1e-6, abs=0)
    assert result.transition == pytest.approx(0.6 * 2e-9, rel=1e-6, abs=0)
    assert result.supply_energy == pytest.approx(1.999e-15, rel=1e-4, abs=0)
    assert result.input_charge == pytest.approx(0.999e-15, rel=1e-4, abs=0)
    assert not result.output_rising


def test_leakage_is_taken_out_by_input_state():
    # 0.1 uA before the input's mid point at 1.5 ns and 0.2 uA after, from 0.5
    # to 6 ns. A split at the output's mid point (3 ns) would take out 0.85 fJ.
    result = measure.edge(falling_output(), 1.0, True, False, 0.5e-9, 6e-9, 1e-7, 2e-7, RAILS)
    leakage = 1e-7 * 1e-9 + 2e-7 * 4.5e-9
    assert result.supply_energy == pytest.approx(1.999e-15 - leakage, rel=1e-4, abs=0)
    swapped = measure.edge(falling_output(), 1.0, True, False, 0.5e-9, 6e-9, 2e-7, 1e-7,
                           RAILS)
    assert swapped.supply_energy == pytest.approx(1.999e-15 - (2e-7 * 1e-9 + 1e-7 * 4.5e-9),
                                                  rel=1e-4, abs=0)


def test_unsettled_output_fails():
    with pytest.raises(MeasureError, match="not settled"):
        measure.edge(falling_output(settled=False), 1.0, True, False, 0.5e-9, 6e-9, 0, 0,
                     RAILS)


def test_output_off_its_rail_at_the_start_fails():
    with pytest.raises(MeasureError, match="starts"):
        measure.edge(falling_output(start_high=False), 1.0, True, False, 0.5e-9, 6e-9, 0, 0,
                     RAILS)


def test_wrong_output_sense_fails():
    with pytest.raises(MeasureError):
        measure.edge(falling_output(), 1.0, True, True, 0.5e-9, 6e-9, 0, 0, RAILS)


@pytest.mark.parametrize("rising", [True, False])
def test_internal_energy_takes_the_load_only_on_a_rise(rising):
    edge = Edge(rising, 1e-9, 1e-9, 10e-15, 1e-15)
    expected = 10e-15 - 2e-15 * 1.8 ** 2 if rising else 10e-15
    assert measure.internal_energy(edge, 2e-15, 1.8) == pytest.approx(expected, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Edges against output levels
# ----------------------------------------------------------------------------

PSEUDO_LEVELS = Levels(0.08, 0.95)


def between(first: float, last: float, input_rising: bool = True) -> Waveform:
    # Input edge from 1 to 2 ns, output edge from 2 to 4 ns, no currents
    time = np.linspace(0, 6e-9, 6001)
    zero = np.zeros_like(time)
    source = (0.0, 1.0) if input_rising else (1.0, 0.0)
    return Waveform(time, ramp(time, 1e-9, 2e-9, *source), ramp(time, 2e-9, 4e-9, first, last),
                    zero, zero)


def test_edge_between_its_own_levels_off_the_rails():
    wave = between(0.95, 0.08)
    result = measure.edge(wave, 1.0, True, False, 0.5e-9, 6e-9, 0, 0, PSEUDO_LEVELS)
    assert result.delay == pytest.approx(2e-9 + 0.45 / 0.87 * 2e-9 - 1.5e-9, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="starts"):
        measure.edge(wave, 1.0, True, False, 0.5e-9, 6e-9, 0, 0, RAILS)


# Window ends 19.9 or 20.1 mV from the low level of 0.08 V on either side
@pytest.mark.parametrize("offset, settled", [(0.0199, True), (0.0201, False),
                                             (-0.0199, True), (-0.0201, False)])
def test_window_end_against_the_low_level(offset, settled):
    wave = between(0.95, 0.08 + offset)
    if settled:
        measure.edge(wave, 1.0, True, False, 0.5e-9, 6e-9, 0, 0, PSEUDO_LEVELS)
    else:
        with pytest.raises(MeasureError, match="not settled.*level 0.08 V"):
            measure.edge(wave, 1.0, True, False, 0.5e-9, 6e-9, 0, 0, PSEUDO_LEVELS)


@pytest.mark.parametrize("offset, settled", [(0.0199, True), (0.0201, False),
                                             (-0.0199, True), (-0.0201, False)])
def test_window_start_against_the_high_level(offset, settled):
    wave = between(0.95 + offset, 0.08)
    if settled:
        measure.edge(wave, 1.0, True, False, 0.5e-9, 6e-9, 0, 0, PSEUDO_LEVELS)
    else:
        with pytest.raises(MeasureError, match="starts.*level 0.95 V"):
            measure.edge(wave, 1.0, True, False, 0.5e-9, 6e-9, 0, 0, PSEUDO_LEVELS)


@pytest.mark.parametrize("first, last, message", [
    (0.08 + 0.0199, 0.95 - 0.0199, None),
    (0.08 + 0.0201, 0.95, "starts.*level 0.08 V"),
    (0.08, 0.95 - 0.0201, "not settled.*level 0.95 V"),
])
def test_rising_window_against_both_levels(first, last, message):
    wave = between(first, last, input_rising=False)
    if message is None:
        measure.edge(wave, 1.0, False, True, 0.5e-9, 6e-9, 0, 0, PSEUDO_LEVELS)
    else:
        with pytest.raises(MeasureError, match=message):
            measure.edge(wave, 1.0, False, True, 0.5e-9, 6e-9, 0, 0, PSEUDO_LEVELS)


# ----------------------------------------------------------------------------
# Output levels and the swing rule
# ----------------------------------------------------------------------------

PSEUDO = make_cell("inv", 1, "pseudo")


def grid_figures(low_output: float, high_output: float, inverting: bool = True) -> dict:
    """Grid deck figures of a cell whose output sits at the given levels."""
    at_low, at_high = (high_output, low_output) if inverting else (low_output, high_output)
    return {"leakage_low": 1e-12, "leakage_high": 2.8e-5, "level_low": at_low,
            "level_high": at_high, "leakage_low_lowgmin": 1e-12,
            "leakage_high_lowgmin": 2.8e-5}


# At 1.8 V the low level may reach 0.18 V and the high level may fall to 1.62 V
@pytest.mark.parametrize("low, high, message", [
    (0.1799, 1.6201, None),
    (0.1801, 1.6201, "low level 0.1801 V at input high lies above 10%"),
    (0.1799, 1.6199, "high level 1.62 V at input low lies below 90%"),
])
def test_levels_at_the_swing_line(low, high, message):
    states = grid_figures(low, high)
    if message is None:
        found = run.input_states(PSEUDO, TT, states)
        assert found == (1e-12, 2.8e-5, Levels(low, high))
    else:
        with pytest.raises(run.CharacteriseError, match=f"lekvane__pninv_1 at tt_025C_1v80: "
                                                        f"{message}"):
            run.input_states(PSEUDO, TT, states)


def test_levels_of_a_buffer_follow_its_input():
    cell = make_cell("buf", 2)
    assert run.input_states(cell, TT, grid_figures(0.01, 1.79, inverting=False))[2] \
        == Levels(0.01, 1.79)
    with pytest.raises(run.CharacteriseError, match="low level 1.79 V at input low"):
        run.input_states(cell, TT, grid_figures(0.01, 1.79, inverting=True))


def test_swapped_levels_fail():
    with pytest.raises(run.CharacteriseError, match="low level 1.79 V at input high"):
        run.input_states(PSEUDO, TT, grid_figures(0.01, 1.79, inverting=False))


@pytest.mark.parametrize("name", deck.GRID_FIGURES)
def test_missing_grid_figure_fails(name):
    states = grid_figures(0.05, 1.79)
    del states[name]
    with pytest.raises(run.CharacteriseError, match=f"no {name}"):
        run.input_states(PSEUDO, TT, states)


@pytest.mark.parametrize("values", [(math.nan, 0.05, 1.8), (1.79, math.inf, 1.8),
                                    (1.79, "0.05", 1.8), (1.79, None, 1.8), (1.79, 0.05, 0.0)])
def test_garbled_levels_fail(values):
    with pytest.raises(MeasureError, match="not finite"):
        measure.output_levels(*values, inverting=True)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_time_scale_by_hand():
    # 1 fF over 1.8 V at 72 uA is 25 ps, from the weaker device in either order
    assert deck.time_scale(7.2e-5, 1e-3, 1.8) == pytest.approx(2.5e-11, rel=1e-6, abs=0)
    assert deck.time_scale(1e-3, 7.2e-5, 1.8) == pytest.approx(2.5e-11, rel=1e-6, abs=0)


@pytest.mark.parametrize("currents", [(0.0, 1e-6), (-1e-6, 1e-6), (math.nan, 1e-6)])
def test_time_scale_refuses_bad_currents(currents):
    with pytest.raises(ValueError):
        deck.time_scale(*currents, 1.8)


def test_points_fit_their_edges():
    cell = make_cell("buf", 4)
    grid = deck.points(cell, TT, 2.5e-11, 7e-5)
    assert len(grid) == 25 and len({name for point in grid for name in point.names}) == 50
    for point in grid:
        assert point.ramp == pytest.approx(point.slew / 0.6, rel=1e-6, abs=0)
        assert 0 < point.start < point.start + point.ramp < min(point.rise_stop, point.fall_stop)
    assert deck.loads(cell)[0] == pytest.approx(4 * 0.5e-15, rel=1e-6, abs=0)


def test_grid_deck_runs_one_transient_an_input_edge(tmp_path):
    cell = make_cell("inv", 1)
    point = deck.points(cell, TT, 2.5e-11, 7e-5)[0]
    lines = deck.grid_deck(cell, TT, tmp_path / "cell.spice", [point]).splitlines()
    edges = [line for line in lines if line.startswith("alter @vin[pwl] = [ 0 0 ")
             or line.startswith("alter @vin[pwl] = [ 0 1.8 ")]
    assert edges[4:] == [
        f"alter @vin[pwl] = [ 0 0 {point.start:.9g} 0 {point.start + point.ramp:.9g} 1.8 ]",
        f"alter @vin[pwl] = [ 0 1.8 {point.start:.9g} 1.8 {point.start + point.ramp:.9g} 0 ]"]
    assert [line for line in lines if line.startswith("wrdata")] == [
        f"wrdata {name} v(a) v(y) i(vdd) i(vin)" for name in point.names]
    assert "rin in a 1" in lines and "xdut a y vdd vss lekvane__inv_1" in lines


def test_decks_pass_the_guard(tmp_path):
    cell = make_cell("inv", 1)
    grid = deck.points(cell, TT, 2.5e-11, 7e-5)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt lekvane__inv_1 A Y VDD VSS\n.ends\n")
    spice.check_deck("deck.sp", deck.grid_deck(cell, TT, netlist, grid), tmp_path)
    spice.check_deck("deck.sp", deck.probe_deck(TT), tmp_path)


def test_probe_deck_measures_one_load_finger(kit, monkeypatch):
    monkeypatch.setitem(devices.PSEUDO, "load_series", 1)
    lines = deck.probe_deck(TT, kit).splitlines()
    stage = devices.PSEUDO
    assert (f"xl 0 0 sl vdd {devices.PFET} w={stage['load_width']:g} "
            f"l={stage['load_length']:g} m=1") in lines
    assert "vsl vdd sl 0" in lines
    assert lines.index("let load = abs(i(vsl))") < lines.index("print load")
    assert deck.PROBE_FIGURES == ("pull_down", "pull_up", "load", "pseudo_down")


def test_probe_deck_measures_the_pseudo_pull_down(kit, monkeypatch):
    monkeypatch.setitem(devices.PSEUDO, "down_model", devices.NFET)
    monkeypatch.setitem(devices.PSEUDO, "down_length", 0.35)
    monkeypatch.setitem(devices.PSEUDO, "down_fingers", 1)
    lines = deck.probe_deck(TT, kit).splitlines()
    assert f"xd vdd vdd sd 0 {devices.NFET} w=0.515 l=0.35 m=1" in lines
    assert "vsd sd 0 0" in lines
    assert lines.index("let pseudo_down = abs(i(vsd))") < lines.index("print pseudo_down")


def test_probe_deck_measures_one_load_stack(kit, monkeypatch):
    monkeypatch.setitem(devices.PSEUDO, "load_series", 3)
    monkeypatch.setitem(devices.PSEUDO, "load_length", 0.3)
    lines = deck.probe_deck(TT, kit).splitlines()
    stack = [line.split() for line in lines if line.startswith("xl")]
    assert [words[:5] for words in stack] == [["xl0", "0", "0", "sl1", "vdd"],
                                              ["xl1", "sl1", "0", "sl2", "vdd"],
                                              ["xl2", "sl2", "0", "sl", "vdd"]]
    assert all(words[5:] == [devices.PFET, "w=0.42", "l=0.3", "m=1"] for words in stack)


def test_grid_deck_prints_both_levels(kit, tmp_path):
    grid = deck.points(PSEUDO, TT, 2.5e-11, 7e-5, 2.8e-5, 7e-5)
    lines = deck.grid_deck(PSEUDO, TT, tmp_path / "cell.spice", grid, kit).splitlines()
    assert lines.index("option abstol=1e-20") < lines.index("alter @vin[pwl] = [ 0 0 1 0 ]")
    for state, level, share in (("low", "0", "0"), ("high", "1.8", "1")):
        start = lines.index(f"alter @vin[pwl] = [ 0 {level} 1 {level} ]")
        assert lines[start + 1:start + 6] == [
            "op", f"let leakage_{state} = -i(vdd) - i(vin) * {share}",
            f"let level_{state} = v(y)", f"print leakage_{state}", f"print level_{state}"]


# Unit current 70 uA against a load of 28 uA or of 100 uA. The load alone
# pulls the output up, after the input falls.
@pytest.mark.parametrize("load_current, weaker", [(2.8e-5, 2.8e-5), (1e-4, 7e-5)])
def test_pseudo_stage_settles_on_the_weaker_current(load_current, weaker):
    cmos = make_cell("inv", 1)
    rise = deck.settle_time(PSEUDO, 8e-15, 1.8, False, 7e-5, load_current, 1e-4)
    fall = deck.settle_time(PSEUDO, 8e-15, 1.8, True, 7e-5, load_current, 1e-4)
    assert rise == pytest.approx(deck.settle_time(cmos, 8e-15, 1.8, False, weaker), rel=1e-6,
                                 abs=0)
    assert fall == deck.settle_time(cmos, 8e-15, 1.8, True, 7e-5)
    for input_rising in (True, False):
        assert deck.settle_time(cmos, 8e-15, 1.8, input_rising, 7e-5, load_current) \
            == deck.settle_time(cmos, 8e-15, 1.8, input_rising, 7e-5)

    # 12 x (8 fF + 4 fF) x 1.8 V over the current
    assert rise == pytest.approx(12 * 12e-15 * 1.8 / weaker, rel=1e-6, abs=0)
    assert fall == pytest.approx(12 * 12e-15 * 1.8 / 7e-5, rel=1e-6, abs=0)


@pytest.mark.parametrize("load_current", [None, 0.0, -2.8e-5, math.nan, math.inf])
def test_pseudo_stage_needs_a_load_current(load_current):
    with pytest.raises(ValueError, match="load current"):
        deck.settle_time(PSEUDO, 8e-15, 1.8, False, 7e-5, load_current, 7e-5)


# A pull-down of 5 uA, weaker than the unit, sets the fall, and one of 1 mA
# leaves it to the unit current
@pytest.mark.parametrize("down_current, weaker", [(5e-6, 5e-6), (1e-3, 7e-5)])
def test_pseudo_fall_settles_on_the_weaker_pull_down(down_current, weaker):
    fall = deck.settle_time(PSEUDO, 8e-15, 1.8, True, 7e-5, 2.8e-5, down_current)
    assert fall == pytest.approx(12 * 12e-15 * 1.8 / weaker, rel=1e-6, abs=0)


@pytest.mark.parametrize("down_current", [None, 0.0, -5e-6, math.nan, math.inf])
def test_pseudo_fall_needs_a_pull_down_current(down_current):
    with pytest.raises(ValueError, match="pull-down current"):
        deck.settle_time(PSEUDO, 8e-15, 1.8, True, 7e-5, 2.8e-5, down_current)


# The slew axis stretches to the weaker of the load and the pull-down
@pytest.mark.parametrize("load_current, down_current", [(7e-7, 7e-6), (7e-6, 7e-7)])
def test_pseudo_slews_stretch_to_the_weaker_edge(load_current, down_current):
    assert deck.stretch(PSEUDO, 7e-5, load_current, down_current) == 100.0


def test_pseudo_points_fit_their_edges():
    grid = deck.points(PSEUDO, TT, 2.5e-11, 7e-5, 2.8e-5, 7e-5)
    slower = deck.points(PSEUDO, TT, 2.5e-11, 7e-5, 1.4e-5, 7e-5)
    for point, late in zip(grid, slower):
        assert 0 < point.start < point.start + point.ramp < point.rise_stop < point.fall_stop
        edge, late_edge = point.start + point.ramp, late.start + late.ramp
        assert point.rise_stop - edge == pytest.approx(late.rise_stop - late_edge, rel=1e-9,
                                                       abs=0)
        assert point.fall_stop - edge < late.fall_stop - late_edge


# ----------------------------------------------------------------------------
# Slew axis of a pseudo-NMOS cell
# ----------------------------------------------------------------------------

def test_cmos_slews_are_the_steps_of_the_time_scale():
    cmos = make_cell("buf", 4)
    assert deck.stretch(cmos, 7e-5, 1e-9) == 1.0
    assert deck.slews(2.5e-11, deck.stretch(cmos, 7e-5, 1e-9)) \
        == tuple(2.5e-11 * step for step in deck.SLEW_STEPS)


# The load at tt_025C_0v425: 71.39 pA against 5.425 nA of the unit pfet.
# One slew more for each factor of 4, so 4.0 takes one and 4.1 two.
@pytest.mark.parametrize("unit, load, expected, count", [
    (5.425e-9, 7.139e-11, 76.0, 9),
    (7e-5, 2.8e-5, 2.5, 6),
    (4e-5, 1e-5, 4.0, 6),
    (4.1e-5, 1e-5, 4.1, 7),
    (2.8e-5, 7e-5, 1.0, 5),
    (7e-5, 7e-5, 1.0, 5),
])
def test_pseudo_slews_grow_with_the_weaker_load(unit, load, expected, count):
    assert deck.stretch(PSEUDO, unit, load, unit) == expected
    axis = deck.slews(1e-9, deck.stretch(PSEUDO, unit, load, unit))
    assert len(axis) == count and axis[0] == pytest.approx(0.5e-9, rel=1e-12, abs=0)
    assert axis[-1] >= 128e-9 * expected
    ratios = [later / earlier for earlier, later in zip(axis, axis[1:])]
    assert ratios == pytest.approx([4.0] * (count - 1), rel=1e-9, abs=0)


def test_pseudo_points_take_the_longer_axis():
    grid = deck.points(PSEUDO, TT, 7.8e-8, 5.425e-9, 7.139e-11, 5.425e-9)
    assert len(grid) == 9 * 5
    assert max(point.slew for point in grid) == pytest.approx(128 * 4 ** 4 * 7.8e-8,
                                                              rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [0.99, 0.0, math.nan, math.inf])
def test_slews_refuse_a_stretch_under_1(value):
    with pytest.raises(ValueError, match="stretch"):
        deck.slews(1e-9, value)


@pytest.mark.parametrize("unit, load", [(0.0, 1e-9), (math.nan, 1e-9), (1e-9, None),
                                        (1e-9, 0.0), (1e-9, -1e-9), (1e-9, math.inf)])
def test_stretch_refuses_garbled_currents(unit, load):
    with pytest.raises(ValueError, match="current"):
        deck.stretch(PSEUDO, unit, load)


# ----------------------------------------------------------------------------
# Probe and grid jobs against a stand-in ngspice
# ----------------------------------------------------------------------------

FAKE_NGSPICE = f"""#!{sys.executable}
import os
print(os.environ["FAKE_FIGURES"].replace(";", "\\n"))
"""


@pytest.fixture
def fake(tool, monkeypatch):
    tool("ngspice", FAKE_NGSPICE)
    return lambda text: monkeypatch.setenv("FAKE_FIGURES", text)


# The weaker of the two unit currents sets the scale, whichever it is
@pytest.mark.parametrize("pull_down, pull_up", [(7.2e-4, 7.2e-5), (7.2e-5, 7.2e-4)],
                         ids=["pull_up_weaker", "pull_down_weaker"])
def test_probe_job_reads_the_load(kit, tmp_path, fake, pull_down, pull_up):
    fake(f"pull_down = {pull_down:.1e};pull_up = {pull_up:.1e};load = 2.8e-05;"
         "pseudo_down = 3.0e-05")
    assert run.probe_job(TT, tmp_path, kit) == (pytest.approx(2.5e-11, rel=1e-6, abs=0), 7.2e-5,
                                                2.8e-5, 3e-5)


@pytest.mark.parametrize("text, error, message", [
    ("pull_down = 7.2e-04;pull_up = 7.2e-05;pseudo_down = 1e-5", spice.SpiceError,
     "load is missing"),
    ("pull_down = 7.2e-04;pull_up = 7.2e-05;pseudo_down = 1e-5;load = x", spice.SpiceError,
     "no number"),
    ("pull_down = 7.2e-04;pull_up = 7.2e-05;pseudo_down = 1e-5;load = nan", spice.SpiceError,
     "no number"),
    ("pull_down = 7.2e-04;pull_up = 7.2e-05;pseudo_down = 1e-5;load = 0", run.CharacteriseError,
     "load current"),
    ("pull_down = 7.2e-04;pull_up = 7.2e-05;load = 1e-5", spice.SpiceError,
     "pseudo_down is missing"),
    ("pull_down = 7.2e-04;pull_up = 7.2e-05;load = 1e-5;pseudo_down = 0", run.CharacteriseError,
     "pull-down current"),
])
def test_probe_job_refuses_a_garbled_load(kit, tmp_path, fake, text, error, message):
    fake(text)
    with pytest.raises(error, match=message):
        run.probe_job(TT, tmp_path, kit)


def test_grid_job_refuses_a_missing_level(kit, tmp_path, fake):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt lekvane__pninv_1 A Y VDD VSS\n.ends\n")
    fake("leakage_low = 1e-12;leakage_high = 2.8e-05;level_low = 1.8")
    with pytest.raises(spice.SpiceError, match="level_high is missing"):
        run.grid_job(PSEUDO, TT, netlist, 2.5e-11, 7e-5, 2.8e-5, {}, tmp_path / "run", kit,
                     down_current=7e-5)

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
    floors = {("tt", 25.0): 0.2, ("ss", 25.0): 0.19, ("ff", 25.0): 0.21, ("sf", 25.0): 0.25,
              ("fs", 25.0): 0.3}
    floors.update({(section, temp): 0.4 + temp / 1000 for section in floor.SECTIONS
                   for temp in (-40.0, 27.0, 125.0)})
    levels = Levels(0.01, 1.79)
    result = run.assemble(cell, TT, Path("x.spice"), grid, edges, 1e-12, 2e-12, levels, floors)

    arc = result.arcs[0]
    rise_base, fall_base = (100, 1) if inverting else (1, 100)
    loads = deck.loads(cell)
    assert arc.cell_rise.slews == deck.slews(2.5e-11) and arc.cell_rise.loads == loads
    for i in range(5):
        for j in range(5):
            mark = i + 10 * j
            assert arc.cell_rise.at(i, j) == pytest.approx((rise_base + mark) * 1e-9, rel=1e-6, abs=0)
            assert arc.cell_fall.at(i, j) == pytest.approx((fall_base + mark) * 1e-9, rel=1e-6, abs=0)
            assert arc.rise_transition.at(i, j) == pytest.approx((rise_base + mark) * 1e-10, rel=1e-6, abs=0)
            assert arc.fall_transition.at(i, j) == pytest.approx((fall_base + mark) * 1e-10, rel=1e-6, abs=0)

            # The supply charges the load on a rise only
            assert arc.rise_energy.at(i, j) == pytest.approx(
                (rise_base + mark) * 1e-15 - loads[j] * 1.8 ** 2, rel=1e-6, abs=0)
            assert arc.fall_energy.at(i, j) == pytest.approx((fall_base + mark) * 1e-15, rel=1e-6, abs=0)

    assert arc.sense == ("negative_unate" if inverting else "positive_unate")
    assert result.inputs[0].rise_capacitance == pytest.approx(2e-15 / 1.8, rel=1e-6, abs=0)
    assert result.inputs[0].fall_capacitance == pytest.approx(2.2e-15 / 1.8, rel=1e-6, abs=0)
    assert result.leakage == {"!A": pytest.approx(1.8e-12, rel=1e-6, abs=0), "A": pytest.approx(3.6e-12, rel=1e-6, abs=0)}
    assert result.floor == {"tt": 0.2, "ss": 0.19, "ff": 0.21, "sf": 0.25, "fs": 0.3}
    assert result.study_floor == {key: value for key, value in floors.items() if key[1] != 25.0}
    assert result.levels == levels and result.style == "cmos"


def test_assemble_refuses_a_missing_study_floor():
    cell = make_cell("inv", 1)
    grid = deck.points(cell, TT, 2.5e-11, 7e-5)
    edge = Edge(True, 1e-9, 1e-10, 1e-15, 2e-15)
    edges = {(point.slew_index, point.load_index): (edge, edge) for point in grid}
    floors = {(section, temp): 0.3 for section in floor.SECTIONS
              for temp in (25.0, -40.0, 27.0, 125.0)}
    del floors["sf", 125.0]
    with pytest.raises(run.CharacteriseError, match="no floor at sf 125 C"):
        run.assemble(cell, TT, Path("x.spice"), grid, edges, 1e-12, 1e-12, RAILS, floors)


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
        assert sheet[edge] == pytest.approx(figures[f"fo4_{edge}"], rel=0.25, abs=0), edge


# ----------------------------------------------------------------------------
# Refusal below the floor
# ----------------------------------------------------------------------------

LOW = Corner("tt_025C_0v40", "tt", 0.40, 25.0)


def floors_at(sf: float) -> dict:
    return {"lekvane__inv_1": {("tt", 25.0): 0.11, ("ss", 25.0): 0.105, ("ff", 25.0): 0.115,
                               ("sf", 25.0): sf, ("fs", 25.0): 0.33}}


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
    return 1e-9, 1e-6, 1e-7, 1e-6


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
# Pseudo-NMOS cells left out below a floor
# ----------------------------------------------------------------------------

def pseudo_floors(tt: float = 0.25, sf: float = 0.425, fs: float = 0.30, ss: float = 0.13,
                  ff: float = 0.13) -> dict:
    return {"lekvane__pninv_1": {("tt", 25.0): tt, ("ss", 25.0): ss, ("ff", 25.0): ff,
                                 ("sf", 25.0): sf, ("fs", 25.0): fs}}


def test_pseudo_cell_at_its_floor_is_kept():
    assert run.leave_out([PSEUDO], (LOW,), pseudo_floors(sf=0.40)) == []


def test_pseudo_cell_just_below_its_floor_is_left_out():
    assert run.leave_out([PSEUDO], (LOW,), pseudo_floors(sf=0.401)) \
        == [LeftOut("lekvane__pninv_1", LOW, "sf", 0.401)]


@pytest.mark.parametrize("floors, section, value", [
    (dict(sf=0.43, fs=0.45), "fs", 0.45),
    (dict(sf=0.45, fs=0.43), "sf", 0.45),
    (dict(tt=0.47, sf=0.43), "tt", 0.47),
    (dict(tt=0.43, sf=0.47), "sf", 0.47),
    (dict(ss=0.47, sf=0.43), "ss", 0.47),
    (dict(ff=0.47, fs=0.43), "ff", 0.47),
])
def test_highest_floor_refuses_the_corner(floors, section, value):
    assert run.leave_out([PSEUDO], (LOW,), pseudo_floors(**floors)) \
        == [LeftOut("lekvane__pninv_1", LOW, section, value)]


def test_left_out_line_names_cell_corner_supply_and_floor():
    assert run.left_out_line(LeftOut("lekvane__pninv_1", LOW, "sf", 0.425)) == (
        "lekvane__pninv_1 left out of tt_025C_0v40: supply 0.40 V lies below its sf floor "
        "of 0.425 V at 25 C")


def test_cmos_cell_below_a_floor_still_refuses_beside_a_pseudo_cell():
    floors = {**floors_at(0.401), **pseudo_floors()}
    with pytest.raises(run.CharacteriseError, match="lekvane__inv_1 refused at tt_025C_0v40"):
        run.leave_out([make_cell("inv", 1), PSEUDO], (LOW,), floors)


@pytest.mark.parametrize("value", [None, math.nan, 0.0])
def test_pseudo_cell_with_a_missing_or_garbled_floor_fails(value):
    floors = pseudo_floors()
    if value is None:
        del floors["lekvane__pninv_1"][("fs", 25.0)]
    else:
        floors["lekvane__pninv_1"][("fs", 25.0)] = value
    with pytest.raises(run.CharacteriseError, match="lekvane__pninv_1 at tt_025C_0v40: .*fs"):
        run.leave_out([PSEUDO], (LOW,), floors)


def pseudo_chain(cell, schematic, section, temps, folder, pdk_root=None):
    # The pseudo-NMOS sf floor lies above 0.40 V, every other floor below
    above = cell.style == "pseudo" and section == "sf"
    return {temp: 0.425 if above else 0.3 for temp in temps}


def stand_in_grid(cell, corner, netlist, scale, unit_current, load_current, floors, folder,
                  pdk_root=None, down_current=None):
    return SimpleNamespace(cell=cell.name, corner=corner.name, load_current=load_current,
                           temps=sorted({temp for _, temp in floors}))


def test_pool_leaves_a_pseudo_cell_out_of_a_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "floor_job", pseudo_chain)
    monkeypatch.setattr(run, "probe_job", fake_probe)
    monkeypatch.setattr(run, "grid_job", stand_in_grid)
    cells = [make_cell("inv", 1), PSEUDO]
    paths = {cell.name: tmp_path for cell in cells}

    results, left, progress = run.characterise(cells, paths, paths, (TT, LOW), tmp_path, jobs=2)
    assert [result.cell for result in results["tt_025C_1v80"]] == ["lekvane__inv_1",
                                                                   "lekvane__pninv_1"]
    assert [result.cell for result in results["tt_025C_0v40"]] == ["lekvane__inv_1"]
    assert left == [LeftOut("lekvane__pninv_1", LOW, "sf", 0.425)]
    assert progress.done == progress.total == 2 * 5 + 2 + 3

    # Grid jobs take the probe's load current and floors at every temperature
    for result in results["tt_025C_1v80"]:
        assert result.load_current == 1e-7
        assert result.temps == [-40.0, 25.0, 27.0, 125.0]
    printed = capsys.readouterr().out.splitlines()
    assert printed.count("lekvane__pninv_1 left out of tt_025C_0v40: supply 0.40 V lies below "
                         "its sf floor of 0.425 V at 25 C") == 1


def test_pool_takes_floors_found_before(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "probe_job", fake_probe)
    monkeypatch.setattr(run, "grid_job", stand_in_grid)

    def no_chain(*args):
        raise AssertionError("a floor given was swept again")

    monkeypatch.setattr(run, "floor_job", no_chain)
    cell = make_cell("inv", 1)
    given = {(section, temp): 0.3 for section in floor.SECTIONS
             for temp in (-40.0, 25.0, 27.0, 125.0)}
    paths = {cell.name: tmp_path}
    results, left, progress = run.characterise([cell], paths, paths, (TT,), tmp_path, jobs=2,
                                               floors={cell.name: given})
    assert [result.cell for result in results["tt_025C_1v80"]] == ["lekvane__inv_1"]
    assert left == [] and progress.done == progress.total == 2

    del given["fs", 125.0]
    with pytest.raises(run.CharacteriseError, match="lack fs 125 C"):
        run.characterise([cell], paths, paths, (TT,), tmp_path, jobs=2,
                         floors={cell.name: given})


def test_chain_floors_of_one_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "floor_job", pseudo_chain)
    floors = run.chain_floors(PSEUDO, tmp_path, [25.0, 27.0], tmp_path, jobs=2)
    assert floors == {(section, temp): 0.425 if section == "sf" else 0.3
                      for section in ("tt", "ss", "ff", "sf", "fs") for temp in (25.0, 27.0)}
    assert len([line for line in capsys.readouterr().out.splitlines()
                if "floor lekvane__pninv_1" in line]) == 5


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
    for line in lines[start + 1:]:
        if re.match(r"\d+\. ", line):
            break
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
    # At a step of a 2000th of the period both edges came out within 0.01% of
    # those at a 20000th, and their difference within 0.01 of a percentage
    # point, at both supplies, in a quarter of the time
    lines += [".control", "set num_threads=1", f"tran {period / 2000:.6g} {period:.6g}",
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
        assert row[edge] * row["unit"] == pytest.approx(figures[f"clock_{edge}"], rel=0.25, abs=0), edge
    assert abs(row["difference"]) <= MATCH_TOLERANCE
    rise, fall = figures["clock_rise"], figures["clock_fall"]
    assert abs(rise - fall) / ((rise + fall) / 2) <= MATCH_TOLERANCE


# ----------------------------------------------------------------------------
# Pseudo-NMOS operating points against a hand deck of its devices
# ----------------------------------------------------------------------------

def pseudo_op_deck() -> str:
    stage = devices.PSEUDO
    series = stage["load_series"]
    nodes = ["y", *(f"l{k}" for k in range(1, series)), "vdd"]
    lines = ["* pseudo-NMOS stage of drive 1 from its description",
             spice.header("tt", 25).rstrip(), "vdd vdd 0 1.8", "vin a 0 0"]
    lines += [f"xn{finger} y a 0 0 {stage['down_model']} w={stage['down_width']:g} "
              f"l={stage['down_length']:g}" for finger in range(stage["down_fingers"])]
    lines += [f"xl{k} {nodes[k]} 0 {nodes[k + 1]} vdd {devices.PFET} w={stage['load_width']:g} "
              f"l={stage['load_length']:g}" for k in range(series)]
    lines += [".control", "set num_threads=1",
              "op", "let hand_high = v(y)", "print hand_high",
              "alter vin dc=1.8",
              "op", "let hand_low = v(y)", "let hand_static = -i(vdd)",
              "print hand_low", "print hand_static",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
def test_pseudo_levels_and_static_current_against_a_hand_deck(tmp_path):
    from lekvane.views import cdl

    # The grid deck of the schematic at one point, read as the grid job reads it
    netlist = cdl.write(PSEUDO, tmp_path / "cells")
    grid = deck.points(PSEUDO, TT, 2.5e-11, 7e-5, 2.8e-5, 7e-5)[:1]
    figures = spice.run(deck.grid_deck(PSEUDO, TT, netlist, grid), tmp_path / "grid",
                        deck.GRID_FIGURES)
    _, static, levels = run.input_states(PSEUDO, TT, figures)

    hand = spice.run(pseudo_op_deck(), tmp_path / "hand", ["hand_low", "hand_high",
                                                            "hand_static"])

    # The low level is some tens of mV and the static current some tens of uA,
    # so 5% tells a factor of 2 and a swap of the levels
    assert levels.low == pytest.approx(hand["hand_low"], rel=0.05, abs=0)
    assert levels.high == pytest.approx(hand["hand_high"], abs=0.01)
    assert static == pytest.approx(hand["hand_static"], rel=0.05, abs=0)
    assert 1e-3 < hand["hand_low"] < 0.18 and hand["hand_high"] > 1.62
    assert 1e-5 < hand["hand_static"] < 1e-4


# ----------------------------------------------------------------------------
# Leakage against a lower gmin
# ----------------------------------------------------------------------------

def lowgmin_figures(low: float, high: float, low_rerun: float, high_rerun: float) -> dict:
    figures = grid_figures(0.05, 1.79)
    figures.update(leakage_low=low, leakage_high=high, leakage_low_lowgmin=low_rerun,
                   leakage_high_lowgmin=high_rerun)
    return figures


@pytest.mark.parametrize("state", ["low", "high"])
@pytest.mark.parametrize("share", [0.0101, -0.0101])
def test_leakage_just_past_the_gmin_limit_fails(state, share):
    low, high = 1e-15, 2e-12
    reruns = {"low": low, "high": high}
    reruns[state] *= 1 + share
    with pytest.raises(run.CharacteriseError, match=f"input {state} moves by 1.01%"):
        run.input_states(PSEUDO, TT, lowgmin_figures(low, high, reruns["low"],
                                                    reruns["high"]))


@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_leakage_just_inside_the_gmin_limit_passes(share):
    figures = lowgmin_figures(1e-15, 2e-12, 1e-15 * (1 + share), 2e-12 * (1 - share))
    assert run.input_states(PSEUDO, TT, figures)[:2] == (1e-15, 2e-12)


@pytest.mark.parametrize("reference, rerun", [(math.nan, 1e-15), (1e-15, math.inf),
                                              (0.0, 1e-15), (1e-15, None)])
def test_garbled_leakage_rerun_fails(reference, rerun):
    with pytest.raises(run.CharacteriseError, match="gives no change"):
        run.leakage_change(reference, rerun)


def test_grid_deck_reruns_leakage_at_a_lower_gmin(kit, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt lekvane__inv_1 A Y VDD VSS\n.ends\n")
    cell = make_cell("inv", 1)
    text = deck.grid_deck(cell, TT, netlist, deck.points(cell, TT, 2.5e-11, 7e-5)[:1], kit)
    lines = text.splitlines()
    low = lines.index(f"option gmin={deck.GMIN * deck.LEAKAGE_CHECK:g}")
    back = lines.index(f"option gmin={deck.GMIN:g} abstol=1e-16")
    assert f".option gmin={deck.GMIN:g} abstol=1e-16" in lines
    assert deck.GMIN * deck.LEAKAGE_CHECK == pytest.approx(1e-21, rel=1e-9, abs=0)
    assert [line for line in lines[low:back] if line.startswith("let leakage")] == [
        "let leakage_low_lowgmin = -i(vdd) - i(vin) * 0",
        "let leakage_high_lowgmin = -i(vdd) - i(vin) * 1"]
    assert back < lines.index(next(line for line in lines if line.startswith("tran ")))
    spice.check_deck("deck.sp", text, tmp_path)


def inv_1_leakage_deck(netlist: Path) -> str:
    """lekvane__inv_1 at ss, -40 C and 1.6 V with its input low, at gmin 1e-21 S."""
    return "\n".join([
        "* lekvane__inv_1 leakage with the input low",
        spice.header("ss", -40, gmin=1e-21).rstrip(),
        f".include {netlist}",
        "vdd vdd 0 1.6",
        "vss vss 0 0",
        "vin a 0 0",
        "xcell a y vdd vss lekvane__inv_1",
        ".control", "set num_threads=1", "option numdgt=9 abstol=1e-20",
        "op", "let hand_drawn = -i(vdd)", "print hand_drawn",
        ".endc", ".end"]) + "\n"


@pytest.mark.ngspice
def test_inv_1_leakage_at_ss_n40C_1v60_is_the_devices(tmp_path):
    from lekvane.characterise.model import ROOT

    netlist = ROOT / "build" / "extracted" / "lekvane__inv_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make library first"
    hand = spice.run(inv_1_leakage_deck(netlist), tmp_path, ["hand_drawn"])["hand_drawn"]

    # Committed Liberty, leakage with the input low in pW
    text = (ROOT / "lib" / "lekvane__ss_n40C_1v60.lib").read_text()
    cell = text[text.index('cell ("lekvane__inv_1")'):]
    found = re.search(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "!A";', cell)
    assert found, "no leakage of lekvane__inv_1 with the input low"
    liberty = float(found.group(1)) * 1e-12

    # At gmin 1e-15 S the figure was six times this
    assert liberty == pytest.approx(1.6 * hand, rel=0.01, abs=0)
    assert 1e-16 < hand < 1e-14


# ----------------------------------------------------------------------------
# Fast end of a pseudo-NMOS slew axis
# ----------------------------------------------------------------------------

# The pull-down at 1.55e-4 A against a weaker unit device of 7.3e-5 A
# (tt_025C_1v80) takes one quicker slew, and 1.8e-8 A against 3.7e-9 A
# (tt_025C_0v40) two.
@pytest.mark.parametrize("unit, down, expected, count", [
    (7.3e-5, 1.55e-4, 2.1, 6),
    (3.7e-9, 1.8e-8, 4.9, 7),
    (4e-5, 1.6e-4, 4.0, 6),
    (7e-5, 7e-5, 1.0, 5),
    (7e-5, 1e-5, 1.0, 5),
])
def test_pseudo_slews_reach_the_quicker_pull_down(unit, down, expected, count):
    assert deck.quickening(PSEUDO, unit, down) == expected
    axis = deck.slews(1e-9, 1.0, expected)
    assert len(axis) == count and axis[-1] == pytest.approx(128e-9, rel=1e-12, abs=0)
    assert axis[0] <= 0.5e-9 / expected
    ratios = [later / earlier for earlier, later in zip(axis, axis[1:])]
    assert ratios == pytest.approx([4.0] * (count - 1), rel=1e-9, abs=0)


def test_cmos_slews_take_no_quickening():
    assert deck.quickening(make_cell("inv", 1), 7e-5, 1e-3) == 1.0


def test_stretch_and_quickening_extend_both_ends():
    axis = deck.slews(1e-9, 5.0, 5.0)
    assert axis[0] == pytest.approx(0.5e-9 / 16, rel=1e-12, abs=0)
    assert axis[-1] == pytest.approx(128e-9 * 16, rel=1e-12, abs=0)
    assert len(axis) == 9


@pytest.mark.parametrize("down", [None, 0.0, -1e-5, math.nan, math.inf])
def test_quickening_needs_a_pull_down_current(down):
    with pytest.raises(ValueError, match="pull-down current"):
        deck.quickening(PSEUDO, 7e-5, down)


@pytest.mark.parametrize("value", [0.5, math.nan, math.inf])
def test_slews_refuse_a_bad_quickening(value):
    with pytest.raises(ValueError, match="quickening"):
        deck.slews(1e-9, 1.0, value)
