# ----------------------------------------------------------------------------
# test_study_unit.py    unit sizing picks and report
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from lekvane import spice
from lekvane.study import unit
from lekvane.tech.devices import NFET, NFET_LVT, PFET, UNIT
from lekvane.tech.frame import frame
from report_tables import section, sections, tables

REPORT = Path(__file__).resolve().parents[1] / "doc" / "reports" / "unit_sizing.rst"

# Finger limits (um)
LIMITS     = frame()
GRID       = 0.005
WIDTH_MIN  = 0.42
LENGTH_MIN = 0.15
LENGTH_MAX = 0.20

PULL_DOWN = 1.0e-9


def lengths_at(*pairs):
    return {length: PULL_DOWN * target for length, target in pairs}


# ----------------------------------------------------------------------------
# Report tables
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def report():
    return sections(REPORT.read_text())


def number(text: str) -> float:
    return float(text.split()[0])


# ----------------------------------------------------------------------------
# Picking
# ----------------------------------------------------------------------------

def test_limits_come_from_the_frame():
    assert (LIMITS.n_finger_max, LIMITS.p_finger_max) == (0.515, 0.675)
    assert (unit.N_WIDTH_MAX, unit.P_WIDTH_MAX) == (LIMITS.n_finger_max, LIMITS.p_finger_max)
    assert unit.N_WIDTHS[0] == WIDTH_MIN and unit.N_WIDTHS[-1] == LIMITS.n_finger_max
    assert unit.P_LENGTHS == [0.15, 0.155, 0.16, 0.165, 0.17, 0.175, 0.18, 0.185, 0.19,
                              0.195, 0.2]


@pytest.mark.parametrize("widths", [[0.42, 0.50, 0.515], [0.515, 0.50, 0.42]])
def test_pick_widest_in_frame(widths):
    assert unit.pick_width(widths) == 0.515


@pytest.mark.parametrize("widths, expected", [
    ([0.515, 0.52], 0.515),
    ([0.52, 0.515], 0.515),
    ([0.50, 0.5125], 0.50),
    ([0.70, 0.42], 0.42),
])
def test_pick_never_wider_than_n_row(widths, expected):
    assert unit.pick_width(widths) == expected


@pytest.mark.parametrize("widths", [[0.52], [0.415], [0.52, 0.415]])
def test_pick_width_with_nothing_inside_frame(widths):
    with pytest.raises(ValueError, match="fits the frame"):
        unit.pick_width(widths)


@pytest.mark.parametrize("widths", [[], [float("nan")], ["0.5x"], [None], [0.515, float("inf")]])
def test_pick_width_refuses_empty_or_garbled(widths):
    with pytest.raises(ValueError):
        unit.pick_width(widths)


@pytest.mark.parametrize("pairs, expected", [
    (((0.155, 1.04), (0.160, 0.97)), 0.160),
    (((0.160, 0.97), (0.155, 1.04)), 0.160),
    (((0.155, 1.03), (0.160, 0.96)), 0.155),
    (((0.160, 0.96), (0.155, 1.03)), 0.155),
    # Nearer on a linear scale, farther on |ln ratio|
    (((0.155, 1.0500), (0.160, 0.9520)), 0.155),
    (((0.160, 0.9520), (0.155, 1.0500)), 0.155),
])
def test_pick_length_closer_to_balance(pairs, expected):
    assert unit.pick_length(lengths_at(*pairs), PULL_DOWN) == expected


@pytest.mark.parametrize("pairs", [((0.155, 2.0), (0.160, 0.5)), ((0.160, 0.5), (0.155, 2.0))])
def test_pick_length_tie_goes_to_shorter(pairs):
    assert unit.pick_length(lengths_at(*pairs), PULL_DOWN) == 0.155


@pytest.mark.parametrize("outside", [0.145, 0.205, 0.1525])
def test_pick_length_never_outside_range(outside):
    pull_up = lengths_at((outside, 1.0), (0.15, 1.3), (0.20, 0.24))
    assert unit.pick_length(pull_up, PULL_DOWN) == 0.15


