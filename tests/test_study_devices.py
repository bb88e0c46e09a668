# ----------------------------------------------------------------------------
# test_study_devices.py    device study extraction, picks and report
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from lekvane import spice
from lekvane.characterise.model import DIRECTIONS
from lekvane.study import devices
from lekvane.tech.devices import NFET, NFET_LVT, PFET, UNIT
from report_tables import section, sections, tables

REPORT = Path(__file__).resolve().parents[1] / "doc" / "reports" / "devices.rst"

VDD    = 0.30
WINDOW = (-0.10, -0.05)


def exponential(gates, slope_mv, start=1e-12, polarity=1):
    return [polarity * start * 10 ** ((gate - gates[0]) / (slope_mv / 1000)) for gate in gates]


def bent(gates, slope_mv, bend_at, bent_mv, start=1e-12):
    """Exponential of one slope up to bend_at and of another above it."""
    currents = []
    for gate in gates:
        below = min(gate, bend_at) - gates[0]
        above = max(gate - bend_at, 0.0)
        currents.append(start * 10 ** (below / (slope_mv / 1000) + above / (bent_mv / 1000)))
    return currents


# ----------------------------------------------------------------------------
# Sweep grid
# ----------------------------------------------------------------------------

def test_gates_cover_window_and_swing():
    assert devices.WINDOW == WINDOW
    assert devices.GATES[0] == WINDOW[0] and devices.GATES[-1] == VDD
    assert len(devices.GATES) == 81
    assert {WINDOW[1], 0.0} <= set(devices.GATES)
    assert devices.LENGTHS == [0.15, 0.155, 0.16, 0.165, 0.17, 0.175, 0.18, 0.185, 0.19,
                               0.195, 0.2, 0.25, 0.3]


def test_devices_at_slice_sizes():
    found = {device.model: (device.width, device.length) for device in devices.DEVICES}
    assert found == {NFET: (0.42, 0.15),
                     NFET_LVT: (UNIT["n_width"], UNIT["n_length"]),
                     PFET: (UNIT["p_width"], UNIT["p_length"])}
    assert (UNIT["n_width"], UNIT["p_width"], UNIT["p_length"]) == (0.515, 0.42, 0.155)


# ----------------------------------------------------------------------------
# Slope
# ----------------------------------------------------------------------------

def test_slope_of_known_exponential():
    # Tenfold every 90 mV: 50 mV of window is 0.5556 decades, 50 / 0.5556 = 90
    gates = devices.GATES
    assert devices.slope(gates, exponential(gates, 90.0)) == pytest.approx(90.0, rel=1e-9, abs=0)
    assert devices.slope(gates, exponential(gates, 90.0, polarity=-1), -1) == \
        pytest.approx(90.0, rel=1e-9, abs=0)


def test_slope_ignores_a_bend_just_past_either_edge():
    gates = devices.steps(-0.15, 0.30, 0.005)
    above = bent(gates, 90.0, WINDOW[1], 160.0)
    assert devices.slope(gates, above) == pytest.approx(90.0, rel=1e-9, abs=0)

    # Steeper below the window, bending into 90 mV/decade at its lower edge
    below = [1e-12 * 10 ** ((gate - WINDOW[0]) / 0.09) if gate >= WINDOW[0]
             else 1e-12 * 10 ** ((gate - WINDOW[0]) / 0.05) for gate in gates]
    assert devices.slope(gates, below) == pytest.approx(90.0, rel=1e-9, abs=0)


def test_slope_refuses_a_bend_just_inside_the_edge():
    gates = devices.GATES
    with pytest.raises(ValueError, match="not subthreshold"):
        devices.slope(gates, bent(gates, 90.0, WINDOW[1] - 0.005, 160.0))


@pytest.mark.parametrize("factor, passes", [(1.099, True), (1.101, False), (1.0 / 1.101, False)])
def test_slope_spread_limit(factor, passes):
    gates = devices.GATES
    middle = -0.075
    currents = bent(gates, 90.0, middle, 90.0 * factor)
    if passes:
        devices.slope(gates, currents)
    else:
        with pytest.raises(ValueError, match="not subthreshold"):
            devices.slope(gates, currents)


