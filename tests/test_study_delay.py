# ----------------------------------------------------------------------------
# test_study_delay.py    Delay integral study and its report
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from lekvane import spice
from lekvane.study import delay
from lekvane.study.delay import Edge, Load, Row, Transients
from report_tables import section, sections, tables

ROOT      = Path(__file__).resolve().parents[1]
REPORT    = ROOT / "doc" / "reports" / "delay_integral.rst"
EXTRACTED = ROOT / "build" / "extracted"
INV       = "lekvane__inv_1"
PNINV     = "lekvane__pninv_1"

# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------

def test_constant_current_crosses_at_cv_over_2i():
    capacitance, current, supply = 2e-15, 1e-10, 0.30
    expected = capacitance * supply / (2 * current)
    falling = delay.integrate(lambda t, v: -current / capacitance, supply, supply / 2, 1.0)
    rising = delay.integrate(lambda t, v: current / capacitance, 0.0, supply / 2, 1.0, 1e-7)
    assert falling == pytest.approx(expected, rel=1e-9, abs=0)
    assert rising == pytest.approx(expected, rel=1e-9, abs=0)


def test_doubling_current_crosses_at_its_closed_form():
    # I = I0 2^(t/T) moves C from V to V/2 when I0 T (2^(t/T) - 1) / ln 2 = C V / 2
    capacitance, start, supply, period = 2e-15, 1e-11, 0.30, 1e-6
    expected = period * math.log2(1 + capacitance * supply * math.log(2) / (2 * start * period))

    def rate(moment, level):
        return -start * 2 ** (moment / period) / capacitance

    found = delay.integrate(rate, supply, supply / 2, 1.0, period / 3)
    assert found == pytest.approx(expected, rel=1e-7, abs=0)


def test_integrator_without_crossing_by_its_stop():
    assert delay.integrate(lambda t, v: -1.0, 0.3, 0.15, 0.1) is None


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def row(estimate, reference=1e-6, edge="rise", supply=0.30, cell=INV):
    return Row(cell, edge, supply, Edge(reference, 1e-7), Edge(None), estimate)


@pytest.mark.parametrize("ratio", [1.2501, 0.7499])
def test_error_just_past_the_tolerance_fails(ratio):
    failures = delay.judge([row(ratio * 1e-6)], {})
    assert len(failures) == 1 and "not a listed miss" in failures[0]


@pytest.mark.parametrize("ratio", [1.2499, 0.7501])
def test_error_just_inside_the_tolerance_passes(ratio):
    assert delay.judge([row(ratio * 1e-6)], {}) == []


def test_listed_miss_is_held_while_it_misses():
    missing = row(1.4e-6)
    assert delay.judge([missing], {missing.key: "reason"}) == []


def test_listed_miss_that_passes_fails():
    passing = row(1.1e-6)
    failures = delay.judge([passing], {passing.key: "reason"})
    assert len(failures) == 1 and "does not miss" in failures[0]


def test_listed_miss_without_its_row_fails():
    failures = delay.judge([row(1.1e-6)], {(PNINV, "fall", 0.15): "reason"})
    assert len(failures) == 1 and "does not miss" in failures[0]


def test_estimator_without_crossing_fails_where_ngspice_has_one():
    failures = delay.judge([row(None)], {})
    assert len(failures) == 1 and "estimator none" in failures[0]


def test_edge_without_ngspice_crossing_is_reported_not_judged():
    untimed = row(1e-6, reference=None)
    assert delay.judge([untimed], {}) == []
    assert delay.status(untimed) == "no crossing"


@pytest.mark.parametrize("first, second, expected", [
    (-0.20, 0.10, "a"), (0.10, -0.20, "b"), (0.15, 0.12, "a"), (0.12, 0.15, "b")])
def test_largest_error_in_both_orders(first, second, expected):
    assert delay.largest({"a": first, "b": second}) == expected
    assert delay.largest({"b": second, "a": first}) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        delay.largest({})


