# ----------------------------------------------------------------------------
# test_study_pseudo.py    Pseudo-NMOS load study levels, floors and report
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from lekvane import spice
from lekvane.characterise import floor as chain
from lekvane.characterise.model import Corner
from lekvane.study import pseudo
from lekvane.tech.devices import NFET_LVT, PFET
from report_tables import section, sections, tables

REPORT = Path(__file__).resolve().parents[1] / "doc" / "reports" / "pseudo_load.rst"

VDD = 0.30


def grid(vdd=VDD, step=0.001):
    return np.array(pseudo.steps(0.0, vdd, step))


def ideal(vdd, low, high, start, stop, step=0.001):
    """Flat at high up to start, flat at low from stop, straight between."""
    inputs = grid(vdd, step)
    outputs = np.interp(inputs, [0.0, start, stop, vdd], [high, high, low, low])
    return inputs, outputs


def iterate(inputs, outputs, first, stages=pseudo.STAGES):
    levels = [first]
    for _ in range(stages):
        levels.append(float(np.interp(levels[-1], inputs, outputs)))
    return levels


# ----------------------------------------------------------------------------
# Fixed points
# ----------------------------------------------------------------------------

def test_levels_of_ideal_curve():
    # T(V) = 0.28 below 0.12 V and 0.02 above 0.18 V, so T(T(0.02)) = T(0.28) = 0.02
    # and T(T(0.28)) = T(0.02) = 0.28. The middle point solves 0.28 - 4.333 (V - 0.12)
    # = V, V = 0.15, where T(T(V)) has slope 18.8, so it is unstable.
    inputs, outputs = ideal(VDD, 0.02, 0.28, 0.12, 0.18)
    assert pseudo.stable_points(inputs, outputs, VDD) == [pytest.approx(0.02, abs=1e-9),
                                                          pytest.approx(0.28, abs=1e-9)]
    assert pseudo.levels(inputs, outputs, VDD) == (pytest.approx(0.02, abs=1e-9),
                                                   pytest.approx(0.28, abs=1e-9))
    assert pseudo.passes(pseudo.levels(inputs, outputs, VDD), VDD)


def test_levels_at_the_rails():
    inputs, outputs = ideal(VDD, 0.0, VDD, 0.12, 0.18)
    assert pseudo.levels(inputs, outputs, VDD) == (0.0, pytest.approx(VDD, rel=1e-6, abs=0))


@pytest.mark.parametrize("low, high, expected", [
    (0.0299, 0.28, True),
    (0.0301, 0.28, False),
    (0.02, 0.2701, True),
    (0.02, 0.2699, False),
])
def test_levels_against_the_bands(low, high, expected):
    inputs, outputs = ideal(VDD, low, high, 0.12, 0.18)
    found = pseudo.levels(inputs, outputs, VDD)
    assert found == (pytest.approx(low, abs=1e-9), pytest.approx(high, abs=1e-9))
    assert pseudo.passes(found, VDD) is expected


def test_middle_point_only_is_no_full_swing():
    # T(V) = 0.3 - 0.8 V crosses V at 0.3 / 1.8, where T(T(V)) has slope 0.64
    inputs = grid()
    outputs = VDD - 0.8 * inputs
    assert pseudo.stable_points(inputs, outputs, VDD) == [pytest.approx(VDD / 1.8, abs=1e-9)]
    assert pseudo.levels(inputs, outputs, VDD) is None
    assert pseudo.passes(None, VDD) is False


def test_levels_of_a_curve_that_is_not_monotonic():
    # Ripple of 0.5 mV every 10 mV on both plateaus. Its slope of 0.31 keeps the
    # levels stable and moves them by less than a millivolt.
    inputs, outputs = ideal(VDD, 0.02, 0.28, 0.12, 0.18)
    ripple = 0.0005 * np.sin((inputs - 0.003) * 2 * math.pi / 0.01)
    plateau = (inputs < 0.11) | (inputs > 0.19)
    outputs = outputs + np.where(plateau, ripple, 0.0)
    assert np.any(np.diff(outputs) > 0)

    low, high = pseudo.levels(inputs, outputs, VDD)
    assert low == pytest.approx(0.02, abs=0.001) and high == pytest.approx(0.28, abs=0.001)
    assert (low, high) != (pytest.approx(0.02, abs=1e-6), pytest.approx(0.28, abs=1e-6))

    # The levels are those a chain settles to on the same sampled curve
    for first in (0.0, VDD):
        settled = sorted(iterate(inputs, outputs, first, 61)[-2:])
        assert settled == [pytest.approx(low, abs=1e-6), pytest.approx(high, abs=1e-6)]


