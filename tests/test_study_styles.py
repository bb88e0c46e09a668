# ----------------------------------------------------------------------------
# test_study_styles.py    CMOS and pseudo-NMOS study and its report
# ----------------------------------------------------------------------------

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from lekvane import spice
from lekvane.characterise import kit as bench
from lekvane.study import styles
from lekvane.study.styles import Margins, NoSwing, Timing
from report_tables import section, sections, tables

ROOT      = Path(__file__).resolve().parents[1]
REPORTS   = ROOT / "doc" / "reports"
REPORT    = REPORTS / "styles.rst"
EXTRACTED = ROOT / "build" / "extracted"
INV       = "lekvane__inv_1"
PNINV     = "lekvane__pninv_1"

# ----------------------------------------------------------------------------
# Transfer curve
# ----------------------------------------------------------------------------

def tanh_curve(supply=0.20, slope=40.0, inverting=True):
    """A curve of peak gain supply * slope / 2 about half the supply, with its unity-gain
    points at half the supply -+ acosh(sqrt(supply * slope / 2)) / slope."""
    vin = styles.sweep_points(supply)
    swing = np.tanh(slope * (vin - supply / 2))
    vout = supply / 2 * (1 - swing) if inverting else supply / 2 * (1 + swing)
    offset = math.acosh(math.sqrt(supply * slope / 2)) / slope
    return vin, vout, (supply / 2 - offset, supply / 2 + offset)


@pytest.mark.parametrize("inverting", [True, False])
def test_unity_gain_points_of_a_known_curve(inverting):
    vin, vout, expected = tanh_curve(inverting=inverting)
    found = styles.unity_points(vin, vout, inverting)
    assert found == pytest.approx(expected, abs=2e-5)


def test_margins_of_a_known_curve():
    vin, vout, (v_il, v_ih) = tanh_curve()
    found = styles.margins(vin, vout, 0.20, True)
    assert found.v_oh == pytest.approx(vout[0]) and found.v_ol == pytest.approx(vout[-1])
    assert found.low == pytest.approx(v_il - vout[-1], abs=2e-5)
    assert found.high == pytest.approx(vout[0] - v_ih, abs=2e-5)

    # A buffer takes V_OL at its low input
    vin, vout, _ = tanh_curve(inverting=False)
    found = styles.margins(vin, vout, 0.20, False)
    assert found.v_ol == pytest.approx(vout[0]) and found.v_oh == pytest.approx(vout[-1])


def piecewise(gains, supply=0.20, start=0.19):
    """A falling curve whose gain between neighbouring points is given in runs of
    (count, gain), the last run filling the sweep."""
    vin = styles.sweep_points(supply)
    steps = []
    for count, gain in gains:
        steps += [gain] * count
    steps += [gains[-1][1]] * (vin.size - 1 - len(steps))
    vout = start - np.concatenate(([0.0], np.cumsum(steps) * styles.SWEEP_STEP))
    return vin, vout


def test_curve_without_unity_gain_is_reported_not_invented():
    vin, vout = piecewise([(200, 0.6)])
    found = styles.margins(vin, vout, 0.20, True)
    assert isinstance(found, NoSwing) and "peaks at 0.600" in found.reason


@pytest.mark.parametrize("gain, swings", [(0.999, False), (1.001, True)])
def test_gain_just_either_side_of_one(gain, swings):
    vin, vout = piecewise([(80, 0.5), (40, gain), (80, 0.5)])
    found = styles.unity_points(vin, vout, True)
    assert isinstance(found, tuple) == swings


def test_unity_point_between_middles_is_interpolated():
    vin, vout = piecewise([(80, 0.5), (40, 2.0), (80, 0.5)])
    v_il, v_ih = styles.unity_points(vin, vout, True)

    # Gains 0.5 and 2 at middles 0.0795 and 0.0805 V pass 1 a third of the way
    assert v_il == pytest.approx(0.0795 + 0.001 / 3, abs=1e-12)
    assert v_ih == pytest.approx(0.1195 + 0.001 * 2 / 3, abs=1e-12)


def test_curve_steep_at_its_end_has_no_unity_point_there():
    vin, vout = piecewise([(150, 0.5), (50, 1.5)], start=0.199)
    found = styles.unity_points(vin, vout, True)
    assert isinstance(found, NoSwing) and "high end" in found.reason


def test_outermost_unity_points_are_taken():
    vin, vout = piecewise([(40, 0.2), (10, 1.5), (20, 0.5), (10, 1.5), (120, 0.2)])
    v_il, v_ih = styles.unity_points(vin, vout, True)
    assert 0.039 < v_il < 0.041 and 0.079 < v_ih < 0.081


