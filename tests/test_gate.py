# ----------------------------------------------------------------------------
# test_gate.py    Input resistance of a stage from an RC extraction
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from lekvane import spice
from lekvane.cells import make_cell
from lekvane.characterise.gate import GateError, effective, read, stage_resistance

ROOT = Path(__file__).resolve().parents[1]
RC_NETLIST = ROOT / "build" / "extracted_rc" / "lekvane__clkbuf_16.spice"


# ----------------------------------------------------------------------------
# Hand networks
# ----------------------------------------------------------------------------

def test_series_ladder_by_hand():
    # A -100- n1 -200- n2, gates at n1 and n2
    resistors = [("A", "n1", 100.0), ("n1", "n2", 200.0)]
    assert effective(resistors, {"A"}, ["n1", "n2"]) == pytest.approx([100.0, 300.0], rel=1e-9,
                                                                      abs=0)


def test_parallel_paths_by_hand():
    # Two 200 ohm paths to n1, then 50 ohm on to n2
    resistors = [("A", "n1", 200.0), ("A", "n1", 200.0), ("n1", "n2", 50.0)]
    assert effective(resistors, {"A"}, ["n2", "n1"]) == pytest.approx([150.0, 100.0], rel=1e-9,
                                                                      abs=0)


def test_tied_sources_by_hand():
    # Drains d1 and d2 both drive: n sits 100 ohm from each
    resistors = [("d1", "n", 100.0), ("d2", "n", 100.0)]
    assert effective(resistors, {"d1", "d2"}, ["n"]) == pytest.approx([50.0], rel=1e-9, abs=0)


def netlist(tmp_path, body: str) -> Path:
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt lekvane__inv_1 A Y VDD VSS\n{body}.ends\n")
    return path


DEVICES = ("X0 Y A__1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15\n"
           "X1 VSS A__2 Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15\n"
           "X2 Y A__3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.155\n")


@pytest.mark.parametrize("near, far", [(100.0, 400.0), (400.0, 100.0)])
def test_nearest_and_farthest_in_both_orders(tmp_path, near, far):
    path = netlist(tmp_path, DEVICES + f"R0 A A__1 {near}\nR1 A A__2 {far}\nR2 A__1 A__3 10\n")
    (stage,) = stage_resistance(path, make_cell("inv", 1))
    assert stage.gates == 3
    assert stage.nearest == pytest.approx(min(near, far), rel=1e-9, abs=0)
    assert stage.farthest == pytest.approx(max(near + 10, far), rel=1e-9, abs=0)


@pytest.mark.parametrize("body, message", [
    pytest.param(DEVICES + "R0 A A__1 x\n", "no value", id="garbled_value"),
    pytest.param(DEVICES + "R0 A A__1 -5\n", "ohm", id="negative"),
    pytest.param(DEVICES, "not an RC extraction", id="no_resistor"),
    pytest.param("R0 A A__1 10\n", "no transistor", id="no_device"),
    pytest.param(DEVICES + "R0 A A__1 10\nR1 A A__2 10\n", "no resistor", id="gate_left_out"),
    pytest.param(DEVICES + "R0 A A__1 10\nR1 A A__2 10\nR2 A__9 A__3 10\n", "not joined",
                 id="gate_apart"),
    pytest.param(DEVICES.replace("A__3", "Y__3") + "R0 A A__1 10\nR1 A A__2 10\n", "2 gates",
                 id="gate_missing"),
])
def test_garbled_netlists_fail(tmp_path, body, message):
    with pytest.raises(GateError, match=message):
        stage_resistance(netlist(tmp_path, body), make_cell("inv", 1))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GateError, match="cannot be read"):
        read(tmp_path / "none.spice", "lekvane__inv_1")


# ----------------------------------------------------------------------------
# The extracted clock buffer
# ----------------------------------------------------------------------------

def test_clock_buffer_16_against_ngspice(tmp_path):
    assert RC_NETLIST.is_file(), f"{RC_NETLIST} is missing: run make library first"
    cell = make_cell("clkbuf", 16)
    stages = stage_resistance(RC_NETLIST, cell)
    assert [(stage.input, stage.gates) for stage in stages] == [("A", 12), ("mid", 48)]

    # The mid net alone in ngspice, drains of the first stage grounded and
    # 1 mA driven into each gate in turn: the gate's voltage is the figure
    resistors, devices = read(RC_NETLIST, cell.name)
    drains = sorted({t for d in devices if d.gate.split("__")[0] == "A"
                     for t in (d.drain, d.source) if t.split("__")[0] == "mid"})
    gates = [d.gate for d in devices if d.gate.split("__")[0] == "mid"]
    lines = ["* mid net of lekvane__clkbuf_16", ".option gmin=1e-15 abstol=1e-16"]
    lines += [f"r{k} {a} {b} {value}" for k, (a, b, value) in enumerate(resistors)
              if a.split("__")[0] == "mid"]
    lines += [f"v{k} {node} 0 0" for k, node in enumerate(drains)]
    values = []
    for gate in (gates[0], gates[-1]):
        deck = "\n".join([*lines, f"iprobe 0 {gate} 1e-3", ".control", "set num_threads=1", "op",
                          f"let r = v({gate}) / 1e-3", "print r", ".endc", ".end", ""])
        values.append(spice.run(deck, tmp_path / gate.replace("__", "_"), ["r"])["r"])
    assert all(100 < value < 1e4 for value in values), values
    figures = effective([r for r in resistors if r[0].split("__")[0] == "mid"], set(drains),
                        [gates[0], gates[-1]])
    assert figures == pytest.approx(values, rel=0.01, abs=0)
    assert stages[1].nearest <= min(values) * 1.01 and stages[1].farthest >= max(values) * 0.99


# ----------------------------------------------------------------------------
# Datasheet section and the cells it is for
# ----------------------------------------------------------------------------

def test_gate_section_lists_each_stage():
    from lekvane.characterise.gate import StageResistance
    from lekvane.views.datasheet import _gate_section

    lines = _gate_section("lekvane__clkbuf_16", [StageResistance(0, "A", 12, 328.6, 872.1),
                                                 StageResistance(1, "mid", 48, 465.5, 1034.9)], 5)
    assert lines[0] == "5. Input resistance"
    assert "1      mid    48     466                 1035" in "\n".join(lines)


@pytest.mark.parametrize("nearest, farthest", [(500.0, 400.0), (-1.0, 400.0),
                                               (100.0, float("nan"))])
def test_gate_section_refuses_figures_out_of_order(nearest, farthest):
    from lekvane.characterise.gate import StageResistance
    from lekvane.views.datasheet import DatasheetError, _gate_section

    with pytest.raises(DatasheetError, match="not in order"):
        _gate_section("lekvane__clkbuf_16", [StageResistance(1, "mid", 48, nearest, farthest)], 5)


@pytest.mark.parametrize("function, drive, expected", [("inv", 16, False), ("inv", 17, True),
                                                       ("clkbuf", 16, True), ("clkbuf", 8, False)])
def test_split_cells(function, drive, expected):
    from lekvane.build import split

    assert split(make_cell(function, drive)) == expected
