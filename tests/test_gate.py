# ----------------------------------------------------------------------------
# test_gate.py    Input resistance of a stage from an RC extraction
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import pytest

from lekvane import spice
from lekvane.cells import make_cell
from lekvane.characterise.gate import GateError, effective, read, stage_resistance

ROOT = Path(__file__).resolve().parents[1]
CLOCK_BUFFER = "lekvane__clkbuf_16"
RC_NETLIST = ROOT / "build" / "extracted_rc" / f"{CLOCK_BUFFER}.spice"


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
    pytest.param(DEVICES + "R0 A A__1 10\nR1 A A__2 10\n", "not joined", id="gate_left_out"),
    pytest.param(DEVICES + "R0 A A__1 10\nR1 A A__2 10\nR2 A__9 A__3 10\n", "not joined",
                 id="gate_apart"),
    pytest.param(DEVICES.replace("A__3", "Y__3") + "R0 A A__1 10\nR1 A A__2 10\n", "2 gates",
                 id="gate_missing"),
])
def test_garbled_netlists_fail(tmp_path, body, message):
    with pytest.raises(GateError, match=message):
        stage_resistance(netlist(tmp_path, body), make_cell("inv", 1))


def test_gate_on_a_floating_island_fails():
    # n2 and n3 join each other but no driving node
    resistors = [("A", "n1", 100.0), ("n2", "n3", 100.0)]
    with pytest.raises(GateError, match="n3 is not joined"):
        effective(resistors, {"A"}, ["n1", "n3"])
    with pytest.raises(GateError, match="n3 is not joined"):
        effective(list(reversed(resistors)), {"A"}, ["n3", "n1"])


def test_resistor_named_from_an_unlabelled_node_is_kept(tmp_path):
    # R2 reaches gate A__3 from a node that carries no net label
    body = DEVICES + "R0 A A__1 10\nR1 A A__2 10\nR2 n7 A__3 10\nR3 A__1 n7 5\n"
    (stage,) = stage_resistance(netlist(tmp_path, body), make_cell("inv", 1))
    assert stage.farthest == pytest.approx(25.0, rel=1e-9, abs=0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GateError, match="cannot be read"):
        read(tmp_path / "none.spice", "lekvane__inv_1")


# ----------------------------------------------------------------------------
# The extracted clock buffer
# ----------------------------------------------------------------------------

# The networks below are read from the netlist here, apart from the product's
# reader and its choice of driving node, so a resistor that the product loses
# shows as a difference in the figures.

@dataclass(frozen=True)
class Network:
    resistors: list[tuple[str, str, str, float]]    # name, node, node, ohm
    drivers: list[str]
    gates: list[str]