@pytest.mark.parametrize("low, high, expected", [
    (0.04, 0.07, ("low", 0.04)),
    (0.07, 0.04, ("high", 0.04)),
])
def test_worst_margin_in_both_orders(low, high, expected):
    assert styles.worst_margin(low, high) == expected
    margins = Margins(0.20, v_oh=0.20, v_ol=0.0, v_il=low, v_ih=0.20 - high)
    assert margins.worst == pytest.approx(expected)
    assert margins.share == pytest.approx(0.04 / 0.20)


@pytest.mark.parametrize("value", [math.nan, None, "0.1"])
def test_garbled_margin_fails(value):
    with pytest.raises(ValueError):
        styles.worst_margin(value, 0.05)


@pytest.mark.parametrize("damage", ["short", "nan", "falling", "mismatch"])
def test_garbled_curve_fails(damage):
    vin, vout, _ = tanh_curve()
    if damage == "short":
        vin, vout = vin[:2], vout[:2]
    elif damage == "nan":
        vout = vout.copy()
        vout[50] = math.nan
    elif damage == "falling":
        vin = vin[::-1]
    else:
        vout = vout[:-1]
    with pytest.raises(ValueError):
        styles.margins(vin, vout, 0.20, True)


def test_curve_off_the_supply_fails():
    vin, vout, _ = tanh_curve()
    with pytest.raises(ValueError, match="not over the supply"):
        styles.margins(vin, vout, 0.25, True)


def write_curve(path, supply=0.20, rows=None, head="v-sweep v(y) i(vdd_dut)"):
    vin, vout, _ = tanh_curve(supply)
    lines = [head] + [f"{a:.9e} {b:.9e} {-1e-12:.9e}" for a, b in zip(vin, vout)]
    if rows is not None:
        lines = [head] + rows
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_curve_of_a_written_sweep(tmp_path):
    vin, vout, current = styles.read_curve(write_curve(tmp_path / "curve.txt"), 0.20)
    assert vin.size == 201 and current[0] == pytest.approx(1e-12)
    assert vout[0] == pytest.approx(tanh_curve()[1][0])


@pytest.mark.parametrize("damage", ["missing", "empty", "header", "short row", "word", "nan",
                                    "grid", "end"])
def test_missing_or_garbled_sweep_fails(tmp_path, damage):
    path = tmp_path / "curve.txt"
    good = path.parent / "good.txt"
    write_curve(good)
    rows = good.read_text().splitlines()[1:]
    if damage == "missing":
        pass
    elif damage == "empty":
        path.write_text("\n")
    elif damage == "header":
        write_curve(path, head="v-sweep v(z) i(vdd_dut)")
    elif damage == "short row":
        write_curve(path, rows=rows[:10] + ["1e-2 1e-1"] + rows[11:])
    elif damage == "word":
        write_curve(path, rows=rows[:10] + ["1e-2 high 1e-12"] + rows[11:])
    elif damage == "nan":
        write_curve(path, rows=rows[:10] + ["1e-2 nan 1e-12"] + rows[11:])
    elif damage == "grid":
        write_curve(path, rows=rows[::2])
    else:
        write_curve(path, rows=rows[:-1])
    with pytest.raises(ValueError):
        styles.read_curve(path, 0.20)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

SUPPLY = 0.30
LEAD   = 1e-7
HALF   = 1e-6


def ramp(times, start, level_from, level_to, length=2e-8):
    share = np.clip((times - start) / length, 0.0, 1.0)
    return level_from + (level_to - level_from) * share


def bench_table(rise=3e-8, fall=5e-8, inverting=True, current=1e-9, drift=0.0,
                output_moves=True):
    # drift is the share of the supply by which the output moves over each settling
    # window, the last tenth of a half period less its last hundredth
    """Input and output of a bench: the input moves 2e-8 s after each source edge and the
    output crosses half the supply rise and fall later than the input does."""
    times = np.linspace(0.0, 2 * LEAD + 2 * HALF, 20001)
    first, second = LEAD + 2e-8, LEAD + HALF + 2e-8
    low, high = (SUPPLY, 0.0) if inverting else (0.0, SUPPLY)
    driven = np.where(times < second, ramp(times, first, low, high),
                      ramp(times, second, high, low))
    output = np.where(times < second, ramp(times, first + rise, 0.0, SUPPLY),
                      ramp(times, second + fall, SUPPLY, 0.0))
    if not output_moves:
        output = np.zeros_like(times)
    output = output + drift * SUPPLY * times / (0.09 * HALF)
    supply_current = np.full_like(times, -current)
    return np.column_stack([times, driven, output, supply_current])