@pytest.mark.parametrize("currents", [
    # Square law from a threshold below the window
    [1e-6 * (gate + 0.2) ** 2 for gate in devices.GATES],
    # Flat, falling, and zero
    [1e-12 for _ in devices.GATES],
    [1e-12 * 10 ** (-gate / 0.09) for gate in devices.GATES],
    [0.0 for _ in devices.GATES],
])
def test_sweep_with_no_subthreshold_region(currents):
    with pytest.raises(ValueError):
        devices.slope(devices.GATES, currents)


def test_slope_refuses_wrong_sign_or_short_sweep():
    gates = devices.GATES
    with pytest.raises(ValueError, match="sign"):
        devices.slope(gates, exponential(gates, 90.0), polarity=-1)
    with pytest.raises(ValueError, match="no point"):
        devices.slope(gates[15:], exponential(gates[15:], 90.0))
    with pytest.raises(ValueError):
        devices.slope(gates, exponential(gates, 90.0)[:-1])


def test_local_slopes_in_both_orders():
    gates = [0.0, 0.1, 0.2]
    for first, second in ((60.0, 120.0), (120.0, 60.0)):
        currents = [1.0, 10 ** (100 / first), 10 ** (100 / first + 100 / second)]
        assert sorted(devices.local_slopes(gates, currents)) == \
            [pytest.approx(60.0, rel=1e-6, abs=0), pytest.approx(120.0, rel=1e-6, abs=0)]


def test_swing_slopes():
    gates = devices.GATES
    low, high = devices.swing_slopes(gates, bent(gates, 80.0, 0.15, 130.0))
    assert (low, high) == (pytest.approx(80.0, rel=1e-6, abs=0), pytest.approx(130.0, rel=1e-6, abs=0))


# ----------------------------------------------------------------------------
# DIBL and currents
# ----------------------------------------------------------------------------

def drains(eta, slope_mv=90.0, polarity=1):
    """Sweeps at 0.05 V and 0.30 V whose gate drive at one current differs by eta x 0.25 V."""
    gates = devices.GATES

    def at(drain):
        return [polarity * 1e-12 * 10 ** ((gate + eta * drain) / (slope_mv / 1000))
                for gate in gates]

    return gates, at(0.05), at(0.30)


@pytest.mark.parametrize("eta, slope_mv", [(0.08, 90.0), (0.0, 90.0), (0.12, 70.0), (0.19, 120.0)])
def test_dibl_of_known_shift(eta, slope_mv):
    # A shift of eta x 0.25 V over 0.25 V is eta x 1000 mV/V
    gates, low, high = drains(eta, slope_mv)
    assert devices.dibl(gates, low, high) == pytest.approx(eta * 1000, abs=1e-6)


def test_dibl_of_pfet():
    gates, low, high = drains(0.06, 100.0, polarity=-1)
    assert devices.dibl(gates, low, high, -1) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("eta", [0.201, -0.001])
def test_dibl_outside_window(eta):
    # 0.201 x 0.25 V moves the crossing just past the 50 mV window
    gates, low, high = drains(eta)
    with pytest.raises(ValueError, match="not reached inside the window"):
        devices.dibl(gates, low, high)


def test_dibl_just_inside_window():
    gates, low, high = drains(0.199)
    assert devices.dibl(gates, low, high) == pytest.approx(199.0, abs=1e-6)