# ----------------------------------------------------------------------------
# Current tables
# ----------------------------------------------------------------------------

COLUMNS = ["i(vl0d_x0)", "i(vl0u_x1)"]


def table_text(damage=None) -> str:
    lines = [" ".join(["v-sweep", "v(g)", "v(d)"] + COLUMNS)]
    for gate in delay.AXIS:
        for drain in delay.AXIS:
            current = 1e-12 * 10 ** (gate / 0.08) * (1 - math.exp(-drain / 0.0258))
            lines.append(f"{drain:.6e} {gate:.6e} {drain:.6e} {current:.6e} {2 * current:.6e}")
    if damage == "nan":
        lines[100] = lines[100].rsplit(" ", 1)[0] + " nan"
    elif damage == "header":
        lines[0] = lines[0].replace("i(vl0u_x1)", "i(vl0u_x2)")
    elif damage == "short":
        lines[100] = lines[100].rsplit(" ", 1)[0]
    elif damage == "rows":
        lines = lines[:-1]
    elif damage == "grid":
        words = lines[5].split()
        words[2] = "0.5"
        lines[5] = " ".join(words)
    elif damage == "backwards":
        lines = [lines[0]] + [" ".join(line.split()[:4] + [f"{-float(line.split()[4]):.6e}"])
                              for line in lines[1:]]
    return "\n".join(lines) + "\n"


def test_read_table_of_made_up_currents(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text(table_text())
    found = delay.read_table(path, COLUMNS)
    gate, drain = delay.AXIS.index(0.2), delay.AXIS.index(0.1)
    assert found[COLUMNS[0]][gate, drain] == pytest.approx(
        1e-12 * 10 ** 2.5 * (1 - math.exp(-0.1 / 0.0258)), rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "nan", "header", "short", "rows", "grid",
                                    "backwards"])
def test_read_table_refuses_missing_or_garbled(tmp_path, damage):
    path = tmp_path / "currents.txt"
    if damage != "missing":
        path.write_text(table_text(damage))
    with pytest.raises(ValueError):
        delay.read_table(path, COLUMNS)