@pytest.mark.parametrize("inverting", [True, False])
def test_bench_delays_and_energy(inverting):
    timing = styles.bench_timing(bench_table(inverting=inverting), 1, LEAD, HALF, SUPPLY,
                                 inverting)
    assert timing.rise == pytest.approx(3e-8, rel=1e-6)
    assert timing.fall == pytest.approx(5e-8, rel=1e-6)
    assert timing.delay == pytest.approx(4e-8, rel=1e-6)
    assert timing.period == 2 * HALF
    assert timing.cycle == pytest.approx(SUPPLY * 1e-9 * 2 * HALF, rel=1e-9)
    assert timing.energy == pytest.approx(timing.cycle / 2)
    assert timing.pdp == pytest.approx(timing.energy * 4e-8, rel=1e-6)


def test_bench_rise_and_fall_are_not_swapped():
    timing = styles.bench_timing(bench_table(rise=5e-8, fall=3e-8), 4, LEAD, HALF, SUPPLY,
                                 True)
    assert (timing.rise, timing.fall) == pytest.approx((5e-8, 3e-8), rel=1e-6)


def test_bench_without_output_crossing_is_reported():
    table = bench_table(output_moves=False)
    found = styles.bench_timing(table, 1, LEAD, HALF, SUPPLY, True)
    assert isinstance(found, NoSwing) and "output" in found.reason


@pytest.mark.parametrize("drift, passes", [(0.0099, True), (0.0101, False)])
def test_bench_settling_just_either_side_of_its_limit(drift, passes):
    table = bench_table(drift=drift)
    if passes:
        styles.bench_timing(table, 1, LEAD, HALF, SUPPLY, True)
    else:
        with pytest.raises(ValueError, match="not settled"):
            styles.bench_timing(table, 1, LEAD, HALF, SUPPLY, True)


def test_bench_shorter_than_a_cycle_fails():
    table = bench_table()
    with pytest.raises(ValueError, match="not over one cycle"):
        styles.bench_timing(table[table[:, 0] < LEAD + 1.5 * HALF], 1, LEAD, HALF, SUPPLY,
                            True)


@pytest.mark.parametrize("current", [0.0, -1e-9])
def test_bench_energy_not_drawn_from_the_supply_fails(current):
    with pytest.raises(ValueError, match="not drawn"):
        styles.bench_timing(bench_table(current=current), 1, LEAD, HALF, SUPPLY, True)


@pytest.mark.parametrize("half", [0.0, math.nan, None])
def test_bench_garbled_timing_fails(half):
    with pytest.raises(ValueError):
        styles.bench_timing(bench_table(), 1, LEAD, half, SUPPLY, True)


def write_wave(path, table, head="time v(s) v(y) i(vdd_dut)"):
    path.write_text(head + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                            for row in table) + "\n")
    return path


@pytest.mark.parametrize("damage", ["missing", "header", "nan", "times"])
def test_missing_or_garbled_wave_fails(tmp_path, damage):
    table = bench_table()[:200]
    path = tmp_path / "fo1.txt"
    if damage == "header":
        write_wave(path, table, "time v(a) v(y) i(vdd_dut)")
    elif damage == "nan":
        table[5, 2] = math.nan
        write_wave(path, table)
    elif damage == "times":
        write_wave(path, table[::-1])
    with pytest.raises(ValueError):
        styles.read_wave(path)


def timing(delay, first):
    return Timing(1, delay, delay, 10 * delay, 1e-15, (first, first))


@pytest.mark.parametrize("order", [1, -1])
def test_first_deviation_is_the_greatest_in_both_orders(order):
    points = [styles.Point(name, 0.3, None, None, None, {}, {1: timing(1e-6, first)})
              for name, first in (("a", 1.01e-6), ("b", 0.97e-6))][::order]
    found = styles.first_deviation({(point.cell, 0.3): point for point in points})
    assert found == pytest.approx(0.03)


def test_first_deviation_of_nothing_fails():
    point = styles.Point("a", 0.3, None, None, None, {}, {1: NoSwing("none")})
    with pytest.raises(ValueError):
        styles.first_deviation({("a", 0.3): point})


@pytest.mark.parametrize("inverting, expected", [(True, (2e-12, 1e-12)),
                                                 (False, (1e-12, 2e-12))])
def test_static_currents_follow_the_shaping_copy(inverting, expected):
    figures = {"static_fo1_low": 1e-12, "static_fo1_high": 2e-12}
    assert styles.static_currents(figures, 1, inverting, "here") == expected


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_static_current_not_drawn_from_the_supply_fails(value):
    figures = {"static_fo1_low": value, "static_fo1_high": 2e-12}
    with pytest.raises(ValueError, match="not drawn"):
        styles.static_currents(figures, 1, True, "here")