def test_on_current_and_signs():
    gates = devices.GATES
    currents = exponential(gates, 90.0, polarity=-1)
    assert devices.on_current(gates, currents, -1) == pytest.approx(abs(currents[-1]), rel=1e-6, abs=0)
    assert devices.current(-2e-12, -1) == 2e-12
    for value, polarity in ((2e-12, -1), (-2e-12, 1), (0.0, 1), (float("nan"), 1), ("1e-12x", 1),
                            (None, 1)):
        with pytest.raises(ValueError):
            devices.current(value, polarity)


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratios, expected", [
    ({"sf": 0.01, "fs": 50.0}, "sf"),
    ({"fs": 50.0, "sf": 0.01}, "sf"),
    ({"sf": 0.05, "fs": 50.0}, "fs"),
    ({"fs": 50.0, "sf": 0.05}, "fs"),
    ({"tt": 1.04, "ss": 0.97}, "tt"),
    ({"ss": 0.95, "tt": 1.04}, "ss"),
])
def test_most_skewed_in_both_orders(ratios, expected):
    assert devices.most_skewed(ratios) == expected


@pytest.mark.parametrize("ratios", [{}, {"sf": 0.0}, {"sf": float("nan")}, {"sf": -1.0}])
def test_most_skewed_refuses_empty_or_garbled(ratios):
    with pytest.raises(ValueError):
        devices.most_skewed(ratios)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_extreme_in_both_orders(values):
    assert devices.extreme(values, least=True) == "a"
    assert devices.extreme(values, least=False) == "b"
    with pytest.raises(ValueError):
        devices.extreme({}, least=True)


def test_direction_in_both_orders():
    assert devices.direction(0.5, 1.0) == "n-fast"
    assert devices.direction(2.0, 1.0) == "p-fast"
    assert devices.direction(1.0, 1.0) == "none"


@pytest.mark.parametrize("change", [0.0, 0.0099])
def test_gmin_change_inside_limit(change):
    devices.check_gmin({"pfet_01v8": change, "nfet_01v8": 0.0})


@pytest.mark.parametrize("change", [0.01, 0.0101, float("nan")])
@pytest.mark.parametrize("order", [0, 1])
def test_gmin_change_at_or_past_limit(change, order):
    changes = [("nfet_01v8", 0.0), ("pfet_01v8", change)]
    with pytest.raises(ValueError, match="gmin"):
        devices.check_gmin(dict(changes[::-1] if order else changes))


