# ----------------------------------------------------------------------------
# test_study_pseudo.py    Pseudo-NMOS stage search, pick rule and report
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from lekvane import spice
from lekvane.characterise import floor as chain
from lekvane.study import pseudo
from lekvane.study.pseudo import BUILT, Delay, Stage
from lekvane.tech.devices import NFET, NFET_LVT, PFET
from report_tables import section, sections, tables

REPORT = Path(__file__).resolve().parents[1] / "doc" / "reports" / "pseudo_load.rst"

STACKED = Stage(NFET, 0.35, 1, 3, 0.35)
WIDE    = Stage(NFET, 0.50, 4, 3, 0.25)
LEAKY   = Stage(NFET_LVT, 0.15, 2, 1, 0.15)
WEAK    = Stage(NFET_LVT, 0.15, 2, 1, 0.50)


# ----------------------------------------------------------------------------
# Stages and search space
# ----------------------------------------------------------------------------

def test_space_holds_every_combination_once():
    stages = pseudo.space()
    assert len(stages) == 2 * 4 * 3 * 3 * 4 == len(set(stages))
    assert {stage.device for stage in stages} == {NFET, NFET_LVT}
    assert {stage.fingers for stage in stages} == {1, 2, 4}
    assert {stage.series for stage in stages} == {1, 2, 3}
    for stage in stages:
        assert 0.15 <= stage.down_length <= 0.50 and 0.15 <= stage.load_length <= 0.50
    assert pseudo.DOWN_WIDTH == 0.515 and pseudo.LOAD_WIDTH == 0.42


def test_built_stage_stays_as_built():
    assert BUILT == Stage(NFET_LVT, 0.15, 2, 1, 0.40)


def test_stage_names_are_plain_and_distinct():
    names = [stage.name for stage in pseudo.space() + [BUILT]]
    assert len(set(names)) == len(names)
    assert all(chain.PLAIN_NAME.fullmatch(name) for name in names)
    assert STACKED.name == "pn_nom_350_f1_s3_350" and BUILT.name == "pn_lvt_150_f2_s1_400"


def test_subcircuit_of_a_stacked_load():
    assert pseudo.subcircuit(STACKED).splitlines() == [
        ".subckt pn_nom_350_f1_s3_350 a y vdd vss",
        f"xdown1 y a vss vss {NFET} w=0.515 l=0.35",
        f"xload1 stack1 vss vdd vdd {PFET} w=0.42 l=0.35",
        f"xload2 stack2 vss stack1 vdd {PFET} w=0.42 l=0.35",
        f"xload3 y vss stack2 vdd {PFET} w=0.42 l=0.35",
        ".ends",
    ]


def test_subcircuit_of_one_load_over_four_fingers():
    lines = pseudo.subcircuit(Stage(NFET_LVT, 0.5, 4, 1, 0.15)).splitlines()
    assert lines[1:5] == [f"xdown{finger} y a vss vss {NFET_LVT} w=0.515 l=0.5"
                          for finger in range(1, 5)]
    assert lines[5:] == [f"xload1 y vss vdd vdd {PFET} w=0.42 l=0.15", ".ends"]


def test_subcircuit_goes_into_the_chain_deck(kit, tmp_path):
    netlist = tmp_path / "stage.sp"
    netlist.write_text(pseudo.subcircuit(STACKED))
    deck, names = chain.chain_deck(STACKED.name, netlist, "inv", "sf", [25.0], kit)
    assert names == ["floor_sf_25C.txt"]
    assert f"xlo1 0 lo1 vdd 0 {STACKED.name}" in deck.splitlines()


# ----------------------------------------------------------------------------
# Pick rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("floors, expected", [
    ({"sf": 0.30, "fs": 0.35}, 0.35),
    ({"fs": 0.35, "sf": 0.30}, 0.35),
    ({"sf": 0.35, "fs": 0.30}, 0.35),
    ({"fs": 0.30, "sf": 0.35}, 0.35),
    ({"sf": None, "fs": 0.30}, math.inf),
    ({"sf": 0.30, "fs": None}, math.inf),
])
def test_worst_floor_in_both_orders(floors, expected):
    assert pseudo.worst(floors) == expected


# The limit is 0.375 V, 25 mV under the 0.40 V supply
@pytest.mark.parametrize("sf, fs, expected", [
    (0.375, 0.300, True),
    (0.300, 0.375, True),
    (0.3749, 0.3749, True),
    (0.3751, 0.300, False),
    (0.300, 0.3751, False),
    (0.380, 0.300, False),
    (0.300, 0.380, False),
    (0.300, None, False),
])
def test_limit_on_either_side_of_the_margin(sf, fs, expected):
    assert pseudo.LIMIT == 0.375
    assert pseudo.meets({"sf": sf, "fs": fs}) is expected


def test_a_missed_sf_floor_needs_no_fs_floor():
    assert pseudo.meets({"sf": 0.3751}) is False
    assert pseudo.meets({"sf": None}) is False
    with pytest.raises(ValueError, match="no fs floor"):
        pseudo.meets({"sf": 0.300})