def test_pick_length_with_nothing_inside_range():
    with pytest.raises(ValueError, match="grid from"):
        unit.pick_length(lengths_at((0.145, 1.0), (0.205, 1.0)), PULL_DOWN)


@pytest.mark.parametrize("pull_up", [
    {},
    {0.155: float("nan")},
    {0.155: 0.0},
    {0.155: -1e-9},
    {0.155: "1.0e-9x"},
    {0.155: None},
    {0.155: 1e-9, 0.160: float("inf")},
    {"0.155x": 1e-9},
])
def test_pick_length_refuses_empty_or_garbled(pull_up):
    with pytest.raises(ValueError):
        unit.pick_length(pull_up, PULL_DOWN)


@pytest.mark.parametrize("pull_down", [0.0, float("nan"), "", None])
def test_pick_length_refuses_garbled_pull_down(pull_down):
    with pytest.raises(ValueError):
        unit.pick_length({0.155: 1e-9}, pull_down)


@pytest.mark.parametrize("width, length, pull_up, fits", [
    (LIMITS.n_finger_max, 0.15, False, True),
    (LIMITS.n_finger_max + GRID, 0.15, False, False),
    (LIMITS.p_finger_max, 0.15, True, True),
    (LIMITS.p_finger_max + GRID, 0.15, True, False),
    (0.42, 0.155, True, True),
    (0.42, 0.1525, True, False),
    (0.415, 0.15, True, False),
    (0.42, 0.145, False, False),
])
def test_frame_limits(width, length, pull_up, fits):
    assert unit.fits_frame(width, length, pull_up) is fits


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_length_for_against_direct_interpolation():
    sweep = {0.16: 0.710e-9, 0.17: 0.477e-9, 0.15: 1.093e-9}
    # ln(0.710 / 0.546) / ln(0.710 / 0.477) = 0.2627 / 0.3977
    assert unit.length_for(sweep, 0.546e-9) == pytest.approx(0.16661, abs=1e-5)


@pytest.mark.parametrize("target", [1.094e-9, 0.476e-9])
def test_length_for_outside_sweep(target):
    with pytest.raises(ValueError, match="outside"):
        unit.length_for({0.15: 1.093e-9, 0.16: 0.710e-9, 0.17: 0.477e-9}, target)


def test_length_for_rising_current():
    with pytest.raises(ValueError, match="does not fall"):
        unit.length_for({0.15: 0.5e-9, 0.16: 0.7e-9}, 0.6e-9)


DECAY = 30.0   # per um of pfet length


def falling_sweep():
    return {length: 1e-9 * math.exp(-DECAY * (length - 0.15)) for length in unit.P_LENGTHS}


@pytest.mark.parametrize("length", [0.15, 0.155, 0.1722, 0.20])
def test_step_change_of_known_exponential(length):
    assert unit.step_change(falling_sweep(), length) == pytest.approx(1 - math.exp(-DECAY * GRID), rel=1e-6, abs=0)


def test_step_change_takes_the_interval_above():
    sweep = {0.15: 1.093e-9, 0.155: 0.8767e-9, 0.16: 0.7097e-9}
    # 1 - 0.7097 / 0.8767 = 0.1905
    assert unit.step_change(sweep, 0.155) == pytest.approx(0.19049, abs=1e-4)


@pytest.mark.parametrize("length", [0.145, 0.2001, 0.21])
def test_step_change_outside_sweep(length):
    with pytest.raises(ValueError, match="outside"):
        unit.step_change(falling_sweep(), length)


def test_step_change_rising_current():
    with pytest.raises(ValueError, match="does not fall"):
        unit.step_change({0.15: 0.5e-9, 0.155: 0.7e-9}, 0.15)


def test_slope_of_known_exponential():
    # 90 mV/decade: the current rises tenfold every 0.09 V
    points = {gate: 1e-12 * 10 ** (gate / 0.09) for gate in (0.0, 0.1, 0.2, 0.3)}
    assert unit.slope(points) == pytest.approx(90.0, rel=1e-9, abs=0)
    assert unit.local_slopes(points) == pytest.approx((90.0, 90.0), rel=1e-9, abs=0)