@pytest.mark.parametrize("value", [0.5, 2.0, -1.0])
def test_garbled_flag_fails(value):
    with pytest.raises(ValueError):
        styles._flag({"swing": value}, "swing", "here")


# ----------------------------------------------------------------------------
# Decks and command
# ----------------------------------------------------------------------------

def netlist(name):
    assert (EXTRACTED / f"{name}.spice").is_file(), "build/extracted is missing: copy or build it"
    return bench.read_netlist(name, EXTRACTED)


@pytest.mark.parametrize("name", [INV, "sky130_fd_sc_hd__buf_2"])
def test_deck_and_its_benches_pass_the_deck_guard(tmp_path, kit, name):
    text, files = styles.deck(netlist(name), styles.subject(name), 0.20, kit)
    spice.check_deck(spice.DECK, text, tmp_path, files)
    assert set(files) == {f"{name}.spice", "fo1.sp", "fo4.sp"}
    assert "source fo1.sp" in text and "source fo4.sp" in text


def test_kit_bench_ties_its_wells_to_the_cell_rails(kit):
    bench = styles.bench_circuit(netlist("sky130_fd_sc_hd__inv_1"), 0.20, 4, kit)
    dut = next(line for line in bench.splitlines() if line.startswith("xdut "))
    # A VGND VNB VPB VPWR Y
    assert dut.split()[1:7] == ["s", "0", "0", "sup", "sup", "y"]
    assert sum(line.startswith("xload") for line in bench.splitlines()) == 4
    assert sum(line.startswith("xside") for line in bench.splitlines()) == 3


def test_missing_netlist_fails_the_command(tmp_path):
    out = tmp_path / "styles.rst"
    code = styles.main(["--out", str(out), "--extracted", str(tmp_path / "none"),
                        "--work", str(tmp_path / "work")])
    assert code == 1 and not out.exists()


def test_unknown_cell_is_refused():
    with pytest.raises(ValueError):
        styles.subject("lekvane__nand2_1")


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

def test_svg_of_one_panel_is_well_formed_and_fixed():
    series = styles.Series("a & b", "#000000", True, np.array([0.0, 0.1]),
                           np.array([0.2, 0.0]), [(0.05, 0.1)])
    ticks = [(0.0, "0.00"), (0.2, "0.20")]
    panel = styles.Panel("t", "x", "y", (0.0, 0.2), (0.0, 0.2), ticks, ticks, False, [series])
    text = styles.svg([panel], [series])
    root = ElementTree.fromstring(text)
    assert root.tag.endswith("svg")
    assert text == styles.svg([panel], [series])
    assert "a &amp; b" in text and "stroke-dasharray" in text
    numbers = re.findall(r'points="([^"]*)"', text)[0].split()
    assert numbers == ["70.0,30.0", "220.0,270.0"]


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def report():
    assert REPORT.is_file(), f"{REPORT} is missing"
    return REPORT.read_text()


def numbered(report, number):
    return tables(section(sections(report), number))


def test_report_names_its_generator_and_no_path(report):
    assert report.splitlines()[3] == (".. Generated by lekvane.study.styles "
                                      "(python -m lekvane.study.styles); do not edit")
    assert str(ROOT) not in report and "/work" not in report and "computing-with" not in report


def test_report_covers_every_cell_and_supply(report):
    margins = numbered(report, 3)[0]
    assert {(row["Cell"], float(row["Supply (V)"])) for row in margins} == {
        (item.name, supply) for item in styles.SUBJECTS for supply in styles.SUPPLIES}
    delays = numbered(report, 6)[0]
    assert {(row["Cell"], float(row["Supply (V)"]), int(row["Fanout"])) for row in delays} == {
        (item.name, supply, fanout) for item in styles.SUBJECTS for supply in styles.SUPPLIES
        for fanout in styles.FANOUTS}


def test_report_pictures_are_referenced_and_committed(report):
    for name in re.findall(r"^\.\. image:: (\S+)$", report, re.M):
        path = REPORTS / name
        assert path.is_file(), f"{path} is missing"
        root = ElementTree.fromstring(path.read_text())
        assert len([item for item in root.iter() if item.tag.endswith("polyline")]) > 0
    assert styles.TRANSFER_PICTURE in report