def test_a_bump_in_the_transition_adds_stable_points_inside():
    # A rise of the curve between 0.14 and 0.16 V gives T(T(V)) a second pair of
    # crossings. The outer ones stay the levels.
    inputs, outputs = ideal(VDD, 0.02, 0.28, 0.10, 0.20)
    bump = (inputs > 0.14) & (inputs < 0.16)
    outputs = np.where(bump, 0.15 + 0.5 * (inputs - 0.15), outputs)
    found = pseudo.stable_points(inputs, outputs, VDD)
    assert len(found) > 2
    assert pseudo.levels(inputs, outputs, VDD) == (pytest.approx(0.02, abs=1e-9),
                                                   pytest.approx(0.28, abs=1e-9))


@pytest.mark.parametrize("case", ["falling", "short", "nan", "start", "end", "supply", "text"])
def test_levels_refuse_a_garbled_curve(case):
    inputs, outputs = ideal(VDD, 0.02, 0.28, 0.12, 0.18)
    vdd = VDD
    if case == "falling":
        inputs = inputs.copy()
        inputs[10] = inputs[9]
    elif case == "short":
        outputs = outputs[:-1]
    elif case == "nan":
        outputs = outputs.copy()
        outputs[50] = float("nan")
    elif case == "start":
        inputs = inputs + 0.001
    elif case == "end":
        inputs, outputs = inputs[:-1], outputs[:-1]
    elif case == "supply":
        vdd = 0.0
    else:
        outputs = ["0.1x"] * len(inputs)
    with pytest.raises(ValueError):
        pseudo.levels(inputs, outputs, vdd)


# ----------------------------------------------------------------------------
# Floors and pick
# ----------------------------------------------------------------------------

def test_floor_with_a_failing_supply_above_a_passing_one():
    passing = {0.30: True, 0.31: False, 0.32: True, 0.33: True}
    assert pseudo.floor_of(passing) == 0.32
    assert pseudo.floor_of(dict(reversed(list(passing.items())))) == 0.32


def test_floor_edges():
    assert pseudo.floor_of({0.15: True, 0.16: True}) == 0.15
    assert pseudo.floor_of({0.15: True, 0.16: True, 1.80: False}) is None
    assert pseudo.floor_of({1.80: True}) == 1.80
    with pytest.raises(ValueError):
        pseudo.floor_of({})


@pytest.mark.parametrize("floors, expected", [
    ([0.30, 0.40], 0.40),
    ([0.40, 0.30], 0.40),
    ([0.40, None], math.inf),
    ([None, 0.40], math.inf),
])
def test_worst_floor_in_both_orders(floors, expected):
    assert pseudo.worst(floors) == expected


@pytest.mark.parametrize("worsts, expected", [
    ({0.3: 0.50, 0.4: 0.45}, 0.4),
    ({0.4: 0.45, 0.3: 0.50}, 0.4),
    ({0.3: 0.45, 0.4: 0.50}, 0.3),
    ({0.4: 0.50, 0.3: 0.45}, 0.3),
    ({0.3: 0.45, 0.4: 0.45}, 0.3),
    ({0.4: 0.45, 0.3: 0.45}, 0.3),
    ({0.3: math.inf, 0.4: 0.80}, 0.4),
    ({0.4: math.inf, 0.3: math.inf}, 0.3),
])
def test_pick_in_both_orders_and_on_a_tie(worsts, expected):
    assert pseudo.pick(worsts) == expected


@pytest.mark.parametrize("worsts", [{}, {0.3: float("nan")}, {0.3: None}])
def test_pick_refuses_empty_or_garbled(worsts):
    with pytest.raises(ValueError):
        pseudo.pick(worsts)


def test_supply_against_floor():
    assert not pseudo.below(0.43, 0.43)
    assert pseudo.below(0.42, 0.43)
    assert pseudo.below(1.80, None)