@pytest.mark.parametrize("points", [
    {0.0: 1e-12, 0.1: 1e-10, 0.2: 1e-11},
    {0.0: 1e-10, 0.1: 1e-11},
    {0.0: 1e-12},
    {0.0: 0.0, 0.1: 1e-11},
])
def test_slope_refuses_bad_sweep(points):
    with pytest.raises(ValueError):
        unit.slope(points)
    with pytest.raises(ValueError):
        unit.local_slopes(points)


@pytest.mark.parametrize("steep_first", [True, False])
def test_local_slopes_in_both_orders(steep_first):
    first, second = (60.0, 120.0) if steep_first else (120.0, 60.0)
    points = {0.0: 1e-12, 0.12: 1e-12 * 10 ** (120 / first),
              0.24: 1e-12 * 10 ** (120 / first + 120 / second)}
    low, high = unit.local_slopes(points)
    assert (low, high) == (pytest.approx(60.0, rel=1e-6, abs=0), pytest.approx(120.0, rel=1e-6, abs=0))


@pytest.mark.parametrize("moved", ["a", "b"])
def test_largest_change_in_both_orders(moved):
    reference = {"a": 1e-9, "b": 2e-9}
    rerun = dict(reference)
    rerun[moved] *= 1.03
    other = "b" if moved == "a" else "a"
    rerun[other] *= 0.99
    assert unit.largest_change(reference, rerun) == pytest.approx(0.03, rel=1e-6, abs=0)


def test_largest_change_refuses_mismatch():
    with pytest.raises(ValueError):
        unit.largest_change({"a": 1e-9}, {"b": 1e-9})
    with pytest.raises(ValueError):
        unit.largest_change({}, {})


@pytest.mark.parametrize("change", [0.0, 5.7e-7, 0.0099])
def test_gmin_change_inside_limit(change):
    unit.check_gmin(change)


@pytest.mark.parametrize("change", [0.01, 0.0101, float("nan")])
def test_gmin_change_at_or_past_limit(change):
    with pytest.raises(ValueError, match="gmin"):
        unit.check_gmin(change)


def test_gmin_ratio_by_hand():
    # 1e-12 S x 0.30 V = 300 fA, against 5 fA
    assert unit.gmin_ratio(5e-15) == pytest.approx(60.0, rel=1e-12, abs=0)
    assert unit.gmin_ratio(4.94e-15) == pytest.approx(60.73, abs=0.01)


@pytest.mark.parametrize("off_current", [0.0, -5e-15, float("nan"), "5fA", None])
def test_gmin_ratio_refuses_garbled(off_current):
    with pytest.raises(ValueError):
        unit.gmin_ratio(off_current)


def test_balance_width_by_hand():
    # Two 0.515 um fingers carry 1 nA, the pull-up 1.3 nA: 1.03 um x 1.3
    assert unit.balance_width(1.3e-9, 1.0e-9, 0.515) == pytest.approx(1.339, rel=1e-12, abs=0)
    assert unit.balance_width(1.3e-9, 1.0e-9, 0.515, fingers=1) == pytest.approx(0.6695, rel=1e-6, abs=0)


@pytest.mark.parametrize("pull_up, pull_down, width, fingers", [
    (1.3e-9, 0.0, 0.515, 2),
    (float("nan"), 1e-9, 0.515, 2),
    (1.3e-9, 1e-9, "0.515x", 2),
    (1.3e-9, 1e-9, 0.0, 2),
    (1.3e-9, 1e-9, 0.515, 0),
])
def test_balance_width_refuses_garbled(pull_up, pull_down, width, fingers):
    with pytest.raises(ValueError):
        unit.balance_width(pull_up, pull_down, width, fingers)


def test_direction_both_orders():
    assert unit.direction(0.5, 1.0) == "n-fast"
    assert unit.direction(2.0, 1.0) == "p-fast"
    assert unit.direction(1.0, 1.0) == "none"


# ----------------------------------------------------------------------------
# Probes and decks
# ----------------------------------------------------------------------------

def test_off_probe_only_at_typical_corner():
    assert unit.OFF in unit.probes(typical=True)
    assert unit.OFF not in unit.probes(typical=False)
    assert (unit.OFF.model, unit.OFF.width, unit.OFF.length) == (NFET, 0.42, 0.15)
    assert (unit.OFF.fingers, unit.OFF.gate) == (1, 0.0)