def test_report_prints_table_i_as_the_document_gives_it(report):
    rows = {row["Supply (V)"]: row for row in numbered(report, 4)[0]}
    assert rows["0.20"]["[1] CMOS"] == "0.090 (0.450)"
    assert rows["0.20"]["[1] pseudo-NMOS"] == "0.070 (0.350)"
    assert rows["0.80"]["[1] pseudo-NMOS"] == "0.180 (0.225)"


def test_report_worst_margin_is_the_lesser(report):
    for row in numbered(report, 3)[0]:
        if row["V_OL"] == "no swing":
            continue
        low, high, worst = float(row["NM_L"]), float(row["NM_H"]), float(row["Worst"])
        assert worst == min(low, high)
        assert row["Worst of"] == ("NM_L" if low <= high else "NM_H")


def test_report_mean_delay_and_pdp_agree_with_their_parts(report):
    for row in numbered(report, 6)[0]:
        if row["Rise (us)"] == "no swing":
            continue
        rise, fall, mean = (float(row[name]) for name in ("Rise (us)", "Fall (us)",
                                                          "Mean (us)"))
        assert mean == pytest.approx((rise + fall) / 2, rel=2e-3)
        assert float(row["PDP (fJ us)"]) == pytest.approx(
            float(row["E_sw (fJ)"]) * mean, rel=2e-3)
        assert float(row["Period (us)"]) == pytest.approx(20 * mean, rel=0.03)


# ----------------------------------------------------------------------------
# Second decks
# ----------------------------------------------------------------------------

CURVE_DECK = """* lekvane__inv_1 loaded by a copy, input swept at 0.20 V
{header}
.include {netlist}
vdd vdd 0 0.2
vcut cut 0 0.2
vin a 0 0
xcell a y cut 0 lekvane__inv_1
xload y z vdd 0 lekvane__inv_1
.control
set num_threads=1
set numdgt=10
dc vin 0 0.2 0.001
print v(y)
.endc
.end
"""

PRINTED_ROW = re.compile(r"^(\d+)\s+(\S+)\s+(\S+)\s*$")


def hand_margins(points):
    """NM_L and NM_H from printed points: the gain between neighbouring points at their
    middle, and the input where it passes 1 read off linearly."""
    inputs = sorted(points)
    gains = []
    for first, second in zip(inputs, inputs[1:]):
        if round(second - first, 6) == 0.001:
            gains.append(((first + second) / 2, -(points[second] - points[first]) / 0.001))
    crossings = [before[0] + (1 - before[1]) / (after[1] - before[1]) * (after[0] - before[0])
                 for before, after in zip(gains, gains[1:])
                 if (before[1] - 1) * (after[1] - 1) < 0]
    assert len(crossings) == 2, crossings
    v_il, v_ih = crossings
    v_oh, v_ol = points[inputs[0]], points[inputs[-1]]
    return v_il, v_ih, v_il - v_ol, v_oh - v_ih


@pytest.mark.ngspice
def test_noise_margin_against_a_hand_reading_of_a_printed_curve(tmp_path, report):
    text = CURVE_DECK.format(header=spice.header("tt", 27).rstrip(),
                             netlist=EXTRACTED / f"{INV}.spice")
    spice.run(text, tmp_path / "curve", [])
    printed = {}
    for line in (tmp_path / "curve" / spice.OUTPUT).read_text().splitlines():
        if match := PRINTED_ROW.match(line):
            printed[round(float(match.group(2)), 6)] = float(match.group(3))
    assert len(printed) == 201

    # The report prints the curve as this deck does
    points = {float(row["V_in (V)"]): float(row["V_out (V)"])
              for row in numbered(report, 5)[0]}
    for level, value in points.items():
        assert printed[level] == pytest.approx(value, abs=2e-6)

    v_il, v_ih, low, high = hand_margins(points)
    row = next(row for row in numbered(report, 3)[0]
               if row["Cell"] == INV and row["Supply (V)"] == "0.20")
    assert float(row["V_IL"]) == pytest.approx(v_il, abs=1e-4)
    assert float(row["V_IH"]) == pytest.approx(v_ih, abs=1e-4)
    assert float(row["NM_L"]) == pytest.approx(low, abs=1e-4)
    assert float(row["NM_H"]) == pytest.approx(high, abs=1e-4)
    assert float(row["Worst"]) == pytest.approx(min(low, high), abs=1e-4)