def subcircuit(path: Path, cell: str) -> tuple[list[str], list[list[str]]]:
    """Ports and element lines of one subcircuit."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, f"{path}: continuation with no line before it"
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1:2] == [cell]:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    assert ports is not None, f"{path} holds no subcircuit {cell}"
    return ports, elements


def own_network(path: Path, cell: str, net: str) -> Network:
    """Every resistor joined to the node named after the net, and the gates on them.

    A net that is a port of the cell is driven from its port node. Any other
    net is driven from every drain or source terminal on it, all tied.
    """
    ports, elements = subcircuit(path, cell)
    resistors, devices = [], []
    for words in elements:
        kind = words[0][0].lower()
        if kind == "r":
            assert len(words) >= 4, f"{path}: resistor line {' '.join(words)!r} is cut short"
            resistors.append((words[0], words[1], words[2], float(words[3])))
        elif kind == "x":
            assert len(words) >= 6, f"{path}: device line {' '.join(words)!r} is cut short"
            devices.append(words[1:4])

    # Grow the net out from its named node through any resistor
    nodes, grown = {net}, True
    while grown:
        reached = {node for _, a, b, _ in resistors if a in nodes or b in nodes
                   for node in (a, b)}
        grown = not reached <= nodes
        nodes |= reached

    kept = [resistor for resistor in resistors if resistor[1] in nodes or resistor[2] in nodes]
    gates = [gate for _, gate, _ in devices if gate in nodes]
    if net in ports:
        drivers = [net]
    else:
        drivers = sorted({node for drain, _, source in devices for node in (drain, source)
                          if node in nodes})
    assert kept and gates and drivers, f"{path}: net {net} has no resistor, gate or driver"
    return Network(kept, drivers, gates)


def network_deck(network: Network, title: str, probed: list[str], currents=False) -> str:
    # 1 mA into one gate at a time with every driver held at 0 V: the gate's
    # voltage in mV is its resistance in ohm
    lines = [f"* {title}", f".option gmin={spice.GMIN:g} abstol={spice.ABSTOL:g}"]
    lines += [f"{name} {a} {b} {value!r}" for name, a, b, value in network.resistors]
    lines += [f"vdrive{k} {node} 0 0" for k, node in enumerate(network.drivers)]
    lines += [f"iprobe{k} 0 {gate} 0" for k, gate in enumerate(probed)]
    lines += [".control", "set num_threads=1"]
    for k, gate in enumerate(probed):
        lines += [f"alter iprobe{k} dc=1e-3", "op", f"let ohm{k} = v({gate}) / 1e-3",
                  f"print ohm{k}"]
        if currents:
            lines += [f"print @{name.lower()}[i]" for name, *_ in network.resistors]
        lines.append(f"alter iprobe{k} dc=0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def solve(network: Network, folder: Path, title: str) -> dict[str, float]:
    """Resistance from the drivers to each gate, from ngspice."""
    figures = spice.run(network_deck(network, title, network.gates), folder,
                        [f"ohm{k}" for k in range(len(network.gates))])
    return {gate: figures[f"ohm{k}"] for k, gate in enumerate(network.gates)}


def agrees(stage, own: dict[str, float]) -> bool:
    return (stage.nearest == pytest.approx(min(own.values()), rel=0.01, abs=0)
            and stage.farthest == pytest.approx(max(own.values()), rel=0.01, abs=0))


@pytest.fixture(scope="module")
def clock_buffer(tmp_path_factory):
    assert RC_NETLIST.is_file(), f"{RC_NETLIST} is missing: run make library first"
    folder = tmp_path_factory.mktemp("clock_buffer")
    found = {}
    for net in ("A", "mid"):
        network = own_network(RC_NETLIST, CLOCK_BUFFER, net)
        found[net] = network, solve(network, folder / net, f"{net} net of {CLOCK_BUFFER}")
    return found


def test_clock_buffer_16_against_ngspice(clock_buffer):
    stages = stage_resistance(RC_NETLIST, make_cell("clkbuf", 16))
    assert [(stage.input, stage.gates) for stage in stages] == [("A", 12), ("mid", 48)]
    for stage in stages:
        network, own = clock_buffer[stage.input]
        assert len(network.gates) == stage.gates, stage.input
        assert all(100 < value < 1e4 for value in own.values()), own
        assert agrees(stage, own), (stage, min(own.values()), max(own.values()))


def bridges(resistors: list[tuple[str, str, str, float]]) -> set[str]:
    """Resistors whose loss would cut their two nodes apart."""
    found = set()
    for name, a, b, _ in resistors:
        others = [(x, y) for other, x, y, _ in resistors if other != name]
        reached, grown = {a}, True
        while grown:
            more = {node for x, y in others if x in reached or y in reached for node in (x, y)}
            grown = not more <= reached
            reached |= more
        if b not in reached:
            found.add(name)
    return found


def test_a_resistor_lost_by_the_reader_is_caught(clock_buffer, tmp_path, monkeypatch):
    from lekvane.characterise import gate

    # Of the mid resistors that leave every node joined when lost, the one
    # carrying most of the farthest gate's current
    network, own = clock_buffer["mid"]
    farthest = max(own, key=own.get)
    text = network_deck(network, f"currents to {farthest}", [farthest], currents=True)
    names = [f"@{name.lower()}[i]" for name, *_ in network.resistors]
    currents = spice.run(text, tmp_path / "currents", names)
    cuts = bridges(network.resistors)
    loops = [resistor for resistor in network.resistors if resistor[0] not in cuts]
    lost = max(loops, key=lambda resistor: abs(currents[f"@{resistor[0].lower()}[i]"]))

    def loses_one(path, cell):
        resistors, devices = read(path, cell)
        resistors.remove(lost[1:])
        return resistors, devices

    monkeypatch.setattr(gate, "read", loses_one)
    stages = stage_resistance(RC_NETLIST, make_cell("clkbuf", 16))
    assert not agrees(stages[1], own), (lost, stages[1])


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