def test_gate_region_by_hand():
    # 0.04 + 0.17 + 0.055 on each side of one gate, and a shared 0.17 contact
    # with 0.055 to each gate between two
    assert pseudo.gate_region(0.4, 1) == pytest.approx(0.4 + 2 * 0.265, rel=1e-6, abs=0)
    assert pseudo.gate_region(0.4, 2) == pytest.approx(0.8 + 2 * 0.265 + 0.28, rel=1e-6, abs=0)


@pytest.mark.parametrize("temp, expected", [(25.0, 27.0), (29.0, 27.0), (-40.0, -40.0),
                                            (124.0, 125.0)])
def test_liberty_temperature_maps_to_nearest(monkeypatch, temp, expected):
    monkeypatch.setattr(pseudo, "corners", lambda: (Corner("a", "tt", 0.4, temp),
                                                    Corner("b", "ss", 0.4, temp)))
    (supply,) = pseudo.liberty_supplies()
    assert (supply.study_temp, supply.names) == (expected, ["a", "b"])


def test_liberty_temperature_far_from_the_study(monkeypatch):
    monkeypatch.setattr(pseudo, "corners", lambda: (Corner("a", "tt", 0.4, 30.0),))
    with pytest.raises(ValueError, match="within 2 C"):
        pseudo.liberty_supplies()


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_passes_the_guard(kit, tmp_path):
    text = pseudo.deck("fs", -40.0, kit)
    spice.check_deck(spice.DECK, text, tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* pseudo-NMOS stages, fs, -40 C"
    assert "set num_threads=1" in lines and ".temp -40" in lines


def test_deck_stages_and_sweeps(kit):
    lines = pseudo.deck("sf", 27.0, kit).splitlines()
    assert "vl_00400 vdd p_00400 0" in lines
    assert f"xp_00400 y_00400 0 p_00400 p_00400 {PFET} w=0.42 l=0.4" in lines
    assert f"xn_00400_1 y_00400 a 0 0 {NFET_LVT} w=0.515 l=0.15" in lines
    assert sum(line.startswith("xn_") for line in lines) == 2 * len(pseudo.LENGTHS)
    assert sum(line.startswith("xp_") for line in lines) == len(pseudo.LENGTHS)

    sweeps = [line for line in lines if line.startswith("dc vin ")]
    assert len(sweeps) == len(pseudo.SUPPLIES) == 52
    assert pseudo.SUPPLIES[:2] == [0.15, 0.16] and pseudo.SUPPLIES[45] == 0.60
    index = lines.index("alter vdd dc=0.4")
    assert lines[index + 1:index + 3] == [
        "dc vin 0 0.4 0.001", "wrdata curve_0400.txt " + " ".join(pseudo.columns())]


def test_lengths_span_the_sweep():
    lengths = pseudo.LENGTHS
    assert lengths[0] == 0.15 and lengths[-1] == 8.0
    assert lengths == sorted(set(lengths))
    ratios = [later / earlier for earlier, later in zip(lengths, lengths[1:])]
    assert max(ratios) <= 1.35


# ----------------------------------------------------------------------------
# Jobs against a stand-in ngspice
# ----------------------------------------------------------------------------

FAKE = r'''#!{python}
import os, re, sys
mode = os.environ.get("FAKE_MODE", "good")
deck = open("deck.sp").read()
temp = re.search(r"^\.temp (\S+)", deck, re.M).group(1)
if mode == "error":
    print("Error: unknown subckt: sky130_fd_pr__pfet_01v8")
if mode == "crash":
    sys.exit(1)
written = 0
for line in deck.splitlines():
    words = line.split()
    if line.startswith("dc vin "):
        supply, step = float(words[3]), float(words[4])
        if mode != "silent":
            print(f"Doing analysis at TEMP = {{'45.0' if mode == 'temp' else temp}} and TNOM = 27")
    elif line.startswith("wrdata "):
        if mode == "partial" and written == 3:
            break
        written += 1
        if mode in ("silent", "nocurve"):
            continue
        count = round(supply / step) + 1
        with open(words[1], "w") as stream:
            if mode == "empty":
                continue
            stream.write(" v-sweep " + " ".join(words[2:]) + "\n")
            if mode == "header":
                continue
            for index in range(count):
                if mode == "grid" and index == 5:
                    continue
                vin = index * step
                vout = min(0.95 * supply, max(0.05 * supply,
                                              0.95 * supply - 4.5 * (vin - 0.4 * supply)))
                values = [f"{{1e-11 if name.startswith('i(') else vout:.8e}}"
                          for name in words[2:]]
                if index == 5 and mode == "garbled":
                    values[3] = "nan"
                if index == 5 and mode == "text":
                    values[3] = "1.0e-3x"
                if index == 5 and mode == "short":
                    values = values[:-1]
                stream.write(f"{{vin:.8e}} " + " ".join(values) + "\n")
'''


@pytest.fixture
def fake_ngspice(tool):
    return tool("ngspice", FAKE.format(python=sys.executable))


def test_job_reads_stand_in_output(fake_ngspice, kit, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    raw = pseudo.run_point("sf", 125.0, tmp_path, kit)
    assert sorted(raw.curves) == pseudo.SUPPLIES
    curve = raw.curves[0.40]
    assert list(curve.outputs) == pseudo.LENGTHS
    assert pseudo.levels(curve.inputs, curve.outputs[0.4], 0.40) == (
        pytest.approx(0.02, abs=1e-6), pytest.approx(0.38, abs=1e-6))
    assert pseudo.static_current(curve, 0.4) == 1e-11


@pytest.mark.parametrize("mode, error", [
    ("silent", ValueError),
    ("error", spice.SpiceError),
    ("crash", spice.SpiceError),
    ("temp", ValueError),
    ("partial", ValueError),
    ("nocurve", ValueError),
    ("empty", ValueError),
    ("header", ValueError),
    ("grid", ValueError),
    ("garbled", ValueError),
    ("text", ValueError),
    ("short", ValueError),
])
def test_job_fails_on_missing_empty_or_garbled_output(fake_ngspice, kit, tmp_path, monkeypatch,
                                                      mode, error):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(error):
        pseudo.run_point("sf", 125.0, tmp_path, kit)


def test_job_never_reads_an_old_curve(fake_ngspice, kit, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    pseudo.run_point("sf", 125.0, tmp_path, kit)
    monkeypatch.setenv("FAKE_MODE", "partial")
    with pytest.raises(ValueError):
        pseudo.run_point("sf", 125.0, tmp_path, kit)
    assert not (tmp_path / "sf_125C" / pseudo.curve_name(1.80)).exists()


@pytest.mark.parametrize("current", [0.0, -1e-12, float("nan")])
def test_static_current_must_be_drawn(current):
    inputs, outputs = ideal(0.4, 0.02, 0.38, 0.16, 0.24)
    curve = pseudo.Curve(0.4, inputs, {0.4: outputs}, {0.4: np.full(inputs.size, current)})
    with pytest.raises(ValueError):
        pseudo.static_current(curve, 0.4)


# ----------------------------------------------------------------------------
# Whole analysis on made-up curves
# ----------------------------------------------------------------------------

PICK = 0.6


def made_up_floor(length, section, temp):
    """Floor each made-up stage is built to have, None for no floor."""
    if length == 8.0 and (section, temp) == ("fs", -40.0):
        return None
    if length == PICK:
        return 0.45 if (section, temp) == ("sf", 27.0) else 0.40
    return 0.50 if section == "sf" else 0.30


def made_up_curve(supply, passing, swing=True):
    inputs = np.linspace(0.0, supply, 21)
    if not swing:
        return inputs, supply - 0.8 * inputs
    low, high = (0.05, 0.95) if passing else (0.2, 0.8)
    return inputs, np.interp(inputs, [0, 0.4 * supply, 0.6 * supply, supply],
                             [high * supply, high * supply, low * supply, low * supply])


def made_up_points(hole=None):
    points = {}
    for section in pseudo.SECTIONS:
        for temp in pseudo.TEMPS:
            curves = {}
            for supply in pseudo.SUPPLIES:
                outputs, currents = {}, {}
                for index, length in enumerate(pseudo.LENGTHS):
                    floor = made_up_floor(length, section, temp)
                    passing = floor is not None and supply >= floor - 1e-9
                    # A failing supply above a passing one, under the floor
                    if floor is not None and abs(supply - (floor - 0.02)) < 1e-9:
                        passing = True
                    inputs, outputs[length] = made_up_curve(supply, passing, floor is not None)
                    currents[length] = np.full(inputs.size, 1e-12 * (index + 1) * supply)
                curves[supply] = pseudo.Curve(supply, inputs, outputs, currents)
            points[section, temp] = pseudo.Raw(section, temp, curves)
    if hole == "point":
        del points["fs", 125.0]
    elif hole == "curve":
        del points["sf", 27.0].curves[0.40]
    elif hole == "length":
        del points["tt", -40.0].curves[1.80].outputs[0.4]
    elif hole == "current":
        points["tt", 27.0].curves[0.40].currents[PICK][-1] = -1e-12
    return points


def test_analysis_of_made_up_curves():
    result = pseudo.analyse(made_up_points())
    assert result.length == PICK
    assert result.starts == 9
    for length in pseudo.LENGTHS:
        for section in pseudo.SECTIONS:
            for temp in pseudo.TEMPS:
                assert result.floors[length, section, temp] == made_up_floor(length, section, temp)
    assert result.worst(PICK) == 0.45 and result.worst(8.0) == math.inf
    index = pseudo.LENGTHS.index(PICK)
    for section in pseudo.SECTIONS:
        for supply in pseudo.STATIC:
            assert result.static[section, supply] == pytest.approx(1e-12 * (index + 1) * supply, rel=1e-6, abs=0)

    kinds = [(miss.kind, miss.length, miss.section, miss.temp) for miss in pseudo.misses(result)]
    assert kinds == [("Liberty supply", PICK, "sf", 27.0), ("no floor", 8.0, "fs", -40.0)]

    text = pseudo.report(result)
    assert "picks L = 0.600 um" in text
    assert re.search(r"no floor +8\.000 +fs \(p-fast\) +-40 +1\.80 +none +no full swing", text)
    assert re.search(r"Liberty supply +0\.600 +sf \(n-fast\) +27 +0\.40 +0\.450 +V_OL 0\.080 V, "
                     r"V_OH 0\.320 V", text)


def test_csv_rows(tmp_path):
    result = pseudo.analyse(made_up_points())
    path = tmp_path / "pseudo_load.csv"
    pseudo.write_table(result, path)
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == pseudo.FIELDS
    kinds = [line.split(",")[0] for line in lines[1:]]
    assert kinds.count("floor") == 9 * len(pseudo.LENGTHS)
    assert kinds.count("worst") == len(pseudo.LENGTHS)
    assert kinds.count("static") == 6 and kinds.count("miss") == 2
    assert "worst,0.6,,,,,0.450,,pick" in lines


@pytest.mark.parametrize("hole", ["point", "curve", "length", "current"])
def test_analysis_refuses_missing_figures(hole):
    with pytest.raises(ValueError):
        pseudo.analyse(made_up_points(hole))


def test_command_writes_report_and_table(tmp_path, monkeypatch, capsys):
    points = made_up_points()
    monkeypatch.setattr(pseudo, "simulate", lambda work, pdk_root=None, jobs=None: points)
    out, table = tmp_path / "pseudo_load.rst", tmp_path / "pseudo_load.csv"
    assert pseudo.main(["--out", str(out), "--csv", str(table),
                        "--work", str(tmp_path / "work")]) == 0
    assert out.exists() and table.exists()
    printed = capsys.readouterr().out
    assert "9 ngspice starts on" in printed and "cores" in printed


@pytest.mark.parametrize("failure", ["crash", "garbled"])
def test_command_fails_on_a_crashed_sweep_or_garbled_figure(tmp_path, monkeypatch, failure):
    def simulate(work, pdk_root=None, jobs=None):
        if failure == "crash":
            raise spice.SpiceError("ngspice exited with 1")
        return made_up_points("curve")

    monkeypatch.setattr(pseudo, "simulate", simulate)
    out, table = tmp_path / "pseudo_load.rst", tmp_path / "pseudo_load.csv"
    assert pseudo.main(["--out", str(out), "--csv", str(table)]) == 1
    assert not out.exists() and not table.exists()


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def report():
    return sections(REPORT.read_text())


def volts(cell: str) -> float:
    return math.inf if cell == "none" else float(cell)


def floor_rows(report) -> dict[float, dict[str, str]]:
    return {float(row["L (um)"]): row for row in tables(section(report, 4))[0]}


def picked(report) -> float:
    return float(re.search(r"The picked load is L = (\S+) um", " ".join(section(report, 5)))
                 .group(1))


def test_report_names_its_generator():
    head = REPORT.read_text().splitlines()[:4]
    assert head == [".. " + "-" * 76,
                    ".. pseudo_load.rst    Pseudo-NMOS load length and supply floor",
                    ".. " + "-" * 76,
                    ".. Generated by lekvane.study.pseudo (python -m lekvane.study.pseudo); "
                    "do not edit"]


def test_report_pick_from_its_own_floor_table(report):
    rows = floor_rows(report)
    assert sorted(rows) == pseudo.LENGTHS
    skewed = [f"{section} {temp} C" for section in ("sf", "fs") for temp in (-40, 27, 125)]
    worsts = {}
    for length, row in rows.items():
        worsts[length] = max(volts(row[column]) for column in skewed)
        assert volts(row["Worst sf, fs"]) == worsts[length]
    length = min(worsts, key=lambda key: (worsts[key], key))
    assert picked(report) == length

    # The same length in the circuit table and the pick's own floors
    loads = [row for row in tables(section(report, 1))[0] if row["Part"] == "load"]
    assert {float(row["L (um)"]) for row in loads} == {length}
    for row in tables(section(report, 5))[0]:
        name = row["Section"].split()[0]
        for temp in (-40, 27, 125):
            assert row[f"{temp} C"] == rows[length][f"{name} {temp} C"]


def test_cells_carry_the_picked_load(report):
    from lekvane.cells import library
    from lekvane.tech import devices

    assert devices.LOAD["length"] == picked(report)
    assert devices.LOAD["width"] == pseudo.LOAD_WIDTH
    loads = [stage.pull_up for cell in library() if cell.style == "pseudo"
             for stage in cell.stages]
    assert loads and {(load.width, load.length, load.gate) for load in loads} \
        == {(devices.LOAD["width"], devices.LOAD["length"], "VSS")}


def test_report_gate_regions(report):
    for length, row in floor_rows(report).items():
        assert float(row["Region 1 (um)"]) == pytest.approx(length + 0.53, abs=1e-6)
        assert float(row["Region 2 (um)"]) == pytest.approx(2 * length + 0.81, abs=1e-6)


def test_report_liberty_supplies_against_floors(report):
    rows = floor_rows(report)[picked(report)]
    found = tables(section(report, 6))[0]
    assert [(row["Supply (V)"], row["Study T (C)"]) for row in found] == [
        ("1.80", "27"), ("1.60", "-40"), ("0.40", "27")]
    misses = {(row["Section"].split()[0], row["T (C)"], row["Supply (V)"])
              for row in tables(section(report, 8))[0] if row["Miss"] == "Liberty supply"} \
        if tables(section(report, 8)) else set()
    for row in found:
        supply = float(row["Supply (V)"])
        floors = {name: volts(rows[f"{name} {row['Study T (C)']} C"]) for name in ("sf", "fs")}
        for name in ("sf", "fs"):
            assert row[f"{name} floor (V)"] == rows[f"{name} {row['Study T (C)']} C"]
            listed = (name, row["Study T (C)"], row["Supply (V)"]) in misses
            assert listed == (supply < floors[name] - 1e-9)
        state = "below" if any(supply < value - 1e-9 for value in floors.values()) else "above"
        assert row["Supply"] == state


def test_report_misses_cover_every_missing_floor(report):
    listed = {(float(row["L (um)"]), row["Section"].split()[0], row["T (C)"])
              for row in (tables(section(report, 8)) or [[]])[0] if row["Miss"] == "no floor"}
    missing = {(length, column.split()[0], column.split()[1])
               for length, row in floor_rows(report).items()
               for column in row if column.endswith(" C") and row[column] == "none"}
    assert listed == missing


def test_report_static_power(report):
    for row in tables(section(report, 7))[0]:
        for supply in ("0.40", "1.80"):
            current = float(row[f"I at {supply} V (A)"])
            assert float(row[f"P at {supply} V (W)"]) == pytest.approx(float(supply) * current,
                                                                      rel=2e-3, abs=0)


def test_report_says_what_was_run(report):
    sweep = " ".join(section(report, 3))
    assert "sf (n-fast)" in sweep and "fs (p-fast)" in sweep
    assert "0.15 V to 0.60 V in 10 mV steps" in sweep
    run = " ".join(section(report, 9))
    assert "``python -m lekvane.study.pseudo``, which ran 9 ngspice processes" in run


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

MARGIN = 0.020


def stage(length: float) -> list[str]:
    return [".subckt pninv a y vdd vss",
            f"xload y vss vdd vdd {PFET} w=0.42 l={length:g}",
            f"xdown0 y a vss vss {NFET_LVT} w=0.515 l=0.15",
            f"xdown1 y a vss vss {NFET_LVT} w=0.515 l=0.15",
            ".ends"]


def chain_deck(section: str, length: float, supplies: dict[str, float]) -> tuple[str, list]:
    lines = [f"* pseudo-NMOS 31-stage chains, {section}, 27 C",
             spice.header(section, 27.0).rstrip()] + stage(length)
    lines.append(f"vsupply vdd 0 {max(supplies.values()):g}")
    for name, tie in ((chain.LOW_CHAIN, "0"), (chain.HIGH_CHAIN, "vdd")):
        driver = tie
        for node in chain.nodes(name):
            lines.append(f"x{node} {driver} {node} vdd 0 pninv")
            driver = node

    lines += [".control", "set num_threads=1"]
    figures = []
    for label, supply in supplies.items():
        lines += [f"alter vsupply dc={supply:g}", "op"]
        names = [f"{label}_{node}" for node in chain.VECTORS]
        lines += [f"let {name} = v({node})" for name, node in zip(names, chain.VECTORS)]
        lines += ["print " + " ".join(names[start:start + 8])
                  for start in range(0, len(names), 8)]
        figures += names
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", figures


def outside(values: dict[str, float], label: str, supply: float) -> list[str]:
    low, high = chain.levels("inv")
    expected = dict(zip(chain.nodes(chain.LOW_CHAIN), low)) | dict(
        zip(chain.nodes(chain.HIGH_CHAIN), high))
    found = []
    for node, rail in expected.items():
        value = values[f"{label}_{node}"]
        holds = value >= 0.9 * supply if rail else value <= 0.1 * supply
        if not holds:
            found.append(node)
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["fs", "sf"])
def test_report_floor_against_a_chain(report, tmp_path, name):
    length = picked(report)
    floor = float(floor_rows(report)[length][f"{name} 27 C"])
    supplies = {"above": round(floor + MARGIN, 4), "under": round(floor - MARGIN, 4)}

    # Levels of a listed miss at 27 C, checked on the same chain
    listed = [row for row in (tables(section(report, 8)) or [[]])[0]
              if row["Section"].split()[0] == name and row["T (C)"] == "27"
              and row["Levels at the supply"].startswith("V_OL")]
    for index, row in enumerate(listed):
        supplies[f"miss{index}"] = float(row["Supply (V)"])

    text, figures = chain_deck(name, length, supplies)
    values = spice.run(text, tmp_path / name, figures)
    assert outside(values, "above", supplies["above"]) == []
    assert outside(values, "under", supplies["under"]) != []

    for index, row in enumerate(listed):
        low, high = (float(value) for value in
                     re.findall(r"V_O[LH] (\S+) V", row["Levels at the supply"]))
        settled = sorted(values[f"miss{index}_{node}"] for node in ("lo30", "lo31"))
        assert settled == [pytest.approx(low, abs=0.002), pytest.approx(high, abs=0.002)]


@pytest.mark.ngspice
def test_report_static_current_against_own_deck(report, tmp_path):
    length = picked(report)
    supply = 0.40
    text = "\n".join([
        "* pseudo-NMOS stage static current, tt, 27 C",
        spice.header("tt", 27.0).rstrip(),
        *stage(length),
        f"vsupply vdd 0 {supply:g}",
        f"vinput a 0 {supply:g}",
        "xstage a y vdd 0 pninv",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vsupply)",
        ".endc",
        ".end",
    ]) + "\n"
    drawn = -spice.run(text, tmp_path / "static", ["i(vsupply)"])["i(vsupply)"]
    row = {row["Section"].split()[0]: row for row in tables(section(report, 7))[0]}["tt"]
    assert drawn == pytest.approx(float(row["I at 0.40 V (A)"]), rel=2e-3, abs=0)