FO4_DECK = """* lekvane__pninv_1 at FO4 and 0.30 V, one input cycle
{header}
.include {netlist}
vdd vdd 0 0.3
vcut cut 0 0.3
vin in 0 pulse(0 0.3 {lead:.6g} 1n 1n {width:.6g} {period:.6g})
xshaper in a vdd 0 lekvane__pninv_1
xcell a y cut 0 lekvane__pninv_1
xbeside1 a b1 vdd 0 lekvane__pninv_1
xbeside2 a b2 vdd 0 lekvane__pninv_1
xbeside3 a b3 vdd 0 lekvane__pninv_1
xfan1 y f1 vdd 0 lekvane__pninv_1
xfan2 y f2 vdd 0 lekvane__pninv_1
xfan3 y f3 vdd 0 lekvane__pninv_1
xfan4 y f4 vdd 0 lekvane__pninv_1
.control
set num_threads=1
set numdgt=10
tran {step:.6g} {stop:.6g}
meas tran up trig v(a) val=0.15 fall=1 targ v(y) val=0.15 rise=1
meas tran down trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1
meas tran charge integ i(vcut) from={lead:.6g} to={end:.6g}
.endc
.end
"""


@pytest.mark.ngspice
def test_fo4_pdp_against_a_separate_deck(tmp_path, report):
    row = next(row for row in numbered(report, 6)[0]
               if row["Cell"] == PNINV and row["Supply (V)"] == "0.30" and row["Fanout"] == "4")
    period = float(row["Period (us)"]) * 1e-6
    lead = period / 20
    text = FO4_DECK.format(header=spice.header("tt", 27).rstrip(),
                           netlist=EXTRACTED / f"{PNINV}.spice", lead=lead,
                           width=period / 2 - 1e-9, period=period, step=period / 4000,
                           stop=period + 2 * lead, end=lead + period)
    figures = spice.run(text, tmp_path / "fo4", ["up", "down", "charge"])

    energy = -figures["charge"] * 0.3 / 2
    delay = (figures["up"] + figures["down"]) / 2
    assert float(row["Rise (us)"]) * 1e-6 == pytest.approx(figures["up"], rel=0.01)
    assert float(row["Fall (us)"]) * 1e-6 == pytest.approx(figures["down"], rel=0.01)
    assert float(row["E_sw (fJ)"]) * 1e-15 == pytest.approx(energy, rel=0.01)
    assert float(row["PDP (fJ us)"]) * 1e-21 == pytest.approx(energy * delay, rel=0.02)


# ----------------------------------------------------------------------------
# Power against activity
# ----------------------------------------------------------------------------

Power = styles.Power


def test_crossover_of_known_lines():
    # 1e4 Hz (2e-15 - 1e-15) J a = 2e-13 - 1e-13 W at a = 1 %
    cmos, pseudo = Power(2e-15, 1e-13, 1e-6), Power(1e-15, 2e-13, 2e-6)
    found = styles.crossover(cmos, pseudo, 1e4)
    assert found == pytest.approx(0.01, rel=1e-12)
    assert cmos.at(found, 1e4) == pytest.approx(pseudo.at(found, 1e4), rel=1e-12)
    assert styles.lower_side(cmos, pseudo, 1e4, 1.0) == styles.PSEUDO
    assert styles.lower_side(cmos, pseudo, 1e4, 0.001) == styles.CMOS


@pytest.mark.parametrize("frequency, inside", [(10 / 0.999, True), (10 / 1.001, False),
                                               (1e4 / 1.001, True), (1e4 / 0.999, False)])
def test_crossover_just_either_side_of_the_activity_range(frequency, inside):
    # The lines meet at an activity of 10 Hz over the clock
    cmos, pseudo = Power(2e-15, 1e-13, 1e-6), Power(1e-15, 1.1e-13, 2e-6)
    found = styles.crossover(cmos, pseudo, frequency)
    assert (found is not None) == inside


@pytest.mark.parametrize("cmos, pseudo", [
    (Power(2e-15, 1e-13, 1e-6), Power(3e-15, 2e-13, 1e-6)),
    (Power(2e-15, 1e-13, 1e-6), Power(2e-15, 2e-13, 1e-6)),
    (Power(2e-15, 1e-13, 1e-6), Power(1e-15, 1e-10, 1e-6)),
])
def test_lines_that_never_cross(cmos, pseudo):
    assert styles.crossover(cmos, pseudo, 1e4) is None


def test_crossover_with_cmos_lower_above():
    cmos, pseudo = Power(1e-15, 3e-13, 1e-6), Power(2e-15, 2e-13, 1e-6)
    assert styles.crossover(cmos, pseudo, 1e4) == pytest.approx(0.01, rel=1e-12)
    assert styles.lower_side(cmos, pseudo, 1e4, 1.0) == styles.CMOS


def report_point(cycle=1e-15, statics=(1e-12, 3e-12), timing=None, supply=0.30):
    timing = timing or Timing(1, 1e-6, 2e-6, 15e-6, cycle, (1e-6, 2e-6))
    return styles.Point("lekvane__inv_1", supply, None, None, None, {1: statics, 4: statics},
                        {1: timing, 4: timing})