def test_off_probe_in_deck_and_rerun(kit):
    deck, _, figures = unit.job_decks(("tt",), kit)
    lines = deck.splitlines()
    assert "vg_off g_off 0 0" in lines
    assert "vtt_off s_off 0 0" in lines
    assert "xoff_0 hi g_off s_off 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert {"i(vtt_off)", "lowgmin_vtt_off"} <= set(figures)

    # First words only, because the kit path holds the test's own name
    deck, files, figures = unit.job_decks(("ss", "ff"), kit)
    words = [line.split()[0] for text in (deck, *files.values())
             for line in text.splitlines() if line.strip()]
    assert not [name for name in words + figures if "off" in name]


# ----------------------------------------------------------------------------
# Whole analysis on made-up currents
# ----------------------------------------------------------------------------

FINGER = 0.834e-9     # A per um of nfet finger width
SCALE = {"tt": (1.0, 1.0), "ss": (0.2, 0.25), "ff": (5.0, 4.0),
         "sf": (8.0, 0.06), "fs": (0.1, 9.0), "lowgmin": (1.0, 1.0)}


def made_up(probe, corner, balance):
    n_scale, p_scale = SCALE[corner]
    if probe.pull_up:
        balanced = 2 * FINGER * LIMITS.n_finger_max
        current = p_scale * balanced * math.exp(-DECAY * (probe.length - balance))
        return current * 10 ** ((probe.gate - 0.3) / 0.110)
    current = n_scale * FINGER * probe.width * probe.fingers
    return current * 10 ** ((probe.gate - 0.3) / 0.090)


def made_up_table(balance=0.165):
    table = {}
    for corner in SCALE:
        sweep = unit.probes(typical=corner in ("tt", "lowgmin"))
        table[corner] = {probe.tag: made_up(probe, corner, balance) for probe in sweep}
    return table


def test_analysis_of_made_up_currents():
    result = unit.analyse(made_up_table())
    assert result.width == LIMITS.n_finger_max
    assert result.length == 0.165
    assert result.ratio == pytest.approx(1.0, rel=1e-6, abs=0)
    assert result.slopes[NFET_LVT] == pytest.approx(90.0, rel=1e-6, abs=0)
    assert result.slopes[PFET] == pytest.approx(110.0, rel=1e-6, abs=0)
    assert result.gmin_change == 0.0
    assert result.gmin_count == len(unit.probes(typical=True))

    # Off probe: 0.834 nA/um x 0.42 um, 0.3 V below the on level at 90 mV/decade
    off = FINGER * 0.42 * 10 ** (-0.3 / 0.090)
    assert result.off_current == pytest.approx(off, rel=1e-6, abs=0)
    assert result.gmin_ratio == pytest.approx(0.3e-12 / off, rel=1e-6, abs=0)

    # The pull-up at 0.150 um is exp(DECAY x 0.015) stronger than two 0.515 um fingers
    assert result.balance_width == pytest.approx(2 * 0.515 * math.exp(DECAY * 0.015), rel=1e-6, abs=0)

    # One finger needs half the pull-up current, so ln 2 / DECAY more length
    assert result.single_length == pytest.approx(0.165 + math.log(2) / DECAY, abs=1e-6)
    assert result.step_change == pytest.approx(1 - math.exp(-DECAY * GRID), rel=1e-6, abs=0)
    assert result.single_step_change == pytest.approx(1 - math.exp(-DECAY * GRID), rel=1e-6, abs=0)

    rendered = sections(unit.report(result))
    devices = tables(section(rendered, 1))[0]
    assert (devices[0]["W (um)"], devices[1]["L (um)"]) == ("0.515", "0.165")
    corners = {row["Section"]: row for row in tables(section(rendered, 8))[0]}
    assert corners["sf"]["Direction"] == "n-fast"
    assert number(corners["fs"]["I_pu / I_pd"]) == pytest.approx(90.0, rel=1e-4, abs=0)


@pytest.mark.parametrize("balance, expected", [(0.1615, 0.160), (0.1635, 0.165)])
def test_analysis_picks_grid_length_nearer_balance(balance, expected):
    assert unit.analyse(made_up_table(balance)).length == expected