def test_gmin_rerun_must_hold_currents():
    with pytest.raises(ValueError):
        devices.check_gmin({})
    assert devices.relative_change(2e-12, 2.02e-12) == pytest.approx(0.01, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        devices.relative_change(0.0, 1e-12)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_decks_pass_the_guard(kit, tmp_path):
    for section, temp in ((devices.TYPICAL, devices.ROOM), ("fs", -40.0)):
        text, figures = devices.deck(section, temp, kit)
        spice.check_deck(spice.DECK, text, tmp_path)
        assert "set num_threads=1" in text.splitlines()
        assert f".temp {temp:g}" in text.splitlines()
        assert len(figures) == len(set(figures))


def test_room_deck_holds_lengths_and_rerun(kit):
    text, figures = devices.deck("tt", 27.0, kit)
    lines = text.splitlines()
    assert "option gmin=1e-16" in lines
    assert lines.index("option gmin=1e-16") > lines.index(f"wrdata {devices.SWEEP} "
                                                          + " ".join(devices.sweep_columns()))
    assert "xpfet_0300 d_pfet_0300 gp s_pfet_0300 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.155" \
        in lines
    assert "vd_pfet_0300 d_pfet_0300 0 -0.3" in lines
    assert "xnlvt_1800 d_nlvt_1800 g s_nlvt_1800 0 sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15" \
        in lines
    assert "xlen_pfet_0155 dl_pfet gl_pfet s_len_pfet_0155 0 sky130_fd_pr__pfet_01v8 " \
           "w=0.42 l=0.155" in lines
    assert "dc vg -0.1 0.3 0.005" in lines
    assert {"lowgmin_pfet", "i(vs_len_nlvt_0300)"} <= set(figures)
    assert len(figures) == 9 + 2 * 13 + 3

    text, figures = devices.deck("ss", 125.0, kit)
    assert "option gmin=1e-16" not in text.splitlines() and "len_" not in text
    assert len(figures) == 9


# ----------------------------------------------------------------------------
# Jobs against a stand-in ngspice
# ----------------------------------------------------------------------------

FAKE = r'''#!{python}
import math, os, re
mode = os.environ.get("FAKE_MODE", "good")
deck = open("deck.sp").read()
temp = re.search(r"^\.temp (\S+)", deck, re.M).group(1)
names = [name for line in deck.splitlines() if line.startswith("print ")
         for name in line.split()[1:]]
if mode == "error":
    print("Error: unknown subckt: sky130_fd_pr__pfet_01v8")
if mode != "silent":
    print(f"Doing analysis at TEMP = {{'45.0' if mode == 'temp' else temp}} and TNOM = 27")
    for name in names:
        value = "1.0e-12x" if mode == "figure" else ("-1e-12" if "pfet" in name else "1e-12")
        print(f"{{name}} = {{value}}")
columns = re.search(r"^wrdata \S+ (.*)$", deck, re.M).group(1).split()
if mode not in ("silent", "nosweep"):
    with open("sweep.txt", "w") as stream:
        if mode != "empty":
            stream.write(" v-sweep " + " ".join(columns) + "\n")
        if mode not in ("empty", "header"):
            for step in range(81):
                gate = -0.1 + 0.005 * step
                values = [(-1 if "pfet" in name else 1) * 1e-12 * 10 ** (gate / 0.09)
                          for name in columns]
                if mode == "garbled" and step == 40:
                    values[2] = "nan"
                if mode == "short" and step == 40:
                    values = values[:-1]
                stream.write(f"{{gate:.8e}} " + " ".join(str(value) for value in values) + "\n")
'''


@pytest.fixture
def fake_ngspice(tool):
    return tool("ngspice", FAKE.format(python=sys.executable))


def test_job_reads_stand_in_output(fake_ngspice, kit, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    raw = devices.run_point("ss", -40.0, tmp_path, kit)
    assert raw.figures["i(vs_pfet_0300)"] == -1e-12
    assert list(raw.sweeps) == devices.sweep_columns()
    row = devices.measure(raw, devices.PULL_UP)
    assert row.slope == pytest.approx(90.0, rel=1e-6, abs=0) and row.off == 1e-12


@pytest.mark.parametrize("mode, error", [
    ("silent", spice.SpiceError),
    ("error", spice.SpiceError),
    ("figure", spice.SpiceError),
    ("temp", ValueError),
    ("nosweep", ValueError),
    ("empty", ValueError),
    ("header", ValueError),
    ("garbled", ValueError),
    ("short", ValueError),
])
def test_job_fails_on_missing_empty_or_garbled_output(fake_ngspice, kit, tmp_path, monkeypatch,
                                                      mode, error):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(error):
        devices.run_point("ss", -40.0, tmp_path, kit)


def test_job_never_reads_an_old_sweep(fake_ngspice, kit, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    devices.run_point("ss", -40.0, tmp_path, kit)
    monkeypatch.setenv("FAKE_MODE", "nosweep")
    with pytest.raises(ValueError, match="cannot be read"):
        devices.run_point("ss", -40.0, tmp_path, kit)


def write_sweep(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


@pytest.mark.parametrize("case", ["grid", "order", "text"])
def test_read_sweep_refuses_wrong_grid_or_names(tmp_path, case):
    names = ["i(vs_a)", "i(vs_b)"]
    gates = devices.GATES if case != "grid" else devices.GATES[:-1]
    header = ["v-sweep"] + (names[::-1] if case == "order" else names)
    rows = [[f"{gate:.8e}", "1e-12", "2e-12"] for gate in gates]
    if case == "text":
        rows[3][1] = "1e-12x"
    with pytest.raises(ValueError):
        devices.read_sweep(write_sweep(tmp_path / "sweep.txt", header, rows), names)


# ----------------------------------------------------------------------------
# Whole analysis on made-up currents
# ----------------------------------------------------------------------------

N_SCALE    = {"tt": 1.0, "ss": 0.2, "ff": 5.0, "sf": 8.0, "fs": 0.1}
P_SCALE    = {"tt": 1.0, "ss": 0.25, "ff": 4.0, "sf": 0.06, "fs": 9.0}
TEMP_SCALE = {-40.0: 0.01, 27.0: 1.0, 125.0: 50.0}
SLOPE      = {"nfet": 80.0, "nlvt": 90.0, "pfet": 100.0}   # mV/decade
ETA        = {"nfet": 0.10, "nlvt": 0.08, "pfet": 0.06}
ON         = {"nfet": 2e-11, "nlvt": 4e-10, "pfet": 8e-10}  # A at tt, 27 C


def made_up_current(device, section, temp, gate, drain):
    scale = (P_SCALE if device.polarity < 0 else N_SCALE)[section] * TEMP_SCALE[temp]
    exponent = (gate - VDD + ETA[device.key] * (drain - VDD)) / (SLOPE[device.key] / 1000)
    return device.polarity * ON[device.key] * scale * 10 ** exponent


def made_up_points(gmin_factor=1.0):
    points = {}
    for section in devices.SECTIONS:
        for temp in devices.TEMPS:
            figures, sweeps = {}, {}
            for device in devices.DEVICES:
                for drain in devices.DRAINS:
                    figures[f"i({devices.lead(device, drain)})"] = made_up_current(
                        device, section, temp, 0.0, drain)
                for drain in (devices.DIBL_DRAIN, VDD):
                    sweeps[f"i({devices.lead(device, drain)})"] = np.array([
                        made_up_current(device, section, temp, gate, drain)
                        for gate in devices.GATES])
            if devices.is_room(section, temp):
                for device in devices.SWEPT:
                    for length in devices.LENGTHS:
                        figures[f"i({devices.length_lead(device, length)})"] = (
                            device.polarity * ON[device.key] * math.exp(-30 * (length - 0.15)))
                for device in devices.DEVICES:
                    factor = gmin_factor if device == devices.PULL_UP else 1.0
                    figures[devices.low_name(device)] = (
                        figures[f"i({devices.lead(device, VDD)})"] * factor)
            points[section, temp] = devices.Raw(section, temp, figures,
                                                np.array(devices.GATES), sweeps)
    return points


def test_analysis_of_made_up_currents():
    result = devices.analyse(made_up_points())
    assert len(result.rows) == 45
    for row in result.rows:
        key = row.device.key
        assert row.slope == pytest.approx(SLOPE[key], rel=1e-6, abs=0)
        assert row.dibl == pytest.approx(ETA[key] * 1000, rel=1e-6, abs=0)
        assert row.swing == (pytest.approx(SLOPE[key], rel=1e-6, abs=0),) * 2
        scale = (P_SCALE if row.device.polarity < 0 else N_SCALE)[row.section] \
            * TEMP_SCALE[row.temp]
        assert row.on == pytest.approx(ON[key] * scale, rel=1e-9, abs=0)
        assert row.off == pytest.approx(ON[key] * scale * 10 ** (-0.3 / (SLOPE[key] / 1000)), rel=1e-6, abs=0)

    # 0.42 um x 8e-10 A / 2e-11 A
    assert result.balance_width == pytest.approx(16.8, rel=1e-6, abs=0)
    for temp in devices.TEMPS:
        assert result.directions(temp, "unit_down") == {
            "ss": "p-fast", "ff": "n-fast", "sf": "n-fast", "fs": "p-fast"}
        assert result.ratios(temp, "unit_down")["tt"] == pytest.approx(1.0, rel=1e-6, abs=0)

        # |ln(0.06 / 8)| = 4.89 against ln(9 / 0.1) = 4.50
        assert devices.most_skewed(result.ratios(temp, "unit_down")) == "sf"
    assert all(reference == rerun for reference, rerun in result.gmin.values())

    text = devices.report(result)
    assert "16.80 um wide" in text
    assert "agrees with the names of the sections (sf n-fast and fs p-fast)" in text


def test_report_names_a_departure_from_the_expected_direction():
    # A pull-up 1e4 times stronger turns sf from a ratio of 0.0075 to 75
    points = made_up_points()
    for temp in devices.TEMPS:
        sweeps = points["sf", temp].sweeps
        for drain in (devices.DIBL_DRAIN, VDD):
            sweeps[f"i({devices.lead(devices.PULL_UP, drain)})"] *= 1e4
    text = devices.report(devices.analyse(points))
    assert "departs from the names of the sections" in text
    assert "sf is p-fast at -40 C" in text


def test_csv_rows(tmp_path):
    result = devices.analyse(made_up_points())
    path = tmp_path / "devices.csv"
    devices.write_table(result, path)
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == devices.FIELDS
    kinds = [line.split(",")[0] for line in lines[1:]]
    assert kinds.count("device") == 45
    assert kinds.count("length") == 2 * 13
    assert kinds.count("ratio_unit") == kinds.count("ratio_nfet") == 15


@pytest.mark.parametrize("factor, code", [(1.0099, 0), (0.9901, 0), (1.0101, 1), (0.9899, 1)])
def test_command_writes_nothing_past_gmin_limit(tmp_path, monkeypatch, factor, code):
    points = made_up_points(factor)
    monkeypatch.setattr(devices, "simulate", lambda work, pdk_root=None, jobs=None: points)
    out, table = tmp_path / "devices.rst", tmp_path / "devices.csv"
    assert devices.main(["--out", str(out), "--csv", str(table),
                         "--work", str(tmp_path / "work")]) == code
    assert out.exists() is (code == 0) and table.exists() is (code == 0)


def test_command_fails_on_a_crashed_sweep(tmp_path, monkeypatch):
    def crash(work, pdk_root=None, jobs=None):
        raise spice.SpiceError("ngspice exited with 1")

    monkeypatch.setattr(devices, "simulate", crash)
    out = tmp_path / "devices.rst"
    assert devices.main(["--out", str(out), "--csv", str(tmp_path / "devices.csv")]) == 1
    assert not out.exists()


@pytest.mark.parametrize("damage", ["point", "figure", "sweep", "length", "lowgmin", "sign"])
def test_analysis_refuses_missing_or_garbled_figures(damage):
    points = made_up_points()
    room = points["tt", 27.0]
    if damage == "point":
        del points["fs", 125.0]
    elif damage == "figure":
        del points["sf", -40.0].figures["i(vs_nlvt_1800)"]
    elif damage == "sweep":
        del points["ff", 27.0].sweeps["i(vs_pfet_0050)"]
    elif damage == "length":
        del room.figures["i(vs_len_pfet_0155)"]
    elif damage == "lowgmin":
        room.figures["lowgmin_nfet"] = float("nan")
    else:
        room.sweeps["i(vs_pfet_0300)"] = -room.sweeps["i(vs_pfet_0300)"]
    with pytest.raises(ValueError):
        devices.analyse(points)


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def report():
    return sections(REPORT.read_text())


def widths(report) -> dict[str, float]:
    return {row["Device"].removeprefix("sky130_fd_pr__"): float(row["W (um)"])
            for row in tables(section(report, 1))[0]}


def device_rows(report) -> dict[tuple[str, str, float], dict[str, str]]:
    return {(row["Device"], row["Section"], float(row["T (C)"])): row
            for row in tables(section(report, 3))[0]}


def balance_rows(report) -> dict[tuple[str, float], dict[str, str]]:
    return {(row["Section"], float(row["T (C)"])): row for row in tables(section(report, 6))[0]}


def test_report_names_its_generator():
    head = REPORT.read_text().splitlines()[:4]
    assert head == [".. " + "-" * 76, ".. devices.rst    Slice device currents, slope and skew",
                    ".. " + "-" * 76, ".. Generated by lekvane.study.devices "
                    "(python -m lekvane.study.devices); do not edit"]


def test_report_covers_every_point(report):
    rows = device_rows(report)
    assert set(rows) == {(device, section, temp)
                         for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
                         for section in ("tt", "ss", "ff", "sf", "fs")
                         for temp in (-40.0, 27.0, 125.0)}
    assert widths(report) == {"nfet_01v8": 0.42, "nfet_01v8_lvt": 0.515, "pfet_01v8": 0.42}
    conditions = " ".join(section(report, 2))
    assert "from -0.10 V to -0.05 V" in conditions
    assert "ran 15 ngspice processes" in conditions


def test_report_skew_directions_of_sf_and_fs(report):
    rows = balance_rows(report)
    for temp in (-40.0, 27.0, 125.0):
        assert rows["sf", temp]["Direction unit"] == "n-fast"
        assert rows["fs", temp]["Direction unit"] == "p-fast"
        for section, direction in DIRECTIONS.items():
            assert rows[section, temp]["Direction unit"] == direction


def test_report_directions_follow_the_ratios(report):
    rows = balance_rows(report)
    for (name, temp), row in rows.items():
        for kind in ("unit", "nfet_01v8"):
            typical = float(rows["tt", temp][f"Ratio {kind}"])
            if name == "tt":
                assert row[f"Direction {kind}"] == "reference"
            else:
                expected = "n-fast" if float(row[f"Ratio {kind}"]) < typical else "p-fast"
                assert row[f"Direction {kind}"] == expected

    named = {row["Section"]: row for row in tables(section(report, 6))[1]}
    for name in ("ss", "ff", "sf", "fs"):
        found = {rows[name, temp]["Direction unit"] for temp in (-40.0, 27.0, 125.0)}
        if len(found) == 1:
            assert named[name]["Unit as built"] == found.pop()


def test_report_per_um_currents(report):
    width = widths(report)
    for (device, _, _), row in device_rows(report).items():
        for total, per_um in (("I_off 0.30 V (A)", "I_off 0.30 V (A/um)"),
                              ("I_off 1.80 V (A)", "I_off 1.80 V (A/um)"),
                              ("I_on (A)", "I_on (A/um)")):
            assert float(row[per_um]) == pytest.approx(float(row[total]) / width[device],
                                                       rel=2e-3, abs=0)

    for row in tables(section(report, 5))[0]:
        for device in ("pfet_01v8", "nfet_01v8_lvt"):
            assert float(row[f"{device} (A/um)"]) == pytest.approx(
                float(row[f"{device} (A)"]) / width[device], rel=2e-3, abs=0)


def test_report_length_sweep_meets_device_table(report):
    rows = {float(row["L (um)"]): row for row in tables(section(report, 5))[0]}
    assert sorted(rows) == devices.LENGTHS
    on = {device: device_rows(report)[device, "tt", 27.0]["I_on (A)"]
          for device in ("pfet_01v8", "nfet_01v8_lvt")}
    assert rows[UNIT["p_length"]]["pfet_01v8 (A)"] == on["pfet_01v8"]
    assert rows[UNIT["n_length"]]["nfet_01v8_lvt (A)"] == on["nfet_01v8_lvt"]

    drop = re.search(r"falls by (\S+) % ", " ".join(section(report, 5)))
    direct = 1 - float(rows[0.155]["pfet_01v8 (A)"]) / float(rows[0.15]["pfet_01v8 (A)"])
    assert float(drop.group(1)) == pytest.approx(direct * 100, abs=0.1)


def test_report_ratios_and_balancing_width(report):
    devices_at = device_rows(report)
    width = widths(report)
    stated = re.search(r"That pull-down is (\S+) um wide", " ".join(section(report, 6)))
    balance = float(stated.group(1))
    on = {key: float(row["I_on (A)"]) for key, row in devices_at.items()}
    direct = width["nfet_01v8"] * on["pfet_01v8", "tt", 27.0] / on["nfet_01v8", "tt", 27.0]
    assert balance == pytest.approx(direct, abs=0.006)

    for (name, temp), row in balance_rows(report).items():
        pull_up = float(row["I_pu (A)"])
        assert pull_up == pytest.approx(UNIT["p_fingers"] * on["pfet_01v8", name, temp],
                                        rel=1e-3, abs=0)
        unit_down = float(row["I_pd unit (A)"])
        assert unit_down == pytest.approx(UNIT["n_fingers"] * on["nfet_01v8_lvt", name, temp],
                                          rel=1e-3, abs=0)
        nfet_down = float(row["I_pd nfet_01v8 (A)"])
        assert nfet_down == pytest.approx(direct * on["nfet_01v8", name, temp] / 0.42, rel=2e-3, abs=0)
        assert float(row["Ratio unit"]) == pytest.approx(pull_up / unit_down, rel=2e-3, abs=0)
        assert float(row["Ratio nfet_01v8"]) == pytest.approx(pull_up / nfet_down, rel=2e-3, abs=0)
    assert float(balance_rows(report)["tt", 27.0]["Ratio nfet_01v8"]) == pytest.approx(1.0, rel=1e-6, abs=0)


def test_report_most_skewed_sections(report):
    rows = balance_rows(report)
    for row in tables(section(report, 6))[2]:
        temp = float(row["T (C)"])
        for kind, column in (("unit", "Unit as built"), ("nfet_01v8", "nfet_01v8 pull-down")):
            ratios = {name: float(rows[name, temp][f"Ratio {kind}"])
                      for name in ("tt", "ss", "ff", "sf", "fs")}
            worst = max(ratios, key=lambda name: abs(math.log(ratios[name])))
            assert row[column] == worst
            assert row[f"Ratio {kind}"] == rows[worst, temp][f"Ratio {kind}"]


def test_report_swing_extremes(report):
    rows = device_rows(report)
    for row in tables(section(report, 4))[0]:
        device = row["Device"]
        ratios = {f"{name}, {temp:g} C": float(values["I_on (A)"])
                  / float(values["I_off 0.30 V (A)"])
                  for (owner, name, temp), values in rows.items() if owner == device}
        weakest = min(ratios, key=ratios.get)
        value, where = row["Least I_on / I_off"].split(" at ")
        assert where == weakest
        assert float(value) == pytest.approx(ratios[weakest], rel=2e-3, abs=0)
        assert float(row["Least slope (mV/dec)"].split()[0]) \
            <= float(row["Greatest slope (mV/dec)"].split()[0])


def test_report_gmin_rerun(report):
    rows = tables(section(report, 7))[0]
    assert [row["Device"] for row in rows] == ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]
    devices_at = device_rows(report)
    for row in rows:
        reference, rerun = float(row["gmin 1e-15 S (A)"]), float(row["gmin 1e-16 S (A)"])
        assert abs(rerun / reference - 1) < 0.01
        assert float(row["Relative change"]) == pytest.approx(abs(rerun / reference - 1),
                                                              abs=1e-6)
        assert float(devices_at[row["Device"], "tt", 27.0]["I_off 0.30 V (A)"]) == \
            pytest.approx(reference, rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_report_pfet_against_own_deck(report, tmp_path):
    # Source and body on a 0.30 V rail and the drain at ground, unlike the study
    text = "\n".join([
        "* pfet_01v8 off current and slope at tt, 27 C",
        spice.header("tt", 27).rstrip(),
        "vdd vdd 0 0.3",
        "vsource vdd s 0",
        "vgate g 0 0.3",
        "xp 0 g s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.155",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "print i(vsource)",
        "dc vgate 0.35 0.40 0.005",
        "wrdata hand.txt i(vsource)",
        ".endc",
        ".end",
    ]) + "\n"
    folder = tmp_path / "run"
    off = spice.run(text, folder, ["i(vsource)"])["i(vsource)"]
    data = np.loadtxt(folder / "hand.txt")
    drive = VDD - data[:, 0]
    fit = 1000 * np.polyfit(np.log10(data[:, 1]), drive, 1)[0]

    row = device_rows(report)["pfet_01v8", "tt", 27.0]
    assert off == pytest.approx(float(row["I_off 0.30 V (A)"]), rel=2e-3, abs=0)
    assert fit == pytest.approx(float(row["S (mV/dec)"]), abs=0.2)