@pytest.mark.parametrize("floors", [
    {}, {"fs": 0.3}, {"sf": float("nan"), "fs": 0.3}, {"sf": "0.3", "fs": 0.3},
    {"sf": True, "fs": 0.3}, {"sf": 0.3, "fs": -0.1}, {"sf": 0.3, "fs": 0.0},
    {"sf": 0.3, "fs": math.inf},
])
def test_missing_or_garbled_floors_fail(floors):
    with pytest.raises(ValueError):
        pseudo.meets(floors)
    with pytest.raises(ValueError):
        pseudo.worst(floors)


@pytest.mark.parametrize("delay, expected", [
    (Delay(2e-6, 1e-6), 2e-6),
    (Delay(1e-6, 2e-6), 2e-6),
    (Delay(3e-6, -1e-7), 3e-6),
])
def test_slower_edge_in_both_orders(delay, expected):
    assert pseudo.slower(delay) == expected


@pytest.mark.parametrize("delay", [Delay(float("nan"), 1e-6), Delay(1e-6, None),
                                   Delay("1e-6", 1e-6), Delay(1e-6, math.inf), None])
def test_garbled_delay_fails(delay):
    with pytest.raises(ValueError):
        pseudo.slower(delay)


MEETS = {"sf": 0.34, "fs": 0.31}
HOLDS = {("tt", 25.0, 1.8): (0.03, 1.8)}
LOSES = {("tt", 25.0, 1.8): (0.19, 1.8)}


def levels_of(keys, lost=()):
    return {key: LOSES if key in lost else HOLDS for key in keys}


# One stage from each rail at 1.80 V, low and high output just either side of 10%
@pytest.mark.parametrize("low, high, expected", [
    (0.1799, 1.62, True),
    (0.1801, 1.62, False),
    (0.0, 1.6201, True),
    (0.0, 1.6199, False),
])
def test_levels_on_either_side_of_the_line(low, high, expected):
    assert pseudo.holds({("fs", 25.0, 1.8): (low, high), ("ss", -40.0, 1.6): (0.01, 1.6)}) \
        is expected


def test_any_lost_level_loses_in_either_order():
    good, bad = (("fs", -40.0, 1.6), (0.02, 1.6)), (("fs", 25.0, 1.8), (0.19, 1.8))
    assert pseudo.holds(dict([good, bad])) is False
    assert pseudo.holds(dict([bad, good])) is False
    assert pseudo.lost_levels(dict([good, bad])) == ["low 0.190 V at fs, 25 C, 1.80 V"]


@pytest.mark.parametrize("levels", [
    {}, {("tt", 25.0, 1.8): (0.02,)}, {("tt", 25.0, 1.8): (float("nan"), 1.8)},
    {("tt", 25.0, 1.8): ("0.02", 1.8)}, {("tt", 25.0, 1.8): None},
])
def test_missing_or_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        pseudo.holds(levels)


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_pick_of_the_lower_delay_in_both_orders(order):
    floors = {"a": MEETS, "b": MEETS}
    delays = {"a": Delay(9e-6, 4e-6), "b": Delay(3e-6, 10e-6)}
    assert pseudo.choose({key: floors[key] for key in order}, levels_of(order), delays) == "a"


@pytest.mark.parametrize("order", [["fast", "slow"], ["slow", "fast"]])
def test_pick_passes_over_a_faster_stage_that_misses(order):
    floors = {"fast": {"sf": 0.380, "fs": 0.20}, "slow": {"sf": 0.375, "fs": 0.20}}
    delays = {"fast": Delay(1e-6, 1e-6), "slow": Delay(9e-6, 1e-6)}
    assert pseudo.choose({key: floors[key] for key in order}, levels_of(order), delays) \
        == "slow"


@pytest.mark.parametrize("order", [["fast", "slow"], ["slow", "fast"]])
def test_pick_passes_over_a_faster_stage_that_loses_a_level(order):
    floors = {key: MEETS for key in order}
    delays = {"fast": Delay(1e-6, 1e-6), "slow": Delay(9e-6, 1e-6)}
    levels = levels_of(order, lost=["fast"])
    assert pseudo.choose(floors, levels, delays) == "slow"

    # A stage that loses a level needs no delay
    assert pseudo.choose(floors, levels, {"slow": delays["slow"]}) == "slow"


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_tie_goes_to_the_lower_worst_floor(order):
    floors = {"a": {"sf": 0.30, "fs": 0.35}, "b": {"sf": 0.34, "fs": 0.32}}
    delays = {"a": Delay(9e-6, 4e-6), "b": Delay(4e-6, 9e-6)}
    assert pseudo.choose({key: floors[key] for key in order}, levels_of(order), delays) == "b"


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_full_tie_goes_to_the_stage_searched_first(order):
    floors = {key: MEETS for key in order}
    delays = {"a": Delay(9e-6, 4e-6), "b": Delay(9e-6, 4e-6)}
    assert pseudo.choose(floors, levels_of(order), delays) == order[0]


def test_pick_needs_the_levels_and_delay_of_every_stage_that_meets():
    floors = {"a": MEETS, "b": MEETS, "c": {"sf": 0.40}}
    levels = levels_of("ab")
    with pytest.raises(ValueError, match="no delay"):
        pseudo.choose(floors, levels, {"a": Delay(1e-6, 1e-6)})
    with pytest.raises(ValueError, match="no output levels"):
        pseudo.choose(floors, levels_of("a"), {"a": Delay(1e-6, 1e-6),
                                               "b": Delay(1e-6, 1e-6)})

    # A stage that misses needs neither
    assert pseudo.choose(floors, levels, {"a": Delay(2e-6, 1e-6), "b": Delay(1e-6, 1e-6)}) \
        == "b"