def test_analysis_at_minimum_length():
    result = unit.analyse(made_up_table(0.15))
    assert result.length == 0.15
    assert "The pick is the minimum length." in unit.report(result)


def test_analysis_refuses_garbled_sweep():
    table = made_up_table()
    table["tt"][unit.pull_down_tag(0.5)] = float("nan")
    with pytest.raises(ValueError):
        unit.analyse(table)


@pytest.mark.parametrize("factor, passes", [
    (1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_analysis_gmin_limit(factor, passes):
    table = made_up_table()
    table["lowgmin"][unit.OFF.tag] *= factor
    if passes:
        assert unit.analyse(table).gmin_change == pytest.approx(abs(factor - 1), rel=1e-6, abs=0)
    else:
        with pytest.raises(ValueError, match="gmin"):
            unit.analyse(table)


@pytest.mark.parametrize("factor, code", [(1.0099, 0), (1.0101, 1)])
def test_command_writes_no_report_past_gmin_limit(tmp_path, monkeypatch, factor, code):
    table = made_up_table()
    table["lowgmin"][unit.pull_up_tag(0.155)] *= factor
    monkeypatch.setattr(unit, "simulate", lambda work, pdk_root=None: table)
    out = tmp_path / "unit_sizing.rst"
    assert unit.main(["--out", str(out), "--work", str(tmp_path / "work")]) == code
    assert out.exists() is (code == 0)


@pytest.mark.parametrize("value", [None, 0.0, float("nan")])
def test_analysis_refuses_missing_or_garbled_off_current(value):
    table = made_up_table()
    if value is None:
        del table["tt"][unit.OFF.tag]
    else:
        table["tt"][unit.OFF.tag] = value
        table["lowgmin"][unit.OFF.tag] = value
    with pytest.raises(ValueError):
        unit.analyse(table)


def test_analysis_refuses_missing_sweep():
    table = made_up_table()
    del table["tt"][unit.pull_up_tag(0.155)]
    with pytest.raises(ValueError, match="missing"):
        unit.analyse(table)
    with pytest.raises(ValueError, match="missing"):
        unit.analyse({})


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

def test_report_names_its_generator():
    head = REPORT.read_text().splitlines()[:4]
    assert head == [".. " + "-" * 76, ".. unit_sizing.rst    CMOS unit sizing study", ".. " + "-" * 76,
                    ".. Generated by lekvane.study.unit (python -m lekvane.study.unit); do not edit"]


def test_unit_matches_report(report):
    rows = {row["Part"]: row for row in tables(section(report, 1))[0]}
    down, up = rows["pull-down"], rows["pull-up"]
    assert down["Device"] == NFET_LVT and up["Device"] == PFET
    assert UNIT == dict(
        n_width=float(down["W (um)"]), n_fingers=int(down["Fingers"]),
        n_length=float(down["L (um)"]), p_width=float(up["W (um)"]),
        p_fingers=int(up["Fingers"]), p_length=float(up["L (um)"]))


def test_unit_fits_frame():
    assert WIDTH_MIN <= UNIT["n_width"] <= LIMITS.n_finger_max
    assert WIDTH_MIN <= UNIT["p_width"] <= LIMITS.p_finger_max
    assert UNIT["n_width"] + GRID > LIMITS.n_finger_max
    assert LENGTH_MIN <= UNIT["n_length"] and LENGTH_MIN <= UNIT["p_length"] <= LENGTH_MAX
    for key in ("n_width", "n_length", "p_width", "p_length"):
        assert UNIT[key] / GRID == pytest.approx(round(UNIT[key] / GRID), abs=1e-6)
    assert UNIT["n_fingers"] == 2 * UNIT["p_fingers"]


def pull_down_rows(report):
    return {float(row["W (um)"]): number(row["I_pd (nA)"]) for row in tables(section(report, 3))[0]}


def pull_up_rows(report):
    return {float(row["L (um)"]): row for row in tables(section(report, 4))[0]}


def test_report_ratios_recomputed_from_its_tables(report):
    for row in tables(section(report, 3))[0]:
        direct = number(row["I_pd (nA)"]) / float(row["W (um)"])
        assert number(row["I_pd / W (nA/um)"]) == pytest.approx(direct, rel=1e-3, abs=0)

    pull_down = pull_down_rows(report)[UNIT["n_width"]]
    for row in pull_up_rows(report).values():
        direct = number(row["I_pu (nA)"]) / pull_down
        assert number(row["I_pu / I_pd"]) == pytest.approx(direct, rel=1e-3, abs=0)

    for row in tables(section(report, 5))[0]:
        source = pull_up_rows(report)[float(row["L (um)"])]
        assert row["I_pu (nA)"] == source["I_pu (nA)"]
        assert row["I_pu / I_pd"] == source["I_pu / I_pd"]
        assert number(row["\\|ln(I_pu / I_pd)\\|"]) == pytest.approx(
            abs(math.log(number(row["I_pu / I_pd"]))), abs=1e-4)

    corners = {row["Section"]: row for row in tables(section(report, 8))[0]}
    for row in corners.values():
        direct = number(row["I_pu (nA)"]) / number(row["I_pd (nA)"])
        assert number(row["I_pu / I_pd"]) == pytest.approx(direct, rel=1e-3, abs=0)

    stated = re.search(r"ratio I_pu / I_pd of this unit is (\S+) ", " ".join(section(report, 1)))
    assert float(stated.group(1)) == pytest.approx(number(corners["tt"]["I_pu / I_pd"]), rel=1e-4, abs=0)


def test_report_pick_is_closest_shown(report):
    rows = pull_up_rows(report)
    assert sorted(rows) == unit.P_LENGTHS
    closeness = {length: abs(math.log(number(row["I_pu / I_pd"]))) for length, row in rows.items()}
    assert min(closeness, key=closeness.get) == UNIT["p_length"]
    assert max(pull_down_rows(report)) == UNIT["n_width"] == LIMITS.n_finger_max


def test_report_minimum_length_alternative(report):
    rows = {row["Pull-up"]: row for row in tables(section(report, 5))[0]}
    assert float(rows["minimum length"]["L (um)"]) == LENGTH_MIN
    assert float(rows["pick"]["L (um)"]) == UNIT["p_length"]
    assert (number(rows["minimum length"]["\\|ln(I_pu / I_pd)\\|"])
            > number(rows["pick"]["\\|ln(I_pu / I_pd)\\|"]))


def test_report_fold_recomputed_from_its_tables(report):
    rows = tables(section(report, 6))[0]
    fold, single = rows
    assert number(fold["I_pd (nA)"]) == pull_down_rows(report)[UNIT["n_width"]]
    assert number(fold["I_pd (nA)"]) == pytest.approx(2 * number(single["I_pd (nA)"]), rel=2e-3, abs=0)
    assert number(fold["Pull-up L (um)"]) == UNIT["p_length"]

    pull_up = sorted((length, number(row["I_pu (nA)"]))
                     for length, row in pull_up_rows(report).items())
    stated = re.search(r"for the same ratio of (\S+)\. ", " ".join(section(report, 6)))
    target = float(stated.group(1)) * number(single["I_pd (nA)"])
    (short, high), (long, low) = [(a, b) for a, b in zip(pull_up, pull_up[1:])
                                  if b[1] <= target <= a[1]][0]
    direct = short + (long - short) * math.log(high / target) / math.log(high / low)
    assert number(single["Pull-up L (um)"]) == pytest.approx(direct, abs=2e-4)

    for row in rows:
        length = number(row["Pull-up L (um)"])
        assert number(row["Above minimum (nm)"]) == pytest.approx((length - LENGTH_MIN) * 1000,
                                                                  abs=0.06)
        (short, high), (long, low) = [(a, b) for a, b in zip(pull_up, pull_up[1:])
                                      if a[0] <= length + 1e-9 < b[0]][0]
        assert number(row["I_pu drop per 5 nm (%)"]) == pytest.approx((1 - low / high) * 100,
                                                                      abs=0.2)
    assert number(single["Above minimum (nm)"]) > 3 * number(fold["Above minimum (nm)"])


def test_report_slopes_recomputed_from_its_tables(report):
    sweep, slopes = tables(section(report, 7))
    gates = [float(row["\\|Vgs\\| (V)"]) for row in sweep]
    for row in slopes:
        column = f"{row['Device']} (pA)"
        currents = [number(point[column]) for point in sweep]
        end_to_end = 1000 * (gates[-1] - gates[0]) / math.log10(currents[-1] / currents[0])
        assert number(row["S (mV/dec)"]) == pytest.approx(end_to_end, rel=0.03, abs=0)

        local = [1000 * (b - a) / math.log10(j / i)
                 for a, b, i, j in zip(gates, gates[1:], currents, currents[1:])]
        assert number(row["Local low"]) == pytest.approx(min(local), abs=0.3)
        assert number(row["Local high"]) == pytest.approx(max(local), abs=0.3)

    devices = {row["Device"]: row for row in slopes}
    assert float(devices["pfet_01v8"]["L (um)"]) == UNIT["p_length"]
    assert float(devices["nfet_01v8_lvt"]["W (um)"]) == UNIT["n_width"]


def test_report_skew_directions(report):
    corners = {row["Section"]: row for row in tables(section(report, 8))[0]}
    typical = number(corners["tt"]["I_pu / I_pd"])
    for name, row in corners.items():
        if name != "tt":
            expected = "n-fast" if number(row["I_pu / I_pd"]) < typical else "p-fast"
            assert row["Direction"] == expected
    assert corners["sf"]["Direction"] == "n-fast"
    assert corners["fs"]["Direction"] == "p-fast"


def conditions(report) -> dict[str, str]:
    return {row["Figure"]: row["Value"] for row in tables(section(report, 2))[0]}


def off_current(report) -> float:
    (key,) = [key for key in conditions(report) if key.startswith("I_off of nfet_01v8")]
    assert key == "I_off of nfet_01v8, W = 0.420 um, L = 0.150 um (fA)"
    return float(conditions(report)[key]) * 1e-15


def test_report_gmin_rerun(report):
    rows = conditions(report)
    assert rows["largest relative change"] == f"{float(rows['largest relative change']):.1e}"
    assert float(rows["largest relative change"]) < 0.01
    assert "printed seven digits" not in " ".join(section(report, 2))

    # 20 pull-down widths, one single finger, 11 pull-up lengths, a gate sweep of
    # 7 points on one nfet and 11 pfets, and the off probe
    assert int(rows["tt currents compared at gmin = 1e-16 S"]) == 20 + 1 + 11 + 7 * 12 + 1


def test_report_gmin_ratio_by_hand(report):
    ratio = float(conditions(report)["1e-12 S x 0.30 V / I_off"])
    assert ratio == pytest.approx(0.3e-12 / off_current(report), rel=1e-3, abs=0)


def test_report_balance_width_recomputed_from_its_tables(report):
    pull_down = pull_down_rows(report)[UNIT["n_width"]]
    pull_up = number(pull_up_rows(report)[LENGTH_MIN]["I_pu (nA)"])
    (row,) = tables(section(report, 5))[1]
    assert float(row["Pull-up L (um)"]) == LENGTH_MIN
    assert row["I_pu / I_pd"] == pull_up_rows(report)[LENGTH_MIN]["I_pu / I_pd"]

    total = UNIT["n_fingers"] * UNIT["n_width"] * pull_up / pull_down
    assert float(row["Total W (um)"]) == pytest.approx(total, abs=2e-3)
    assert float(row["W per finger, two fingers (um)"]) == pytest.approx(total / 2, abs=1e-3)


@pytest.mark.ngspice
def test_report_off_current_against_own_deck(report, tmp_path):
    text = "\n".join([
        "* minimum nfet_01v8 held off at 0.3 V",
        spice.header("tt", 27).rstrip(),
        "vd d 0 0.3",
        "vg g 0 0",
        "vs s 0 0",
        "xoff d g s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vs)",
        ".endc",
        ".end",
    ]) + "\n"
    current = spice.run(text, tmp_path / "run", ["i(vs)"])["i(vs)"]
    assert current == pytest.approx(off_current(report), rel=0.05, abs=0)
