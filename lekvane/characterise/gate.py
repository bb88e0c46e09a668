# ----------------------------------------------------------------------------
# gate.py    Input resistance of a stage from an RC extraction
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lekvane import spice
from lekvane.cells import Cell


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class StageResistance:
    """Resistance from a stage's driving point to its nearest and farthest gate."""

    index: int
    input: str
    gates: int
    nearest: float      # ohm
    farthest: float     # ohm


def net(node: str) -> str:
    """Net of an extracted node: Magic names the pieces of net mid as mid__label0xt11."""
    return node.split("__", 1)[0]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read(path: Path, cell: str) -> tuple[list[tuple[str, str, float]], list[Device]]:
    """Resistors and transistors of one subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GateError(f"RC netlist of {cell} cannot be read ({error})") from None

    lines = [line.split() for _, line in spice.logical_lines(text)]

    inside = False
    resistors, devices = [], []
    for words in lines:
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("r"):
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise GateError(f"{path}: resistor line {' '.join(words)!r} has no value") \
                    from None
            if not (math.isfinite(value) and value > 0):
                raise GateError(f"{path}: resistor {words[0]} of {value!r} ohm")
            resistors.append((words[1], words[2], value))
        elif head.startswith("x"):
            if len(words) < 6:
                raise GateError(f"{path}: transistor line {' '.join(words)!r} is cut short")
            devices.append(Device(words[1], words[2], words[3]))
    if not devices:
        raise GateError(f"{path} holds no transistor of {cell}")
    if not resistors:
        raise GateError(f"{path} holds no resistor of {cell}: not an RC extraction")
    return resistors, devices


# ----------------------------------------------------------------------------
# Effective resistance
# ----------------------------------------------------------------------------

def effective(resistors: list[tuple[str, str, float]], sources: set[str],
              targets: list[str]) -> list[float]:
    """Resistance from the source nodes, tied together, to each target node."""
    if not sources:
        raise GateError("no driving node")
    if not targets:
        raise GateError("no gate node")

    # Sources merge into one ground node
    tied = "__ground__"
    def name(node: str) -> str:
        return tied if node in sources else node

    # Only nodes joined to a driving node enter the matrix. numpy does not
    # always find the matrix singular when an island floats, and a gate on
    # one was given a resistance 1e14 times too large.
    joined = {tied}
    edges = [(name(a), name(b)) for a, b, _ in resistors]
    grown = True
    while grown:
        grown = False
        for a, b in edges:
            if (a in joined) != (b in joined):
                joined |= {a, b}
                grown = True
    resistors = [resistor for resistor in resistors if name(resistor[0]) in joined]
    nodes = sorted(joined - {tied})
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        a, b = name(a), name(b)
        if a == b:
            continue
        conductance = 1.0 / value
        for node in (a, b):
            if node != tied:
                matrix[index[node], index[node]] += conductance
        if a != tied and b != tied:
            matrix[index[a], index[b]] -= conductance
            matrix[index[b], index[a]] -= conductance

    found = []
    for target in targets:
        if target in sources:
            found.append(0.0)
            continue
        if target not in index:
            raise GateError(f"gate node {target} is not joined to a driving node")
        current = np.zeros(len(nodes))
        current[index[target]] = 1.0
        try:
            voltage = np.linalg.solve(matrix, current)
        except np.linalg.LinAlgError:
            raise GateError(f"gate node {target} is not joined to a driving node") from None
        value = float(voltage[index[target]])
        if not (math.isfinite(value) and value >= 0):
            raise GateError(f"gate node {target} is not joined to a driving node")
        found.append(value)
    return found


def stage_resistance(path: Path, cell: Cell) -> list[StageResistance]:
    """For every stage, the resistance from its driver to its nearest and farthest gate.

    The first stage is driven from the input pin's label, a later stage from
    the drains of the stage before it.
    """
    resistors, devices = read(path, cell.name)
    found = []
    for stage in cell.stages:
        gates = [device.gate for device in devices if net(device.gate) == stage.input]
        expected = stage.pull_down.fingers
        if stage.style == "cmos":
            expected += stage.pull_up.fingers
        if len(gates) != expected:
            raise GateError(f"{cell.name} stage {stage.index}: {len(gates)} gates on "
                            f"{stage.input}, not {expected}")
        if stage.index == 0:
            sources = {stage.input}
        else:
            sources = {terminal for device in devices
                       if net(device.gate) == cell.stages[stage.index - 1].input
                       for terminal in (device.drain, device.source)
                       if net(terminal) == stage.input}
        values = effective([r for r in resistors if stage.input in (net(r[0]), net(r[1]))],
                           sources, gates)
        found.append(StageResistance(stage.index, stage.input, len(gates), min(values),
                                     max(values)))
    return found