@pytest.mark.parametrize("floors, levels, delays", [
    ({}, {}, {}),
    ({"a": {"sf": 0.38}}, {"a": HOLDS}, {"a": Delay(1e-6, 1e-6)}),
    ({"a": {"sf": None}}, {}, {}),
    ({"a": MEETS}, {"a": LOSES}, {"a": Delay(1e-6, 1e-6)}),
    ({"a": {"sf": 0.30, "fs": "0.3"}}, {"a": HOLDS}, {"a": Delay(1e-6, 1e-6)}),
    ({"a": MEETS}, {"a": {("tt", 25.0, 1.8): (0.01, None)}}, {"a": Delay(1e-6, 1e-6)}),
    ({"a": MEETS}, {"a": HOLDS}, {"a": Delay(float("nan"), 1e-6)}),
])
def test_pick_fails_without_a_stage_or_on_garbled_figures(floors, levels, delays):
    with pytest.raises(ValueError):
        pseudo.choose(floors, levels, delays)


# ----------------------------------------------------------------------------
# FO1 waveform
# ----------------------------------------------------------------------------

VDD = 0.40


def wave(first, second, end, rise=3e-6, fall=1e-6, settle=True):
    """Shaped input falling at first + 2 us and rising at second + 2 us through half
    the supply, and an output crossing it rise and fall later. Where settle is False
    the output stops at mid-rail after the first edge."""
    shaped_points = [(0, VDD), (first + 1e-6, VDD), (first + 3e-6, 0), (second + 1e-6, 0),
                     (second + 3e-6, VDD), (end, VDD)]
    output_points = [(0, 0), (first + rise, 0), (first + rise + 4e-6, VDD),
                     (second + 2e-6 + fall - 0.5e-6, VDD),
                     (second + 2e-6 + fall + 0.5e-6, 0), (end, 0)]
    if not settle:
        output_points[2:] = [(first + rise + 2e-6, VDD / 2), (end, VDD / 2)]
    corners = sorted({point for point, _ in shaped_points + output_points})
    times = np.unique(np.concatenate([np.linspace(0, end, 501), corners]))
    shaped = np.interp(times, *zip(*shaped_points))
    output = np.interp(times, *zip(*output_points))
    return times, shaped, output


def test_delays_of_a_settled_wave():
    found = pseudo.edge_delays(*wave(10e-6, 110e-6, 210e-6), VDD, 10e-6, 110e-6)
    assert found.rise == pytest.approx(3e-6, rel=1e-6, abs=0)
    assert found.fall == pytest.approx(1e-6, rel=1e-6, abs=0)


def test_delays_in_either_order_of_size():
    found = pseudo.edge_delays(*wave(10e-6, 110e-6, 210e-6, rise=1e-6, fall=5e-6), VDD,
                               10e-6, 110e-6)
    assert (found.rise, found.fall) == (pytest.approx(1e-6, rel=1e-6, abs=0),
                                        pytest.approx(5e-6, rel=1e-6, abs=0))
    assert pseudo.slower(found) == pytest.approx(5e-6, rel=1e-6, abs=0)


def test_an_unsettled_wave_gives_no_delay():
    assert pseudo.edge_delays(*wave(10e-6, 110e-6, 210e-6, settle=False), VDD,
                              10e-6, 110e-6) is None


def test_settling_is_judged_at_the_ten_percent_line():
    times, shaped, output = wave(10e-6, 110e-6, 210e-6)
    for value, settled in ((0.1 * VDD - 1e-4, True), (0.1 * VDD + 1e-4, False)):
        late = output.copy()
        late[times >= 200e-6] = np.maximum(late[times >= 200e-6], value)
        found = pseudo.edge_delays(times, shaped, late, VDD, 10e-6, 110e-6)
        assert (found is not None) is settled


@pytest.mark.parametrize("case", ["nan", "text", "short", "falling", "edges", "few"])
def test_garbled_wave_fails(case):
    times, shaped, output = wave(10e-6, 110e-6, 210e-6)
    first = 10e-6
    if case == "nan":
        output[40] = float("nan")
    elif case == "text":
        output = ["0.1x"] * len(times)
    elif case == "short":
        output = output[:-1]
    elif case == "falling":
        times[40] = times[39]
    elif case == "edges":
        first = 300e-6
    else:
        times, shaped, output = times[:2], shaped[:2], output[:2]
    with pytest.raises(ValueError):
        pseudo.edge_delays(times, shaped, output, VDD, first, 110e-6)


def test_crossing_in_each_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.4, 0.4, 0.0])
    assert pseudo.crossing(times, values, 0.2, True, 0.0, 3.0) == pytest.approx(0.5)
    assert pseudo.crossing(times, values, 0.2, False, 0.0, 3.0) == pytest.approx(2.5)
    assert pseudo.crossing(times, values, 0.2, False, 0.0, 2.4) is None