def test_power_of_a_bench():
    found = styles.power(report_point())
    assert found.static == pytest.approx(0.30 * 2e-12)
    assert found.dynamic == pytest.approx(1e-15 - 0.30 * 2e-12 * 30e-6)
    assert found.delay == pytest.approx(1.5e-6)


@pytest.mark.parametrize("point", [
    report_point(cycle=1e-17),
    report_point(statics=(math.nan, 1e-12)),
    report_point(statics=(-5e-12, 1e-12)),
])
def test_missing_or_garbled_power_fails(point):
    with pytest.raises(ValueError):
        styles.power(point)


@pytest.mark.parametrize("dynamic, static", [(None, 1e-13), (math.nan, 1e-13), (0.0, 1e-13),
                                             (1e-15, None), (1e-15, math.inf), (1e-15, 0.0)])
def test_crossover_refuses_missing_or_garbled_figures(dynamic, static):
    with pytest.raises(ValueError):
        styles.crossover(Power(dynamic, static, 1e-6), Power(1e-15, 2e-13, 1e-6), 1e4)


def test_bench_without_swing_has_no_power():
    found = styles.power(report_point(timing=NoSwing("reason")))
    assert isinstance(found, NoSwing)


@pytest.mark.parametrize("first_delay, second_delay, expected", [
    (1e-6, 2e-6, "b"), (2e-6, 1e-6, "a")])
def test_slower_cell_of_a_pair_in_both_orders(first_delay, second_delay, expected):
    first, second = Power(1e-15, 1e-13, first_delay), Power(1e-15, 1e-13, second_delay)
    assert styles.slower("a", first, "b", second) == expected
    assert styles.clock(first, second) == pytest.approx(1 / (20 * 2e-6))
    assert styles.clock(second, first) == pytest.approx(1 / (20 * 2e-6))


def test_pair_without_swing_has_no_crossover():
    silent = report_point(timing=NoSwing("reason"))
    points = {(INV, 0.30): silent, (PNINV, 0.30): report_point()}
    result = styles.Result(points, {})
    found = styles.pair_crossing(result, INV, PNINV, 0.30)
    assert found.activity is None and found.frequency is None and INV in found.text


def power_tables(report):
    _, own, pairs = numbered(report, 8)
    figures = {(row["Cell"], row["Supply (V)"]): row for row in own}
    return figures, pairs


def test_report_crossovers_follow_from_its_own_figures(report):
    figures, pairs = power_tables(report)
    assert {(row["CMOS"], float(row["Supply (V)"])) for row in pairs} == {
        (cmos, supply) for cmos, _ in styles.PAIRS for supply in styles.SUPPLIES}
    for row in pairs:
        first, second = (figures[cell, row["Supply (V)"]] for cell in (row["CMOS"],
                                                                       row["Pseudo-NMOS"]))
        cmos, pseudo = (Power(float(item["E_dyn (fJ)"]) * 1e-15,
                              float(item["P_static (pW)"]) * 1e-12,
                              float(item["FO1 delay (us)"]) * 1e-6) for item in (first, second))
        frequency = float(row["f (kHz)"]) * 1e3
        assert frequency == pytest.approx(1 / (20 * max(cmos.delay, pseudo.delay)), rel=1e-3)
        assert row["Slower"] == (row["CMOS"] if cmos.delay >= pseudo.delay
                                 else row["Pseudo-NMOS"])
        assert float(row["Ratio at 100 %"]) == pytest.approx(
            pseudo.at(1.0, frequency) / cmos.at(1.0, frequency), rel=5e-3)
        found = styles.crossover(cmos, pseudo, frequency)
        if found is None:
            assert row["Crossover"].startswith("no crossing")
        else:
            assert row["Crossover"].startswith(f"{found * 100:.2f} %")


ACTIVITY_DECK = """* lekvane__inv_1 and lekvane__pninv_1 at 0.30 V, one input cycle in ten clocks
{header}
.include {inv}
.include {pninv}
vdd vdd 0 0.3
vcmos cmos 0 0.3
vpseudo pseudo 0 0.3
vin in 0 pulse(0 0.3 {lead:.6g} 1n 1n {width:.6g} {period:.6g})
xshape1 in a1 vdd 0 lekvane__inv_1
xcell1 a1 y1 cmos 0 lekvane__inv_1
xload1 y1 z1 vdd 0 lekvane__inv_1
xshape2 in a2 vdd 0 lekvane__pninv_1
xcell2 a2 y2 pseudo 0 lekvane__pninv_1
xload2 y2 z2 vdd 0 lekvane__pninv_1
.control
set num_threads=1
set numdgt=10
tran {step:.6g} {stop:.6g}
meas tran charge_cmos integ i(vcmos) from={lead:.6g} to={end:.6g}
meas tran charge_pseudo integ i(vpseudo) from={lead:.6g} to={end:.6g}
.endc
.end
"""