def test_read_charge_and_wave_refuse_missing_or_short(tmp_path):
    stage = synthetic_stage(INV, tmp_path)
    with pytest.raises(ValueError):
        delay.read_charge(tmp_path / "charge.txt", [stage], (0.30,))
    path = tmp_path / "fo1.txt"
    path.write_text("time v(b) v(y) v(z)\n0 0 0 0\n1e-9 0 0\n2e-9 0 0 0\n")
    with pytest.raises(ValueError):
        delay.read_wave(path)
    path.write_text("time v(b) v(y)\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    with pytest.raises(ValueError):
        delay.read_wave(path)


# ----------------------------------------------------------------------------
# Charge run and waveforms
# ----------------------------------------------------------------------------

def test_capacitance_cancels_currents_the_level_sets():
    supply, capacitance = 0.30, 2e-15
    low, high = -delay.CHARGE_MARGIN, supply + delay.CHARGE_MARGIN
    slope = (high - low) / delay.CHARGE_RAMP
    times = np.linspace(0, 2 * delay.CHARGE_RAMP, 4001)
    levels = np.where(times <= delay.CHARGE_RAMP, low + slope * times,
                      low + slope * (2 * delay.CHARGE_RAMP - times))
    current = capacitance * np.where(times <= delay.CHARGE_RAMP, slope, -slope) \
        + 1e-8 * np.exp(levels / 0.05)
    grid, found = delay.capacitance(times, current, supply)
    assert grid[0] == 0 and grid[-1] == pytest.approx(supply)
    assert found == pytest.approx(capacitance, rel=1e-3)


def straight_wave(supply=0.30, half=1e-3, delay_time=2e-5, ramp=1e-5):
    """Input and output as straight ramps, the output delay_time behind half the input."""
    first = delay.LEAD * half
    times = np.linspace(0, first + 2 * half, 200001)

    def edge(start, rising):
        fraction = np.clip((times - start) / ramp, 0, 1)
        return supply * (fraction if rising else 1 - fraction)

    second = first + half
    driven = np.where(times < second, edge(first, False), edge(second, True))
    output = np.where(times < second, edge(first + delay_time, True),
                      edge(second + delay_time, False))
    return np.column_stack([times, driven, output, driven])


def test_wave_edges_of_straight_ramps():
    found = delay.wave_edges(straight_wave(), 1e-3, 0.30)
    for edge in delay.EDGES:
        assert found[edge].delay == pytest.approx(2e-5, rel=1e-4)
        assert found[edge].slew == pytest.approx(0.6e-5, rel=1e-3)
    assert delay.settled(straight_wave(), 1e-3, 0.30)


def test_wave_without_output_crossing_has_no_delay():
    table = straight_wave()
    table[:, 2] = 0.14
    found = delay.wave_edges(table, 1e-3, 0.30)
    assert found["rise"].delay is None and found["fall"].delay is None


def test_unsettled_wave_is_seen():
    table = straight_wave(delay_time=0.95e-3)
    assert not delay.settled(table, 1e-3, 0.30)


# ----------------------------------------------------------------------------
# Extracted stages
# ----------------------------------------------------------------------------

NETLISTS = {
    INV: ("* {cell}\n.subckt {cell} A Y VDD VSS\n"
          "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15\n"
          "X1 VDD A Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.155\n"
          "Cw0 A Y 1e-16\n.ends {cell}\n"),
    PNINV: ("* {cell}\n.subckt {cell} A Y VDD VSS\n"
            "X0 Y VSS s0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25\n"
            "X1 s0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25\n"
            "X2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.35\n.ends {cell}\n"),
}


def synthetic_stage(cell, folder, text=None):
    path = folder / f"{cell}.spice"
    path.write_text(text or NETLISTS[cell].format(cell=cell))
    return delay.read_stage(path, cell)


def test_stages_split_into_networks(tmp_path):
    inv, pninv = synthetic_stage(INV, tmp_path), synthetic_stage(PNINV, tmp_path)
    assert [item.name for item in inv.pull_down] == ["x0"] and not inv.held_on
    assert [item.name for item in pninv.pull_up] == ["x0", "x1"] and pninv.held_on
    assert [item.name for item in pninv.branches("pull_up")] == ["x0"]


@pytest.mark.parametrize("change", [
    ("A Y VDD VSS", "A Y VSS VDD"),
    ("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet"),
    ("X1 VDD A Y VDD", "X1 VDD A Y VSS"),
    ("X0 Y A VSS VSS", "X0 Y A VDD VSS"),
])
def test_stage_refuses_a_garbled_netlist(tmp_path, change):
    text = NETLISTS[INV].format(cell=INV).replace(*change)
    with pytest.raises(ValueError):
        synthetic_stage(INV, tmp_path, text)


def test_missing_netlist_fails_the_command(tmp_path):
    out = tmp_path / "report.rst"
    code = delay.main(["--out", str(out), "--extracted", str(tmp_path / "none"),
                       "--work", str(tmp_path / "work")])
    assert code == 1 and not out.exists()


def test_extracted_cells_as_the_study_reads_them():
    assert (EXTRACTED / f"{INV}.spice").is_file(), "build/extracted is missing: copy or build it"
    inv = delay.read_stage(EXTRACTED / f"{INV}.spice", INV)
    pninv = delay.read_stage(EXTRACTED / f"{PNINV}.spice", PNINV)
    assert len(inv.pull_down) == 2 and len(inv.pull_up) == 1 and not inv.held_on
    assert len(pninv.pull_down) == 1 and len(pninv.pull_up) == 2 and pninv.held_on


# ----------------------------------------------------------------------------
# Synthetic study
# ----------------------------------------------------------------------------

def exponential_table(scale):
    axis = np.array(delay.AXIS)
    return scale * 1e-12 * 10 ** (axis[:, None] / 0.08) * (1 - np.exp(-axis[None, :] / 0.0258))


def synthetic_result(tmp_path):
    stages = [synthetic_stage(INV, tmp_path), synthetic_stage(PNINV, tmp_path)]
    # The pseudo-NMOS load is a tenth of its pull-down
    tables = {name: exponential_table(0.1 if name.startswith("i(vl1u") else 1.0)
              for name in delay.table_columns(stages)}
    levels = {supply: np.array(delay.steps(0.0, supply, delay.STEP))
              for supply in delay.SUPPLIES}
    loads = {(stage.cell, supply, edge): Load(levels[supply], np.full(levels[supply].size, 2e-15),
                                              np.full(levels[supply].size, 2e-16))
             for stage in stages for supply in delay.SUPPLIES for edge in delay.EDGES}
    transients = {(stage.cell, supply): Transients(
        1e-3, {edge: Edge(1e-6, 1e-7) for edge in delay.EDGES},
        {edge: Edge(1e-6, 1e-7) for edge in delay.EDGES})
        for stage in stages for supply in delay.SUPPLIES}
    return delay.analyse(stages, tables, loads, transients)


def test_coupling_of_nothing_changes_nothing(tmp_path):
    result = synthetic_result(tmp_path)
    flow = result.currents[INV]
    levels = np.array(delay.steps(0.0, 0.30, delay.STEP))
    still = Load(levels, np.full(levels.size, 2e-15), np.zeros(levels.size))
    for edge in delay.EDGES:
        plain = delay.estimate(flow, still, 0.30, edge, 1e-7)
        assert delay.estimate(flow, still, 0.30, edge, 1e-7, coupled=True) == \
            pytest.approx(plain, rel=1e-9)


def test_report_prints_each_listed_miss(tmp_path, monkeypatch):
    result = synthetic_result(tmp_path)
    worst = max(result.rows, key=lambda item: abs(item.error))
    monkeypatch.setattr(delay, "MISSES", {worst.key: "reason"})
    text = delay.report(result)
    misses = tables(section(sections(text), 8))[0]
    assert misses == [{"Cell": worst.cell, "Edge": worst.edge,
                       "Supply (V)": f"{worst.supply:.2f}",
                       "Reason": "reason"}]
    assert delay.report(result) == text


# ----------------------------------------------------------------------------
# Committed report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def report():
    assert REPORT.is_file(), f"{REPORT} is missing"
    return REPORT.read_text()


def delays(report):
    return tables(section(sections(report), 5))[0]


def test_report_names_its_generator_and_no_path(report):
    assert report.splitlines()[3] == (".. Generated by lekvane.study.delay "
                                      "(python -m lekvane.study.delay); do not edit")
    assert str(ROOT) not in report and "/work" not in report


def test_report_covers_every_cell_edge_and_supply(report):
    rows = delays(report)
    found = {(item["Cell"], item["Edge"], float(item["Supply (V)"])) for item in rows}
    assert found == {(cell, edge, supply) for cell in delay.CELLS for edge in delay.EDGES
                     for supply in delay.SUPPLIES}
    for item in rows:
        if item["Status"] == "pass":
            assert abs(float(item["Error (%)"])) <= 25.0
        else:
            assert item["Status"] in ("listed miss", "no crossing")


def test_report_pseudo_nmos_rise_through_its_load_is_the_slower_edge(report):
    rows = {(item["Edge"], item["Supply (V)"]): item for item in delays(report)
            if item["Cell"] == PNINV}
    both = 0
    for supply in delay.SUPPLIES:
        rise, fall = rows["rise", f"{supply:.2f}"], rows["fall", f"{supply:.2f}"]
        if "no crossing" in (rise["ngspice (us)"], fall["ngspice (us)"]):
            continue
        both += 1
        assert float(rise["ngspice (us)"]) > float(fall["ngspice (us)"]), supply
        assert float(rise["Estimator (us)"]) > float(fall["Estimator (us)"]), supply
    assert both > 0


def test_report_lists_the_module_misses(report):
    lines = section(sections(report), 8)
    if not delay.MISSES:
        assert any("lists no miss" in line for line in lines)
    else:
        found = {(item["Cell"], item["Edge"], float(item["Supply (V)"]))
                 for item in tables(lines)[0]}
        assert found == set(delay.MISSES)


# ----------------------------------------------------------------------------
# Second decks
# ----------------------------------------------------------------------------

def stages():
    assert (EXTRACTED / f"{INV}.spice").is_file(), "build/extracted is missing: copy or build it"
    return [delay.read_stage(EXTRACTED / f"{INV}.spice", INV)]


OP_DECK = """* one pull-down finger and the pull-up of lekvane__inv_1 at fixed levels
{header}
vg g 0 0.2
vd d 0 0.1
vlead d dd 0
xn dd g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15 ad=0.07338 pd=0.8 as=0.13647 ps=1.56
vgo go 0 0.2025
vdo do 0 0.1025
vleado do ddo 0
xo ddo go 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15 ad=0.07338 pd=0.8 as=0.13647 ps=1.56
* pull-up with its source and body on a 0.30 V supply
vdd vdd 0 0.3
vgp gp 0 0.1
vdp dp 0 0.2
vleadp pd dp 0
xp pd gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.155 ad=0.1113 pd=1.37 as=0.1113 ps=1.37
.control
set num_threads=1
set numdgt=10
op
print i(vlead) i(vleado) i(vleadp)
.endc
.end
"""


@pytest.mark.ngspice
def test_table_point_against_an_op_deck(tmp_path):
    chosen = stages()
    runner = delay.Runner(tmp_path)
    tables = delay.run_tables(runner, chosen)
    figures = spice.run(OP_DECK.format(header=spice.header("tt", 27).rstrip()),
                        tmp_path / "op", ["i(vlead)", "i(vleado)", "i(vleadp)"])

    gate, drain = delay.AXIS.index(0.2), delay.AXIS.index(0.1)
    assert tables["i(vl0d_x0)"][gate, drain] == pytest.approx(figures["i(vlead)"], rel=1e-4)
    assert tables["i(vl0u_x1)"][gate, drain] == pytest.approx(figures["i(vleadp)"], rel=1e-4)

    # Between the points, through the spline
    finger = delay.Network([tables["i(vl0d_x0)"]])
    assert finger(0.2025, 0.1025) == pytest.approx(figures["i(vleado)"], rel=1e-3)


AC_DECK = """* C_L of lekvane__inv_1 at 0.30 V and 0.15 V out, by AC
{header}
.include {netlist}
vdd vdd 0 0.3
va a 0 0.3
vz z 0 0
vo y 0 dc 0.15 ac 1
xd a y vdd 0 lekvane__inv_1
xl y z vdd 0 lekvane__inv_1
.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
let c_l = -imag(i(vo)) / (2 * pi * 1e6)
print c_l
.endc
.end
"""


@pytest.mark.ngspice
def test_load_capacitance_against_an_ac_deck(tmp_path):
    chosen = stages()
    runner = delay.Runner(tmp_path)
    path = runner.run(delay.charge_deck(chosen, (0.30,)), "charge", delay.CHARGE_FILE,
                      delay.netlists(chosen))
    load = delay.read_charge(path, chosen, (0.30,))[INV, 0.30, "fall"]
    figures = spice.run(AC_DECK.format(header=spice.header("tt", 27).rstrip(),
                                       netlist=EXTRACTED / f"{INV}.spice"),
                        tmp_path / "ac", ["c_l"])
    assert load(0.15) == pytest.approx(figures["c_l"], rel=5e-3)