# ----------------------------------------------------------------------------
# Jobs against a stand-in ngspice
# ----------------------------------------------------------------------------

FAKE = r'''#!{python}
import os, re, sys
import numpy as np
mode = os.environ.get("FAKE_MODE", "good")
deck = open("deck.sp").read()
temp = float(re.search(r"^\.temp (\S+)", deck, re.M).group(1))

# Static current deck
if "static current" in deck.splitlines()[0]:
    for supply in re.findall(r"^alter vsupply dc=(\S+)", deck, re.M):
        name = f"{{round(float(supply) * 1000):04d}}"
        print(f"Doing analysis at TEMP = {{temp + (2 if mode == 'temp' else 0):f}} and TNOM = 27")
        if mode != "missing":
            print(f"drawn_{{name}} = {{-1e-11 if mode == 'negative' else 1e-11 * float(supply)}}")
        level = 0.9 * float(supply) if mode == "high" else 1e-4
        print(f"output_{{name}} = {{level}}")
    sys.exit(0)

# Level deck
if "output levels" in deck.splitlines()[0]:
    temps = re.findall(r"^option temp=(\S+)", deck, re.M)
    supplies = re.findall(r"^alter vsupply dc=(\S+)", deck, re.M)
    for index, (point, supply) in enumerate(zip(temps, supplies)):
        shift = 2 if mode == "temp" else 0
        print(f"Doing analysis at TEMP = {{float(point) + shift:f}} and TNOM = 27")
        low = 0.15 * float(supply) if mode == "lost" else 0.02
        if mode != "missing":
            print(f"low_{{index}} = {{low}}")
        print(f"high_{{index}} = {{float(supply)}}")
    sys.exit(0)

# FO1 deck
words = re.search(r"pulse\((.*)\)", deck).group(1).split()
start, half = float(words[2]), float(words[5])
stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
print(f"Doing analysis at TEMP = {{temp:f}} and TNOM = 27")
if mode == "missing":
    sys.exit(0)
settle = mode == "good" or (mode == "slow" and half > 300e-6)
first, second = start, start + half
vdd = 0.4
shaped = [(0, vdd), (first + 1e-6, vdd), (first + 3e-6, 0), (second + 1e-6, 0),
          (second + 3e-6, vdd), (stop, vdd)]
output = [(0, 0), (first + 3e-6, 0), (first + 7e-6, vdd), (second + 2.5e-6, vdd),
          (second + 3.5e-6, 0), (stop, 0)]
if not settle:
    output[2:] = [(first + 5e-6, vdd / 2), (stop, vdd / 2)]
times = np.unique(np.concatenate([np.linspace(0, stop, 301),
                                  [time for time, _ in shaped + output]]))
columns = [times, np.interp(times, *zip(*shaped)), np.interp(times, *zip(*output))]
with open("fo1.txt", "w") as stream:
    stream.write(" time v(b) v(y)\n" if mode != "header" else " time v(a) v(y)\n")
    for index, row in enumerate(zip(*columns)):
        text = [f"{{value:.12e}}" for value in row]
        if mode == "nan" and index == 40:
            text[2] = "nan"
        stream.write(" ".join(text) + "\n")
'''


@pytest.fixture
def fake_ngspice(tool):
    return tool("ngspice", FAKE.format(python=sys.executable))


@pytest.fixture
def pool(tmp_path, kit):
    return pseudo.Pool(tmp_path / "work", 2, kit)