@pytest.mark.ngspice
def test_power_at_ten_percent_against_a_transient_of_the_pair(tmp_path, report):
    # An activity of 10 % is one output rise and one fall every ten clock periods
    figures, pairs = power_tables(report)
    row = next(row for row in pairs if row["CMOS"] == INV and row["Supply (V)"] == "0.30")
    frequency = float(row["f (kHz)"]) * 1e3
    period = 10 / frequency
    lead = period / 20
    text = ACTIVITY_DECK.format(header=spice.header("tt", 27).rstrip(),
                                inv=EXTRACTED / f"{INV}.spice",
                                pninv=EXTRACTED / f"{PNINV}.spice", lead=lead,
                                width=period / 2 - 1e-9, period=period, step=period / 20000,
                                stop=period + 2 * lead, end=lead + period)
    found = spice.run(text, tmp_path / "activity", ["charge_cmos", "charge_pseudo"])

    for cell, charge in ((INV, found["charge_cmos"]), (PNINV, found["charge_pseudo"])):
        item = figures[cell, "0.30"]
        expected = (0.1 * float(item["E_dyn (fJ)"]) * 1e-15 * frequency
                    + float(item["P_static (pW)"]) * 1e-12)
        assert -charge * 0.3 / period == pytest.approx(expected, rel=0.03), cell


# ----------------------------------------------------------------------------
# Synthetic study
# ----------------------------------------------------------------------------

SILENT = (PNINV, 0.15)


def synthetic_result():
    points = {}
    for number, item in enumerate(styles.SUBJECTS):
        for supply in styles.SUPPLIES:
            vin, vout, _ = tanh_curve(supply, 40.0 + number, item.inverting)
            delay = 1e-7 * (number + 1) / supply
            timings = {fanout: Timing(fanout, delay * fanout, 1.2 * delay * fanout,
                                      20 * 1.1 * delay * fanout, 2e-15 * fanout,
                                      (delay * fanout, 1.2 * delay * fanout))
                       for fanout in styles.FANOUTS}
            margins = styles.margins(vin, vout, supply, item.inverting)
            if (item.name, supply) == SILENT:
                margins = NoSwing("the gain peaks at 0.800, so no input has unity gain")
                timings = {fanout: NoSwing("the transfer curve does not cross half the supply")
                           for fanout in styles.FANOUTS}
            points[item.name, supply] = styles.Point(
                item.name, supply, vin, vout, margins,
                {fanout: (1e-12 * (number + 1), 2e-12) for fanout in styles.FANOUTS}, timings)
    devices = {item.name: (("sky130_fd_pr__nfet_01v8", 0.42, 0.15),) for item in styles.SUBJECTS}
    return styles.Result(points, devices, len(points), 1.0)


def test_report_of_a_cell_without_swing_names_the_reason():
    result = synthetic_result()
    text = styles.report(result)
    assert text == styles.report(result)
    rows = [row for row in numbered(text, 3)[1] if row["Cell"] == SILENT[0]]
    assert rows == [{"Cell": SILENT[0], "Supply (V)": "0.15",
                     "Reason": "the gain peaks at 0.800, so no input has unity gain"}]
    delays = [row for row in numbered(text, 6)[0]
              if (row["Cell"], row["Supply (V)"]) == (SILENT[0], "0.15")]
    assert [row["Rise (us)"] for row in delays] == ["no swing", "no swing"]
    crossings = [row for row in numbered(text, 8)[2] if row["Supply (V)"] == "0.15"]
    assert all(row["Crossover"].startswith("no figure") for row in crossings)


def test_pictures_of_a_synthetic_study_are_well_formed():
    drawn = styles.pictures(synthetic_result())
    assert set(drawn) == {styles.TRANSFER_PICTURE, styles.POWER_PICTURE}
    for text in drawn.values():
        root = ElementTree.fromstring(text)
        lines = [item for item in root.iter() if item.tag.endswith("polyline")]
        assert lines and all("nan" not in item.get("points") for item in lines)


def test_report_without_a_run_fails():
    result = synthetic_result()
    del result.points[INV, 0.30]
    with pytest.raises(ValueError, match="no run of lekvane__inv_1 at 0.30 V"):
        styles.report(result)