def test_fo1_delay_from_a_stand_in(fake_ngspice, pool, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    folder = tmp_path / "work" / "worker0"
    found = pool.delay(STACKED, folder)
    assert found.rise == pytest.approx(3e-6, rel=1e-6, abs=0)
    assert found.fall == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert pool.starts == 1
    deck = (folder / spice.DECK).read_text()
    assert deck.splitlines()[0] == "* pn_nom_350_f1_s3_350 FO1 delay, tt, 25 C, 0.40 V"
    assert "vin a 0 pulse(0 0.4 1e-05 1e-09 1e-09 0.0001 0.0004)" in deck
    assert [line for line in deck.splitlines() if line.startswith("x")][-3:] == [
        "xshape a b vdd 0 pn_nom_350_f1_s3_350", "xstage b y vdd 0 pn_nom_350_f1_s3_350",
        "xload y z vdd 0 pn_nom_350_f1_s3_350"]


def test_fo1_lengthens_the_pulse_until_settled(fake_ngspice, pool, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "slow")
    found = pool.delay(STACKED, tmp_path / "work" / "worker0")
    assert found.rise == pytest.approx(3e-6, rel=1e-6, abs=0)
    assert pool.starts == 2


def test_fo1_fails_when_never_settled(fake_ngspice, pool, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "never")
    with pytest.raises(ValueError, match="do not settle"):
        pool.delay(STACKED, tmp_path / "work" / "worker0")
    assert pool.starts == len(pseudo.HALF_PERIODS)


@pytest.mark.parametrize("mode", ["missing", "header", "nan"])
def test_fo1_fails_on_a_missing_or_garbled_wave(fake_ngspice, pool, tmp_path, monkeypatch,
                                                mode):
    folder = tmp_path / "work" / "worker0"
    monkeypatch.setenv("FAKE_MODE", "good")
    pool.delay(STACKED, folder)
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(ValueError):
        pool.delay(STACKED, folder)


def test_static_current_from_a_stand_in(fake_ngspice, pool, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    found = pool.static(STACKED, "fs", tmp_path / "static")
    assert found == {0.40: pytest.approx(4e-12), 1.80: pytest.approx(1.8e-11)}
    deck = (tmp_path / "static" / spice.DECK).read_text().splitlines()
    assert "vinput a 0 1.8" in deck and "xstage a y vdd 0 pn_nom_350_f1_s3_350" in deck
    assert deck.index("alter vinput dc=0.4") < deck.index("alter vinput dc=1.8")


@pytest.mark.parametrize("mode, error", [("negative", ValueError), ("high", ValueError),
                                         ("temp", ValueError), ("missing", spice.SpiceError)])
def test_static_current_fails_on_a_bad_figure(fake_ngspice, pool, tmp_path, monkeypatch, mode,
                                              error):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(error):
        pool.static(STACKED, "fs", tmp_path / "static")


def test_levels_from_a_stand_in(fake_ngspice, pool, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    points = pseudo.level_points()
    assert points["fs"] == [(25.0, 1.8), (-40.0, 1.6)] and points["tt"] == [(25.0, 1.8)]
    found = pool.levels(STACKED, "fs", tmp_path / "levels")
    assert found == {("fs", 25.0, 1.8): (0.02, 1.8), ("fs", -40.0, 1.6): (0.02, 1.6)}
    deck = (tmp_path / "levels" / spice.DECK).read_text().splitlines()
    assert "xlow vdd low vdd 0 pn_nom_350_f1_s3_350" in deck
    assert "xhigh 0 high vdd 0 pn_nom_350_f1_s3_350" in deck

    monkeypatch.setenv("FAKE_MODE", "lost")
    assert pseudo.holds(pool.levels(STACKED, "fs", tmp_path / "levels")) is False


@pytest.mark.parametrize("mode, error", [("temp", ValueError), ("missing", spice.SpiceError)])
def test_levels_fail_on_a_bad_figure(fake_ngspice, pool, tmp_path, monkeypatch, mode, error):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(error):
        pool.levels(STACKED, "fs", tmp_path / "levels")


def test_floor_job_with_no_floor_in_the_bracket(pool, tmp_path, monkeypatch):
    def job(cell, netlist, logic, section, temps, folder, pdk_root=None):
        assert Path(netlist).read_text() == pseudo.subcircuit(STACKED)
        raise chain.NoFloor(f"{cell} at {section}: no floor up to 0.600 V")

    monkeypatch.setattr(chain, "job", job)
    assert pool.floor(STACKED, "fs", 25.0, tmp_path / "work" / "worker1") is None


def test_floor_job_below_the_bracket_fails(pool, tmp_path, monkeypatch):
    def job(cell, netlist, logic, section, temps, folder, pdk_root=None):
        raise chain.FloorError(f"{cell} at {section}: floor lies below the bracket")

    monkeypatch.setattr(chain, "job", job)
    with pytest.raises(chain.FloorError, match="below the bracket"):
        pool.floor(STACKED, "fs", 25.0, tmp_path / "work" / "worker1")


def test_pool_takes_at_most_four_workers(tmp_path):
    with pytest.raises(ValueError):
        pseudo.Pool(tmp_path, 5)
    with pytest.raises(ValueError):
        pseudo.Pool(tmp_path, 0)


def test_pool_gives_each_worker_its_own_folder(tmp_path):
    pool = pseudo.Pool(tmp_path, 3)
    busy, seen = set(), []

    def task(item, folder):
        assert folder not in busy
        busy.add(folder)
        seen.append(folder)
        busy.discard(folder)
        return item * 2

    assert pool.map(task, range(12)) == [item * 2 for item in range(12)]
    assert set(seen) <= {tmp_path / f"worker{index}" for index in range(3)}


# ----------------------------------------------------------------------------
# Study on made-up figures
# ----------------------------------------------------------------------------

SEARCH = {STACKED: {"sf": 0.340, "fs": 0.315}, WIDE: {"sf": 0.335, "fs": 0.275},
          LEAKY: {"sf": 0.230, "fs": None}, WEAK: {"sf": 0.470, "fs": 0.150}}
FAST   = Stage(NFET_LVT, 0.50, 1, 1, 0.25)
SEARCH[FAST] = {"sf": 0.325, "fs": 0.240}
DELAYS = {STACKED: Delay(9e-6, 4e-6), WIDE: Delay(12e-6, 5e-6), BUILT: Delay(10e-6, 3e-6)}


def made_up_levels(stage, section):
    low = 0.182 if (stage, section) == (FAST, "tt") else 0.03
    return {(section, temp, supply): (low, supply)
            for temp, supply in pseudo.level_points()[section]}


def made_up_floor(stage, section, temp):
    if temp == 25.0 and stage in SEARCH:
        return SEARCH[stage][section] if section in SEARCH[stage] else 0.2
    if stage == BUILT:
        return {("sf", 25.0): 0.425, ("fs", 25.0): 0.300}.get((section, temp), 0.3)
    return 0.410 if (section, temp) == ("sf", -40.0) else 0.250


@pytest.fixture
def made_up(tmp_path, monkeypatch):
    asked = []
    pool = pseudo.Pool(tmp_path, 2)

    def floor(stage, section, temp, folder):
        asked.append((stage, section, temp))
        return made_up_floor(stage, section, temp)

    monkeypatch.setattr(pseudo, "space", lambda: list(SEARCH))
    monkeypatch.setattr(pool, "floor", floor)
    monkeypatch.setattr(pool, "delay", lambda stage, folder: DELAYS[stage])
    monkeypatch.setattr(pool, "levels", lambda stage, section, folder:
                        made_up_levels(stage, section))
    monkeypatch.setattr(pool, "static", lambda stage, section, folder: {0.40: 2e-11,
                                                                         1.80: 1e-5})
    return pool, asked


def test_search_takes_fs_only_after_sf_meets(made_up):
    pool, asked = made_up
    found = pseudo.simulate(pool)
    searched = [(stage, section) for stage, section, temp in asked[:9]]
    assert searched == [(STACKED, "sf"), (WIDE, "sf"), (LEAKY, "sf"), (WEAK, "sf"), (FAST, "sf"),
                        (STACKED, "fs"), (WIDE, "fs"), (LEAKY, "fs"), (FAST, "fs")]
    assert sorted(asked[9:], key=str) == sorted(
        [(stage, section, temp) for stage in (STACKED, BUILT) for section in pseudo.SECTIONS
         for temp in pseudo.TEMPS], key=str)
    assert found["floors"][WEAK] == {"sf": 0.470}
    assert set(found["levels"]) == {STACKED, WIDE, FAST, BUILT}
    assert set(found["levels"][FAST]) == {(section, temp, supply)
                                          for section, points in pseudo.level_points().items()
                                          for temp, supply in points}
    assert set(found["delays"]) == {STACKED, WIDE, BUILT}
    assert found["pick"] == STACKED


def test_result_and_report_of_made_up_figures(made_up):
    pool, _ = made_up
    result = pseudo.finish(**pseudo.simulate(pool), starts=40, seconds=120.0, wall=65.0,
                           jobs=2)
    assert result.pick == STACKED
    kinds = [(miss.kind, miss.section, miss.temp) for miss in pseudo.misses(result)]
    assert kinds == [("floor above 0.40 V", "sf", -40.0)]

    text = pseudo.report(result)
    assert "picks 1 x nfet_01v8 0.515/0.35 under 3 loads in series of pfet_01v8 0.42/0.35" \
        in text
    assert re.search(r"floor above 0\.40 V +sf \(n-fast\) +-40 +0\.40 +0\.410", text)
    assert "on 2 workers, which made 40 ngspice starts in 120 core-seconds (65 s)" in text
    report = sections(text)
    rows = tables(section(report, 5))[0]
    assert [row["Stage"] for row in rows] == ["pick", "built"]
    assert rows[1]["sf 25 C"] == "0.425" and rows[1]["FO1 (us)"] == "10.00"
    searched = tables(section(report, 4))[2]
    assert [row["Levels"] for row in searched] == ["held", "held",
                                                   "low 0.182 V at tt, 25 C, 1.80 V"]


def test_result_refuses_a_rerun_that_differs(made_up):
    pool, _ = made_up
    found = pseudo.simulate(pool)
    found["corner_floors"][STACKED]["sf", 25.0] = 0.345
    with pytest.raises(ValueError, match="when run again"):
        pseudo.finish(**found)


@pytest.mark.parametrize("hole", ["corner", "static", "delay", "garbled"])
def test_result_refuses_missing_figures(made_up, hole):
    pool, _ = made_up
    found = pseudo.simulate(pool)
    if hole == "corner":
        del found["corner_floors"][BUILT]["tt", 125.0]
    elif hole == "static":
        del found["static"][STACKED]["fs", 1.80]
    elif hole == "delay":
        del found["delays"][BUILT]
    else:
        found["corner_floors"][STACKED]["tt", -40.0] = float("nan")
    with pytest.raises(ValueError):
        pseudo.finish(**found)


def test_csv_rows(made_up, tmp_path):
    pool, _ = made_up
    result = pseudo.finish(**pseudo.simulate(pool))
    path = tmp_path / "pseudo_load.csv"
    pseudo.write_table(result, path)
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == pseudo.FIELDS
    kinds = [line.split(",")[0] for line in lines[1:]]
    assert kinds.count("search") == 9 and kinds.count("stage") == 5
    assert kinds.count("levels") == 4 * 6
    assert kinds.count("floor") == 2 * 12 and kinds.count("static") == 2 * 6
    assert "stage,nfet_01v8,0.35,1,3,0.35,,,,,0.340,,,9.000000e-06,4.000000e-06,,pick" in lines
    assert "stage,nfet_01v8_lvt,0.5,1,1,0.25,,,,,0.325,,,,,,meets" in lines


def test_command_writes_report_and_table(made_up, tmp_path, monkeypatch, capsys):
    pool, _ = made_up
    found = pseudo.simulate(pool)
    monkeypatch.setattr(pseudo, "simulate", lambda pool: found)
    out, table = tmp_path / "pseudo_load.rst", tmp_path / "pseudo_load.csv"
    assert pseudo.main(["--out", str(out), "--csv", str(table), "--work",
                        str(tmp_path / "work"), "--jobs", "2"]) == 0
    assert out.exists() and table.exists()
    assert "ngspice starts on 2 workers" in capsys.readouterr().out


@pytest.mark.parametrize("failure", ["crash", "garbled", "jobs"])
def test_command_fails_on_a_crash_or_garbled_figure(made_up, tmp_path, monkeypatch, failure):
    pool, _ = made_up
    found = pseudo.simulate(pool)
    found["static"][BUILT]["tt", 0.40] = -1.0

    def simulate(pool):
        if failure == "crash":
            raise spice.SpiceError("ngspice exited with 1")
        return found

    monkeypatch.setattr(pseudo, "simulate", simulate)
    out, table = tmp_path / "pseudo_load.rst", tmp_path / "pseudo_load.csv"
    jobs = "6" if failure == "jobs" else "2"
    assert pseudo.main(["--out", str(out), "--csv", str(table), "--jobs", jobs]) == 1
    assert not out.exists() and not table.exists()


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def report():
    return sections(REPORT.read_text())


def stage_of(row) -> Stage:
    device = {"nfet_01v8": NFET, "nfet_01v8_lvt": NFET_LVT}[row["Pull-down"]]
    return Stage(device, float(row["L (um)"]), int(row["Fingers"]), int(row["Loads"]),
                 float(row["Load L (um)"]))


def compared(report) -> dict[str, dict[str, str]]:
    return {row["Stage"]: row for row in tables(section(report, 5))[0]}


def picked(report) -> Stage:
    return stage_of(compared(report)["pick"])


def test_report_names_its_generator():
    head = REPORT.read_text().splitlines()[:4]
    assert head == [".. " + "-" * 76,
                    ".. pseudo_load.rst    Pseudo-NMOS stage against supply floor",
                    ".. " + "-" * 76,
                    ".. Generated by lekvane.study.pseudo (python -m lekvane.study.pseudo); "
                    "do not edit"]


def test_report_pick_from_its_own_table(report):
    rows = tables(section(report, 4))[2]
    floors = {stage_of(row): {"sf": float(row["sf 25 C"]), "fs": float(row["fs 25 C"])}
              for row in rows}
    held = [row for row in rows if row["Levels"] == "held"]
    levels = {stage_of(row): HOLDS if row["Levels"] == "held" else LOSES for row in rows}
    delays = {stage_of(row): Delay(float(row["Rise (us)"]), float(row["Fall (us)"]))
              for row in held}
    assert all(pseudo.meets(value) for value in floors.values())
    for row in held:
        assert float(row["FO1 (us)"]) == max(float(row["Rise (us)"]), float(row["Fall (us)"]))
    for row in rows:
        if row["Levels"] != "held":
            assert re.fullmatch(r"(?:(?:low|high) \S+ V at \w+, \S+ C, \S+ V(?:; )?)+",
                                row["Levels"])

    # Search order breaks a tie, so the rule is run in that order
    order = [stage for stage in pseudo.space() if stage in floors]
    pick = pseudo.choose({stage: floors[stage] for stage in order}, levels, delays)
    assert pick == picked(report)
    assert [row["Pick"] for row in rows].count("pick") == 1
    assert stage_of(next(row for row in rows if row["Pick"] == "pick")) == pick


def test_report_built_row_is_the_built_stage(report):
    assert stage_of(compared(report)["built"]) == BUILT


def test_report_levels_of_both_stages_hold(report):
    rows = tables(section(report, 5))[1]
    points = {(section, temp, supply) for section, values in pseudo.level_points().items()
              for temp, supply in values}
    for name in ("pick", "built"):
        found = {(row["Section"].split()[0], float(row["T (C)"]), float(row["Supply (V)"])):
                 (float(row["Low (V)"]), float(row["High (V)"]))
                 for row in rows if row["Stage"] == name}
        assert set(found) == points
        assert pseudo.holds(found)


def test_report_compared_floors_match_the_floor_table(report):
    floors = {(row["Stage"], row["Section"].split()[0]): row
              for row in tables(section(report, 6))[0]}
    for name, row in compared(report).items():
        for skewed in ("sf", "fs"):
            assert row[f"{skewed} 25 C"] == floors[name, skewed]["25 C"]
    assert len(floors) == 6
    assert all(set(row) == {"Stage", "Section", "-40 C", "25 C", "27 C", "125 C"}
               for row in floors.values())


def test_report_misses_cover_every_floor_above_the_low_supply(report):
    floors = {row["Section"].split()[0]: row for row in tables(section(report, 6))[0]
              if row["Stage"] == "pick"}
    above = {(name, column.split()[0]) for name, row in floors.items() for column in row
             if column.endswith(" C") and (row[column] == "none" or float(row[column]) > 0.40)}
    listed = {(row["Section"].split()[0], row["T (C)"])
              for row in (tables(section(report, 9)) or [[]])[0]}
    assert listed == above


def test_report_liberty_supplies_against_the_pick(report):
    floors = {row["Section"].split()[0]: row for row in tables(section(report, 6))[0]
              if row["Stage"] == "pick"}
    for row in tables(section(report, 7))[0]:
        supply = float(row["Supply (V)"])
        values = [floors[name][f"{row['T (C)']} C"] for name in pseudo.SECTIONS]
        assert [row[f"{name} floor (V)"] for name in pseudo.SECTIONS] == values
        state = "below" if any(value == "none" or supply < float(value) for value in values) \
            else "above"
        assert row["Supply"] == state


def test_report_static_power(report):
    rows = tables(section(report, 8))[0]
    assert len(rows) == 6
    for row in rows:
        for supply in ("0.40", "1.80"):
            current = float(row[f"I at {supply} V (A)"])
            assert current > 0
            assert float(row[f"P at {supply} V (W)"]) == pytest.approx(float(supply) * current,
                                                                      rel=2e-3, abs=0)


def test_report_says_what_was_run(report):
    run = " ".join(section(report, 10))
    match = re.search(r"one run of ``python -m lekvane\.study\.pseudo`` on (\d) workers, which "
                      r"made (\d+) ngspice starts in (\d+) core-seconds", run)
    assert match and 1 <= int(match.group(1)) <= 4
    assert int(match.group(2)) >= len(pseudo.space())


def test_cells_carry_the_pick(report):
    from lekvane.cells import library

    pick = picked(report)
    stages = [stage for cell in library() if cell.style == "pseudo" for stage in cell.stages]
    assert stages
    for stage in stages:
        assert (stage.pull_down.model, stage.pull_down.length,
                stage.pull_down.fingers // stage.drive) == (pick.device, pick.down_length,
                                                            pick.fingers)
        assert (stage.pull_up.length, stage.pull_up.fingers // stage.drive,
                stage.series) == (pick.load_length, 1, pick.series)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def hand_stage(stage: Stage) -> list[str]:
    lines = [".subckt handpn a y vdd vss"]
    for finger in range(stage.fingers):
        lines.append(f"xdown{finger} y a vss vss {stage.device} w=0.515 l={stage.down_length}")
    top = "vdd"
    for index in range(stage.series):
        bottom = "y" if index == stage.series - 1 else f"mid{index}"
        lines.append(f"xload{index} {bottom} vss {top} vdd {PFET} w=0.42 l={stage.load_length}")
        top = bottom
    return lines + [".ends"]


def hand_chain_deck(stage: Stage, supplies: dict[str, float]) -> tuple[str, list[str]]:
    lines = ["* pseudo-NMOS pick, 31-stage chains, sf, 25 C", spice.header("sf", 25.0).rstrip()]
    lines += hand_stage(stage)
    lines.append("vsupply vdd 0 0.6")
    for name, first in (("lo", "0"), ("hi", "vdd")):
        driver = first
        for index in range(1, 32):
            lines.append(f"x{name}{index} {driver} {name}{index} vdd 0 handpn")
            driver = f"{name}{index}"

    lines += [".control", "set num_threads=1"]
    figures = []
    for label, supply in supplies.items():
        lines += [f"alter vsupply dc={supply:g}", "op"]
        for name in ("lo", "hi"):
            for index in range(1, 32):
                figure = f"{label}_{name}{index}"
                lines.append(f"let {figure} = v({name}{index})")
                figures.append(figure)
        for start in range(0, 62, 8):
            lines.append("print " + " ".join(figures[-62:][start:start + 8]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", figures


def stray_stages(values: dict[str, float], label: str, supply: float) -> list[str]:
    # An inverter chain from a low input is high at odd stages, and the reverse
    found = []
    for name, odd_high in (("lo", True), ("hi", False)):
        for index in range(1, 32):
            high = odd_high == (index % 2 == 1)
            value = values[f"{label}_{name}{index}"]
            holds = value >= 0.9 * supply if high else value <= 0.1 * supply
            if not holds:
                found.append(f"{name}{index}")
    return found


@pytest.mark.ngspice
def test_pick_sf_floor_against_a_hand_written_chain(report, tmp_path):
    pick = picked(report)
    floor = float(compared(report)["pick"]["sf 25 C"])
    supplies = {"above": round(floor + 0.010, 4), "under": round(floor - 0.010, 4)}
    text, figures = hand_chain_deck(pick, supplies)
    values = spice.run(text, tmp_path / "chain", figures)
    assert stray_stages(values, "above", supplies["above"]) == []
    assert stray_stages(values, "under", supplies["under"]) != []


@pytest.mark.ngspice
def test_pick_static_current_against_own_deck(report, tmp_path):
    pick = picked(report)
    text = "\n".join([
        "* pseudo-NMOS pick static current, tt, 25 C",
        spice.header("tt", 25.0).rstrip(),
        *hand_stage(pick),
        "vsupply vdd 0 0.4",
        "vinput a 0 0.4",
        "xstage a y vdd 0 handpn",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vsupply)",
        ".endc",
        ".end",
    ]) + "\n"
    drawn = -spice.run(text, tmp_path / "static", ["i(vsupply)"])["i(vsupply)"]
    row = next(row for row in tables(section(report, 8))[0]
               if row["Stage"] == "pick" and row["Section"] == "tt")
    assert drawn == pytest.approx(float(row["I at 0.40 V (A)"]), rel=2e-3, abs=0)
