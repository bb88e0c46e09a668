# ----------------------------------------------------------------------------
# delay.py    Delay integral against the extracted FO1 pair
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from lekvane import spice
from lekvane.characterise.run import workers
from lekvane.study.pseudo import crossing
from lekvane.study.unit import steps
from lekvane.tech.devices import NFET, NFET_LVT, PFET
from lekvane.views import banner, digits, rst_heading, rst_table

# ----------------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------------

CELLS    = ("lekvane__inv_1", "lekvane__pninv_1")
SUPPLIES = tuple(steps(0.15, 0.40, 0.05))
CORNER   = "tt"
TEMP     = 27.0
EDGES    = ("rise", "fall")
PORTS    = ("a", "y", "vdd", "vss")

# Current tables (V)
TOP   = 0.40
STEP  = 0.005
AXIS  = tuple(steps(0.0, TOP, STEP))

TOLERANCE = 0.25

# Listed misses, keyed by cell, output edge and supply, each with its reason
MISSES: dict[tuple[str, str, float], str] = {}

# ----------------------------------------------------------------------------
# Charge run
# ----------------------------------------------------------------------------

# Triangle on the output net (s, V). It runs a margin past both rails so that
# the rising and falling halves both cover the whole swing.
CHARGE_RAMP   = 1e-9
CHARGE_STEP   = 1e-12
CHARGE_MARGIN = 0.02

# ----------------------------------------------------------------------------
# Reference transient
# ----------------------------------------------------------------------------

# The half period is HALF_FACTOR time constants of the weaker network, and is
# doubled up to TRIES times until every node has settled before each edge.
HALF_FACTOR = 20
TRIES       = 3
STEPS       = 4000
LEAD        = 0.1
SOURCE_EDGE = 1e-9
SETTLE      = 0.01
LOW_SHARE   = 0.2
HIGH_SHARE  = 0.8

# The estimator gives up at STOP_FACTOR time constants past its ramp
STOP_FACTOR = 1000

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parents[2]
REPORT    = ROOT / "doc" / "reports" / "delay_integral.rst"
EXTRACTED = ROOT / "build" / "extracted"
WORK      = ROOT / "build" / "study" / "delay"
COMMAND   = "python -m lekvane.study.delay"

TABLE_FILE  = "currents.txt"
CHARGE_FILE = "charge.txt"
WAVE_FILE   = "fo1.txt"
WAVE_COLUMNS = ("time", "v(b)", "v(y)", "v(z)")

REFERENCE = ("Computing With Subthreshold Leakage: Device/Circuit/Architecture Co-Design "
             "for Ultralow-Power Subthreshold Operation")


def millivolts(supply: float) -> int:
    return round(supply * 1000)


def short(cell: str) -> str:
    return cell.removeprefix("lekvane__")


# ----------------------------------------------------------------------------
# Extracted stages
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple[str, str, str, str]
    model: str
    parameters: str

    @property
    def gate(self) -> str:
        return self.nets[1]

    @property
    def body(self) -> str:
        return self.nets[3]

    def touches(self, net: str) -> bool:
        return net in (self.nets[0], self.nets[2])


@dataclass(frozen=True)
class Stage:
    cell: str
    text: str
    pull_down: tuple[Instance, ...]
    pull_up: tuple[Instance, ...]

    @property
    def held_on(self) -> bool:
        return self.pull_up[0].gate == "vss"

    def branches(self, network: str) -> tuple[Instance, ...]:
        """Instances of the network with a terminal on the output, one current lead each."""
        return tuple(item for item in getattr(self, network) if item.touches("y"))


def read_stage(path: Path, cell: str) -> Stage:
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"extracted netlist {path} cannot be read ({error})") from None

    ports, instances = None, []
    for number, line in spice.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1] != cell or ports is not None:
                raise ValueError(f"{path} line {number}: not the one subcircuit {cell}")
            ports = tuple(word.lower() for word in words[2:])
        elif keyword.startswith("x"):
            if len(words) < 6 or words[5] not in (NFET, NFET_LVT, PFET):
                raise ValueError(f"{path} line {number}: {words[0]} is not a device of the kit")
            nets = tuple(word.lower() for word in words[1:5])
            instances.append(Instance(words[0].lower(), nets, words[5], " ".join(words[6:])))
    if ports != PORTS:
        raise ValueError(f"{path}: {cell} has ports {ports}, not {' '.join(PORTS)}")

    pull_down = tuple(item for item in instances if item.model != PFET)
    pull_up = tuple(item for item in instances if item.model == PFET)
    _check_network(pull_down, "pull-down", "vss", ("a",), path)
    _check_network(pull_up, "pull-up", "vdd", ("a", "vss"), path)
    return Stage(cell, text, pull_down, pull_up)


def _check_network(instances, name: str, rail: str, gates: tuple[str, ...], path) -> None:
    if not any(item.touches("y") for item in instances):
        raise ValueError(f"{path}: the {name} network has no device on the output")
    other = "vdd" if rail == "vss" else "vss"
    for item in instances:
        drain, gate, source, body = item.nets
        if body != rail or gate not in gates or {drain, source} & {"a", other}:
            raise ValueError(f"{path}: {item.name} ({' '.join(item.nets)}) is not a "
                             f"{name} device with its body on {rail}")
    if len({item.gate for item in instances}) != 1:
        raise ValueError(f"{path}: the {name} gates are not on one net")


# ----------------------------------------------------------------------------
# Current tables
# ----------------------------------------------------------------------------

NETWORKS = ("pull_down", "pull_up")


def lead(index: int, network: str, instance: Instance) -> str:
    return f"vl{index}{network[5]}_{instance.name}"


def table_columns(stages: list[Stage]) -> list[str]:
    return [f"i({lead(index, network, item)})" for index, stage in enumerate(stages)
            for network in NETWORKS for item in stage.branches(network)]


def _network_lines(index: int, stage: Stage, network: str) -> list[str]:
    # Each network sits with its rail and body at ground. The pull-up's gate
    # and drain nodes are the negated sweeps, so both tables read gate drive
    # and drain level with the same signs.
    down = network == "pull_down"
    gate, drain = ("g", "d") if down else ("gp", "dp")
    rail = "vss" if down else "vdd"
    lines = []
    for item in getattr(stage, network):
        names = {rail: "0", item.gate: gate}
        if item.touches("y"):
            names["y"] = f"y{index}{network[5]}_{item.name}"
            ends = (drain, names["y"]) if down else (names["y"], drain)
            lines.append(f"{lead(index, network, item)} {ends[0]} {ends[1]} 0")
        nets = [names.get(net, f"n{index}_{net}") for net in item.nets]
        lines.append(f"x{index}{network[5]}_{item.name} {' '.join(nets)} {item.model} "
                     f"{item.parameters}".rstrip())
    return lines


def table_deck(stages: list[Stage], pdk_root=None) -> str:
    lines = [f"* current tables of {' '.join(stage.cell for stage in stages)}, "
             f"{CORNER}, {TEMP:g} C",
             spice.header(CORNER, TEMP, pdk_root).rstrip(), "",
             "vg g 0 0", "vd d 0 0", "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    for index, stage in enumerate(stages):
        lines.append(f"* {stage.cell}")
        for network in NETWORKS:
            lines += _network_lines(index, stage, network)
    lines += [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
              "set wr_vecnames",
              f"dc vd 0 {TOP:g} {STEP:g} vg 0 {TOP:g} {STEP:g}",
              f"wrdata {TABLE_FILE} v(g) v(d) " + " ".join(table_columns(stages)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns: list[str]) -> dict[str, np.ndarray]:
    """Each current as an array over gate drive (first index) and drain level."""
    path = Path(path)
    lines = spice.wrdata_lines(path, "current table", ValueError)
    head = ["v-sweep", "v(g)", "v(d)"] + columns
    if [name.lower() for name in lines[0]] != head:
        raise ValueError(f"current table {path} does not name {' '.join(head[:4])} ... in "
                         f"order (header {' '.join(lines[0][:4])} ...)")
    table = spice.wrdata_rows(path, lines, "current table", ValueError)

    count = len(AXIS)
    if table.shape[0] != count * count:
        raise ValueError(f"current table {path} holds {table.shape[0]} rows, not {count * count}")
    gates = table[:, 1].reshape(count, count)
    drains = table[:, 2].reshape(count, count)
    axis = np.array(AXIS)
    if not (np.allclose(gates, axis[:, None], rtol=0, atol=1e-6)
            and np.allclose(drains, axis[None, :], rtol=0, atol=1e-6)):
        raise ValueError(f"current table {path} does not step gate and drain from 0 to "
                         f"{TOP:g} V in {STEP * 1000:g} mV")

    found = {}
    for offset, name in enumerate(columns):
        values = table[:, offset + 3].reshape(count, count)
        check_currents(values, f"{name} in {path}")
        found[name] = values
    return found


def check_currents(values: np.ndarray, where: str) -> None:
    # A swapped lead or sign shows as a current that does not rise with gate
    # drive at the full drain level
    top = values[:, -1]
    if np.any(np.diff(top) <= 0) or top[0] <= 0:
        raise ValueError(f"{where} does not rise with gate drive at {TOP:g} V drain level")
    if values.min() < -1e-3 * top[0]:
        raise ValueError(f"{where} runs backwards ({values.min():.3g} A)")


class Network:
    """Summed branch currents of one network as a bicubic spline over the table."""

    def __init__(self, tables: list[np.ndarray]):
        if not tables:
            raise ValueError("a network has no current table")
        axis = np.array(AXIS)
        self.spline = RectBivariateSpline(axis, axis, sum(tables), kx=3, ky=3, s=0)

    # Levels past the table are read at its edge. Only the integral with the
    # input's coupling of the error split reaches them, when the input drives
    # the output a little past a rail.
    def __call__(self, gate: float, drain: float) -> float:
        gate, drain = (min(max(value, 0.0), TOP) for value in (gate, drain))
        return float(self.spline.ev(gate, drain))


@dataclass
class Currents:
    """I_1 into the output from the pull-up and I_2 out of it through the pull-down."""
    pull_down: Network
    pull_up: Network
    held_on: bool

    def down(self, supply: float, vin: float, vout: float) -> float:
        return self.pull_down(vin, vout)

    def up(self, supply: float, vin: float, vout: float) -> float:
        drive = supply if self.held_on else supply - vin
        return self.pull_up(drive, supply - vout)

    def net(self, supply: float, vin: float, vout: float) -> float:
        return self.up(supply, vin, vout) - self.down(supply, vin, vout)


def currents(stage: Stage, index: int, tables: dict[str, np.ndarray],
             held_on: bool | None = None) -> Currents:
    networks = {}
    for network in NETWORKS:
        names = [f"i({lead(index, network, item)})" for item in stage.branches(network)]
        missing = [name for name in names if name not in tables]
        if missing:
            raise ValueError(f"{stage.cell}: the current table has no {missing[0]}")
        networks[network] = Network([tables[name] for name in names])
    return Currents(networks["pull_down"], networks["pull_up"],
                    stage.held_on if held_on is None else held_on)


# ----------------------------------------------------------------------------
# Load capacitance
# ----------------------------------------------------------------------------

# Each charge run drives one net in a triangle with the other ends held. C_L
# comes from the current of the output's ramp, and the input's coupling from
# the current of the output's holding source while the driver's input ramps.
RAMPED = {"o": "o", "i": "y"}


def start_levels(edge: str, supply: float) -> dict[str, float]:
    """Rail levels of the driver's input, the output and the load's output as an edge
    starts."""
    if edge == "fall":
        return {"a": 0.0, "y": supply, "z": 0.0}
    return {"a": supply, "y": 0.0, "z": supply}


def charge_tag(index: int, supply: float, edge: str, ramped: str) -> str:
    return f"{ramped}{index}_{millivolts(supply)}_{edge[0]}"


def charge_columns(stages: list[Stage], supplies=SUPPLIES) -> list[str]:
    return [f"i(v{read}_{charge_tag(index, supply, edge, ramped)})"
            for index in range(len(stages)) for supply in supplies for edge in EDGES
            for ramped, read in RAMPED.items()]


def _charge_lines(stage: Stage, tag: str, supply: float, edge: str, ramped: str) -> list[str]:
    # For C_L the driver's input is held at the level the edge ends on and the
    # load's output at the level it starts on. For the coupling the output is
    # held at its start level.
    levels = start_levels(edge, supply)
    held = {"a": supply - levels["a"], "z": levels["z"]} if ramped == "o" else \
        {"y": levels["y"], "z": levels["z"]}
    low, high = -CHARGE_MARGIN, supply + CHARGE_MARGIN
    nets = {"a": f"a_{tag}", "y": f"y_{tag}", "z": f"z_{tag}"}
    ramp_net = nets["y" if ramped == "o" else "a"]
    lines = [f"vdd_{tag} vdd_{tag} 0 {supply:g}"]
    lines += [f"v{net}_{tag} {nets[net]} 0 {level:g}" for net, level in held.items()]
    lines += [f"v{ramped}_{tag} {ramp_net} 0 pwl(0 {low:g} {CHARGE_RAMP:g} {high:g} "
              f"{2 * CHARGE_RAMP:g} {low:g})",
              f"xd_{tag} {nets['a']} {nets['y']} vdd_{tag} 0 {stage.cell}",
              f"xl_{tag} {nets['y']} {nets['z']} vdd_{tag} 0 {stage.cell}"]
    return lines


def charge_deck(stages: list[Stage], supplies=SUPPLIES, pdk_root=None) -> str:
    lines = [f"* output charge of the FO1 pairs, {CORNER}, {TEMP:g} C",
             spice.header(CORNER, TEMP, pdk_root).rstrip()]
    lines += [f".include {stage.cell}.spice" for stage in stages]
    for index, stage in enumerate(stages):
        for supply in supplies:
            for edge in EDGES:
                for ramped in RAMPED:
                    tag = charge_tag(index, supply, edge, ramped)
                    lines += _charge_lines(stage, tag, supply, edge, ramped)
    lines += [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
              "set wr_vecnames",
              f"tran {CHARGE_STEP:g} {2 * CHARGE_RAMP:g} 0 {CHARGE_STEP:g}",
              f"wrdata {CHARGE_FILE} " + " ".join(charge_columns(stages, supplies)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Load:
    """C_L against the output level and the input's coupling into the output against
    the input level, on the 5 mV grid of one supply (F)."""
    levels: np.ndarray
    total: np.ndarray
    coupling: np.ndarray

    def __call__(self, vout: float) -> float:
        return float(np.interp(vout, self.levels, self.total))

    def injection(self, vin: float) -> float:
        return float(np.interp(vin, self.levels, self.coupling))

    def coupled_charge(self) -> float:
        return float(np.trapezoid(self.coupling, self.levels))


def capacitance(times, current, supply: float) -> tuple[np.ndarray, np.ndarray]:
    """Capacitance from the current a source takes on the rising and falling halves of
    the triangle, whose difference cancels every current that the levels alone set."""
    low, high = -CHARGE_MARGIN, supply + CHARGE_MARGIN
    slope = (high - low) / CHARGE_RAMP
    rising = times <= CHARGE_RAMP
    falling = times >= CHARGE_RAMP
    levels = np.array(steps(0.0, supply, STEP))
    up = np.interp(levels, low + slope * times[rising], current[rising])
    down_levels = low + slope * (2 * CHARGE_RAMP - times[falling])
    down = np.interp(levels, down_levels[::-1], current[falling][::-1])
    return levels, (up - down) / (2 * slope)


def read_charge(path, stages: list[Stage], supplies=SUPPLIES) -> dict:
    path = Path(path)
    columns = charge_columns(stages, supplies)
    lines = spice.wrdata_lines(path, "charge run", ValueError)
    head = ["time"] + columns
    if [name.lower() for name in lines[0]] != head:
        raise ValueError(f"charge run {path} does not name time and the {len(columns)} "
                         f"currents in order (header {' '.join(lines[0][:4])} ...)")
    table = spice.wrdata_rows(path, lines, "charge run", ValueError)
    times = table[:, 0]
    if (times.size < 3 or np.any(np.diff(times) <= 0) or abs(times[0]) > 1e-15
            or abs(times[-1] - 2 * CHARGE_RAMP) > 1e-15):
        raise ValueError(f"charge run {path} does not run from 0 to {2 * CHARGE_RAMP:g} s "
                         "in rising time")

    found = {}
    for index, stage in enumerate(stages):
        for supply in supplies:
            for edge in EDGES:
                values = {}
                for ramped, read in RAMPED.items():
                    name = f"i(v{read}_{charge_tag(index, supply, edge, ramped)})"
                    current = table[:, 1 + columns.index(name)]
                    # The ramp's source takes current out of the output net, and
                    # the output's holding source takes what the input couples in
                    levels, values[ramped] = capacitance(
                        times, -current if ramped == "o" else current, supply)
                if np.any(values["o"] <= 0):
                    raise ValueError(f"{stage.cell} at {supply:.2f} V, {edge}: the charge run "
                                     "gives a load capacitance that is not positive")
                found[stage.cell, supply, edge] = Load(levels, values["o"], values["i"])
    return found


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def integrate(rate, start: float, level: float, stop: float, bend: float = 0.0):
    """Time at which v, from start at time 0 with dv/dt = rate(t, v), passes level, or
    None if it does not by stop. Steps up to bend are held to a twentieth of it."""
    direction = 1.0 if level > start else -1.0

    def passed(moment, state):
        return state[0] - level

    passed.terminal = True
    passed.direction = direction

    state, moment = [start], 0.0
    for end, step in ((bend, bend / 20), (stop, math.inf)):
        if end <= moment:
            continue
        solution = solve_ivp(lambda t, v: [rate(t, v[0])], (moment, end), state,
                             events=passed, rtol=1e-9, atol=1e-12, max_step=step)
        if solution.status == -1:
            raise ValueError(f"the integration failed: {solution.message}")
        if solution.t_events[0].size:
            return float(solution.t_events[0][0])
        state, moment = [float(solution.y[0, -1])], end
    return None


def dc_level(currents: Currents, supply: float, vin: float) -> float:
    def net(vout):
        return currents.net(supply, vin, vout)

    if not (net(0.0) > 0 > net(supply)):
        raise ValueError(f"the stage has no output level between the rails at "
                         f"{supply:.2f} V with its input at {vin:g} V")
    return brentq(net, 0.0, supply, xtol=1e-12, rtol=1e-12)


def input_levels(edge: str, supply: float) -> tuple[float, float]:
    return (supply, 0.0) if edge == "rise" else (0.0, supply)


def time_constant(currents: Currents, load: Load, supply: float) -> float:
    """Largest capacitance times the supply over the weaker network at full drive."""
    weaker = min(currents.up(supply, 0.0, supply / 2), currents.down(supply, supply, supply / 2))
    if not weaker > 0:
        raise ValueError(f"a network carries no current at {supply:.2f} V")
    return float(load.total.max()) * supply / weaker


def estimate(currents: Currents, load: Load, supply: float, edge: str, ramp: float,
             coupled: bool = False):
    """Delay from half the input to half the output (s), or None if the output does
    not cross half the supply. Coupled adds the charge the input ramp drives into the
    output, which equation 12b leaves out."""
    first, last = input_levels(edge, supply)
    start, end = dc_level(currents, supply, first), dc_level(currents, supply, last)
    middle = supply / 2
    if (end - middle) * (start - middle) >= 0:
        return None
    slope = (last - first) / ramp

    def vin(moment):
        return first + (last - first) * min(max(moment / ramp, 0.0), 1.0)

    def rate(moment, vout):
        flow = currents.net(supply, vin(moment), vout)
        if coupled and moment < ramp:
            flow += load.injection(vin(moment)) * slope
        return flow / load(vout)

    stop = ramp + STOP_FACTOR * time_constant(currents, load, supply)
    found = integrate(rate, start, middle, stop, ramp)
    return None if found is None else found - ramp / 2


# ----------------------------------------------------------------------------
# Transients
# ----------------------------------------------------------------------------

def _transient(title: str, stage: Stage, supply: float, half: float, source: str,
               stages: list[str], pdk_root=None) -> str:
    start = LEAD * half
    lines = [f"* {stage.cell} {title}, {CORNER}, {TEMP:g} C, {supply:.2f} V",
             spice.header(CORNER, TEMP, pdk_root).rstrip(),
             f".include {stage.cell}.spice", "",
             f"vdd vdd 0 {supply:g}", source]
    lines += [f"{name} vdd 0 {stage.cell}" for name in stages]
    lines += [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
              "set wr_vecnames", f"tran {half / STEPS:g} {start + 2 * half:g}",
              f"wrdata {WAVE_FILE} v(b) v(y) v(z)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_deck(stage: Stage, supply: float, half: float, pdk_root=None) -> str:
    start = LEAD * half
    source = (f"vin a 0 pulse(0 {supply:g} {start:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
              f"{half:g} {4 * half:g})")
    return _transient("extracted FO1 pair", stage, supply, half, source,
                      ["xshape a b", "xstage b y", "xload y z"], pdk_root)


def ramp_deck(stage: Stage, supply: float, half: float, ramps: dict[str, float],
              pdk_root=None) -> str:
    # The estimator's own input: a straight ramp between the rails for each edge
    start = LEAD * half
    second = start + half
    points = [(0.0, supply), (start, supply), (start + ramps["rise"], 0.0), (second, 0.0),
              (second + ramps["fall"], supply)]
    source = "vin b 0 pwl(" + " ".join(f"{moment:.6g} {level:g}"
                                      for moment, level in points) + ")"
    return _transient("FO1 pair on a straight input ramp", stage, supply, half, source,
                      ["xstage b y", "xload y z"], pdk_root)


def read_wave(path) -> np.ndarray:
    return spice.wrdata_wave(Path(path), WAVE_COLUMNS, "waveform", ValueError)


@dataclass
class Edge:
    """One output edge of a transient, with no delay or slew where it has no crossing."""
    delay: float | None
    slew: float | None = None


def settled(table: np.ndarray, half: float, supply: float) -> bool:
    times = table[:, 0]
    first = LEAD * half
    for moment in (first, first + half, times[-1]):
        before = (times >= moment - half / 10) & (times <= moment)
        if np.count_nonzero(before) < 2:
            return False
        if np.any(np.ptp(table[before, 1:], axis=0) > SETTLE * supply):
            return False
    return True


def wave_edges(table: np.ndarray, half: float, supply: float) -> dict[str, Edge]:
    times, driven, output = table[:, 0], table[:, 1], table[:, 2]
    first = LEAD * half
    windows = {"rise": (first, first + half), "fall": (first + half, times[-1])}
    middle = supply / 2
    found = {}
    for edge, (start, stop) in windows.items():
        input_rising = edge == "fall"
        low, high = LOW_SHARE * supply, HIGH_SHARE * supply
        early, late = (low, high) if input_rising else (high, low)
        moments = [crossing(times, driven, level, input_rising, start, stop)
                   for level in (early, middle, late)]
        out = crossing(times, output, middle, not input_rising, start, stop)
        if out is None or None in moments:
            found[edge] = Edge(None)
        else:
            found[edge] = Edge(out - moments[1], moments[2] - moments[0])
    return found


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

class Runner:
    """ngspice starts, each timed and counted, in run folders of their own."""

    def __init__(self, work: Path, pdk_root=None):
        self.work = Path(work)
        self.pdk_root = pdk_root
        self.starts = 0
        self.seconds = 0.0
        self.lock = threading.Lock()

    def run(self, text: str, folder: str, output: str, files: dict) -> Path:
        place = self.work / folder
        (place / output).unlink(missing_ok=True)
        start = time.monotonic()
        try:
            spice.run(text, place, files=files)
        finally:
            with self.lock:
                self.starts += 1
                self.seconds += time.monotonic() - start
        temps = spice.analysis_temperatures((place / spice.OUTPUT).read_text(errors="replace"),
                                            place, ValueError)
        if not temps or any(abs(value - TEMP) > 1e-3 for value in temps):
            raise ValueError(f"ngspice in {place} ran its analyses at {temps} C, "
                             f"not {TEMP:g} C")
        return place / output


def netlists(stages: list[Stage]) -> dict[str, str]:
    return {f"{stage.cell}.spice": stage.text for stage in stages}


def run_tables(runner: Runner, stages: list[Stage]) -> dict[str, np.ndarray]:
    path = runner.run(table_deck(stages, runner.pdk_root), "tables", TABLE_FILE, {})
    return read_table(path, table_columns(stages))


def run_charge(runner: Runner, stages: list[Stage]) -> dict:
    path = runner.run(charge_deck(stages, SUPPLIES, runner.pdk_root), "charge", CHARGE_FILE,
                      netlists(stages))
    return read_charge(path, stages)


@dataclass
class Transients:
    half: float
    shaped: dict[str, Edge]
    straight: dict[str, Edge]


def run_transients(runner: Runner, stage: Stage, supply: float, tau: float) -> Transients:
    """The FO1 pair with its shaping stage, then on the straight ramps of the slews it
    gives, at the half period that settles."""
    half = float(f"{HALF_FACTOR * tau:.3g}")
    folder = f"{short(stage.cell)}_{millivolts(supply)}"
    for _ in range(TRIES):
        path = runner.run(reference_deck(stage, supply, half, runner.pdk_root), folder,
                          WAVE_FILE, netlists([stage]))
        table = read_wave(path)
        if settled(table, half, supply):
            break
        half *= 2
    else:
        raise ValueError(f"{stage.cell} at {supply:.2f} V: the FO1 pair has not settled "
                         f"before each edge at a half period of {half / 2:g} s")
    shaped = wave_edges(table, half, supply)

    slews = {edge: found.slew for edge, found in shaped.items()}
    if None in slews.values():
        return Transients(half, shaped, {edge: Edge(None) for edge in EDGES})
    ramps = {edge: slew / (HIGH_SHARE - LOW_SHARE) for edge, slew in slews.items()}
    path = runner.run(ramp_deck(stage, supply, half, ramps, runner.pdk_root),
                      f"{folder}_ramp", WAVE_FILE, netlists([stage]))
    table = read_wave(path)
    if not settled(table, half, supply):
        raise ValueError(f"{stage.cell} at {supply:.2f} V: the pair on a straight ramp has "
                         f"not settled before each edge at a half period of {half:g} s")
    return Transients(half, shaped, wave_edges(table, half, supply))


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass
class Row:
    cell: str
    edge: str
    supply: float
    reference: Edge
    straight: Edge
    estimate: float | None
    coupled: float | None = None

    @property
    def error(self) -> float | None:
        if self.reference.delay is None or self.estimate is None:
            return None
        return self.estimate / self.reference.delay - 1.0

    @property
    def key(self) -> tuple[str, str, float]:
        return (self.cell, self.edge, self.supply)

    def parts(self) -> tuple[float, float, float] | None:
        """Error parts that multiply to the error: the input's shape, the input's
        coupling and the rest."""
        values = (self.reference.delay, self.straight.delay, self.estimate, self.coupled)
        if any(value is None for value in values):
            return None
        reference, straight, estimated, coupled = values
        return (straight / reference - 1.0, estimated / coupled - 1.0, coupled / straight - 1.0)


@dataclass
class Result:
    stages: list[Stage]
    rows: list[Row]
    loads: dict
    currents: dict[str, Currents]
    transients: dict
    held_levels: dict[float, float] = field(default_factory=dict)
    starts: int = 0
    seconds: float = 0.0


def analyse(stages: list[Stage], tables: dict, loads: dict, transients: dict) -> Result:
    found = {stage.cell: currents(stage, index, tables) for index, stage in enumerate(stages)}
    rows = []
    for stage in stages:
        for supply in SUPPLIES:
            runs = transients[stage.cell, supply]
            for edge in EDGES:
                reference = runs.shaped[edge]
                row = Row(stage.cell, edge, supply, reference, runs.straight[edge], None)
                if reference.slew is not None:
                    ramp = reference.slew / (HIGH_SHARE - LOW_SHARE)
                    load = loads[stage.cell, supply, edge]
                    row.estimate = estimate(found[stage.cell], load, supply, edge, ramp)
                    row.coupled = estimate(found[stage.cell], load, supply, edge, ramp,
                                           coupled=True)
                rows.append(row)

    # The CMOS stage with its pull-up held on, as equation 12a prints I_1
    held = {}
    for index, stage in enumerate(stages):
        if not stage.held_on:
            held_on = currents(stage, index, tables, held_on=True)
            held = {supply: dc_level(held_on, supply, supply) for supply in SUPPLIES}
            break
    return Result(stages, rows, loads, found, transients, held)


def largest(errors: dict):
    """Key of the error of greatest size."""
    if not errors:
        raise ValueError("no error to pick from")
    return max(errors, key=lambda key: abs(errors[key]))


def judge(rows: list[Row], misses: dict | None = None,
          tolerance: float = TOLERANCE) -> list[str]:
    """Failures of the study: an unlisted miss, a listed miss that passes, and an edge
    that ngspice times and the estimator does not."""
    misses = MISSES if misses is None else misses
    failures = []
    for row in rows:
        where = f"{row.cell} {row.edge} at {row.supply:.2f} V"
        if row.reference.delay is not None and row.estimate is None:
            failures.append(f"{where}: ngspice finds a crossing and the estimator none")
        elif row.error is not None and abs(row.error) > tolerance and row.key not in misses:
            failures.append(f"{where}: error {row.error * 100:+.1f} % is past "
                            f"{tolerance * 100:g} % and not a listed miss")

    errors = {row.key: row.error for row in rows}
    for key in misses:
        error = errors.get(key)
        if error is None or abs(error) <= tolerance:
            failures.append(f"{key[0]} {key[1]} at {key[2]:.2f} V is a listed miss that "
                            "does not miss")
    return failures


def simulate(stages: list[Stage], work: Path, pdk_root=None, jobs: int = 2):
    runner = Runner(work, pdk_root)
    with ThreadPoolExecutor(jobs) as pool:
        tables_job = pool.submit(run_tables, runner, stages)
        charge_job = pool.submit(run_charge, runner, stages)
        tables, loads = tables_job.result(), charge_job.result()

        pending = {}
        for index, stage in enumerate(stages):
            flow = currents(stage, index, tables)
            for supply in SUPPLIES:
                tau = max(time_constant(flow, loads[stage.cell, supply, edge], supply)
                          for edge in EDGES)
                pending[stage.cell, supply] = pool.submit(run_transients, runner, stage,
                                                          supply, tau)
        transients = {key: job.result() for key, job in pending.items()}
    return tables, loads, transients, runner


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _micro(value: float | None) -> str:
    return "none" if value is None else digits(value * 1e6, 4)


def _femto(value: float) -> str:
    return f"{value * 1e15:.3f}"


def _percent(value: float | None) -> str:
    return "-" if value is None else f"{value * 100:+.1f}"


def status(row: Row) -> str:
    if row.reference.delay is None:
        return "no crossing"
    if row.key in MISSES:
        return "listed miss"
    return "pass"


def _parameter(item: Instance, name: str) -> str:
    for word in item.parameters.split():
        key, _, value = word.partition("=")
        if key.lower() == name:
            return value
    raise ValueError(f"{item.name} has no {name}")


def _devices(instances) -> str:
    return ", ".join(f"{item.name} {item.model.removeprefix('sky130_fd_pr__')} "
                     f"{_parameter(item, 'w')}/{_parameter(item, 'l')}" for item in instances)


def worst_rows(result: Result) -> dict[str, Row]:
    found = {}
    for stage in result.stages:
        own = {row.key: row for row in result.rows if row.cell == stage.cell
               and row.error is not None}
        if own:
            found[stage.cell] = own[largest({key: row.error for key, row in own.items()})]
    return found


def report(result: Result) -> str:
    title = "Delay integral study"
    supplies = f"{SUPPLIES[0]:.2f} V to {SUPPLIES[-1]:.2f} V"
    out = [banner("delay_integral.rst", "Delay integral against the extracted FO1 pair",
                  f"lekvane.study.delay ({COMMAND})", "..").rstrip("\n"), ""]
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += [
        "The delay integral of [1], Section III-B (equations 12 to 14), predicts the "
        "subthreshold delay of a slice from its device currents and the capacitance of its "
        "output net alone, with no transient. The output node is charged by the pull-up "
        "current I_1 and discharged by the pull-down current I_2, and I_1 - I_2 = "
        "C_L dV_out/dt is integrated from the DC state until the output crosses half the "
        "supply. The study sets this estimator against an ngspice transient of each cell's "
        f"extracted FO1 pair at {CORNER}, {TEMP:g} C and {supplies} in 50 mV steps. Every "
        f"figure below was made by ``{COMMAND}``.",
        "",
    ]

    # Cells
    out += rst_heading("1. Cells")
    out += ["The devices of each cell are read from its extracted netlist and are listed "
            "below by instance.", ""]
    out += rst_table(["Cell", "Pull-down", "Pull-up", "Pull-up gate"],
                     [[stage.cell, _devices(stage.pull_down), _devices(stage.pull_up),
                       "VSS" if stage.held_on else "input"] for stage in result.stages])
    out += ["A pull-up with its gate on VSS is the pseudo-NMOS load, and I_1 is its current "
            "at a source-gate drive of the supply, as equation 12a prints it. A pull-up with "
            "its gate on the input is driven by the input like the pull-down (section 7).", ""]

    # Currents
    out += rst_heading("2. Device currents")
    out += [
        "I_sub of every device of a network is tabulated from one ngspice DC sweep of gate "
        f"drive and drain level, each from 0 V to {TOP:.2f} V in {STEP * 1000:g} mV steps, "
        "with the rail terminal and the body of each network at ground and the pull-up's "
        "gate and drain swept below it. The current is read "
        "in a 0 V source at the terminal on the output. Because source and body are tied, "
        "one table serves every supply up to the top of the sweep. The two series fingers "
        "of the pseudo-NMOS load are swept as one stack, whose top source and body are both "
        "on VDD. The branch currents of a network are summed and interpolated with a bicubic "
        "spline. The network currents at full gate drive and a drain level of half the "
        "supply are given below.",
        "",
    ]
    rows = []
    for stage in result.stages:
        flow = result.currents[stage.cell]
        for supply in SUPPLIES:
            rows.append([stage.cell, f"{supply:.2f}", f"{flow.up(supply, 0.0, supply / 2):.3e}",
                         f"{flow.down(supply, supply, supply / 2):.3e}"])
    out += rst_table(["Cell", "Supply (V)", "I_1 (A)", "I_2 (A)"], rows)

    # Load
    out += rst_heading("3. Load capacitance")
    out += [
        "C_L of equation 14 is taken at every output level from a charge run of the "
        "extracted netlists of the driver and one load on the output net. A source drives "
        f"the net from {CHARGE_MARGIN * 1000:g} mV below ground to {CHARGE_MARGIN * 1000:g} mV "
        f"above the supply and back, {CHARGE_RAMP * 1e9:g} ns each way. The difference of "
        "the currents at one level on the two halves, over twice the slope, is the "
        "capacitance, and any current that the levels alone set cancels in it. The driver's "
        "input is held at the level its edge ends on and the load's output at the level its "
        "edge starts on. C_L thus holds the driver's drain junctions and overlap, the load's "
        "gate capacitance, and every wiring capacitor of both extracted netlists that "
        "touches the output net, each to its held node.",
        "",
        "A second charge run of the same kind drives the driver's input instead, with the "
        "output and the load's output held at their start levels. The current of the "
        "output's holding source gives the charge that a full input swing couples into the "
        "output through the driver's gate-drain capacitance and the wiring between input "
        "and output. Equation 14 leaves this charge out, and the estimator does too. The "
        "capacitances and that charge are given below.",
        "",
    ]
    rows = []
    for stage in result.stages:
        for supply in SUPPLIES:
            for edge in EDGES:
                load = result.loads[stage.cell, supply, edge]
                rows.append([stage.cell, f"{supply:.2f}", edge, _femto(load.total.min()),
                             _femto(load(supply / 2)), _femto(load.total.max()),
                             f"{load.coupled_charge() * 1e15:.4f}",
                             _femto(load.coupled_charge() / supply)])
    out += rst_table(["Cell", "Supply (V)", "Edge", "C_L least (fF)", "C_L at Vdd/2 (fF)",
                      "C_L greatest (fF)", "Coupled (fC)", "Coupled / Vdd (fF)"], rows)

    # Integration and reference
    out += rst_heading("4. Integration and reference")
    out += [
        "Edges are named by the output. On a fall the input ramps up and I_2 discharges "
        "C_L against I_1. A rise is the mirror, with I_1 charging C_L against I_2. The "
        "output starts at the DC level of the stage with the input on its first rail, and "
        "equation 12b is integrated with scipy's solve_ivp until the output crosses half the "
        "supply (equation 13). The input is a straight ramp between the rails whose 20 to "
        "80 % time equals that of the cell's own input edge in the reference run. The delay "
        "runs from half the input to half the output in both the estimator and ngspice.",
        "",
        "The reference is an ngspice transient of a shaping stage driven by a source ramp of "
        f"{SOURCE_EDGE * 1e9:g} ns, the cell and one identical load, all three the cell's "
        f"extracted netlist. Its half period is {HALF_FACTOR} time constants, each the "
        "greatest C_L times the supply over the weaker network's current at full drive. "
        f"The half period is doubled up to {TRIES - 1} times until every node moves less than "
        f"{SETTLE * 100:g} % of the supply in the last tenth of a half period before each "
        f"edge, and the transient takes at least {STEPS} steps a half period.",
        "",
    ]

    # Results
    out += rst_heading("5. Delays")
    out += [f"The estimator passes where it lies within {TOLERANCE * 100:g} % of the "
            "reference. Both delays and the error of the estimator are given below for every "
            "cell, edge and supply. The slew is the 20 to 80 % time of the cell's input in "
            "the reference run.", ""]
    rows = []
    for row in result.rows:
        rows.append([row.cell, row.edge, f"{row.supply:.2f}", _micro(row.reference.slew),
                     "no crossing" if row.reference.delay is None
                     else _micro(row.reference.delay),
                     _micro(row.estimate), _percent(row.error), status(row)])
    out += rst_table(["Cell", "Edge", "Supply (V)", "Slew (us)", "ngspice (us)",
                      "Estimator (us)", "Error (%)", "Status"], rows)
    worst = worst_rows(result)
    out += [" ".join(f"The largest error of {cell} is {_percent(row.error)} %, on the "
                     f"{row.edge} at {row.supply:.2f} V." for cell, row in worst.items()), ""]
    untimed = [row for row in result.rows if row.reference.delay is None]
    if untimed:
        out += ["ngspice finds no crossing of half the supply for "
                + ", ".join(f"the {row.edge} of {row.cell} at {row.supply:.2f} V"
                            for row in untimed) + ".", ""]

    # Error sources
    out += rst_heading("6. Error sources")
    out += [
        "The error is split below into three parts, so that 1 + error = (1 + shape) "
        "(1 + coupling) (1 + rest). The shape part sets a second ngspice transient, of the "
        "cell and its load driven by the estimator's own straight ramp at the reference's "
        "half period, against the reference, so it is what the form of the input edge "
        "costs. The coupling part sets the estimator against the same integral with the "
        "input coupling of section 3 added to equation 12b while the input ramps, and the "
        "rest sets that integral against the straight-ramp transient. The added coupling "
        "serves only this split and is not part of the estimator.",
        "",
    ]
    rows = []
    for row in result.rows:
        parts = row.parts()
        if parts is not None:
            rows.append([row.cell, row.edge, f"{row.supply:.2f}", _micro(row.straight.delay),
                         _micro(row.coupled)] + [_percent(part) for part in parts]
                        + [_percent(row.error)])
    out += rst_table(["Cell", "Edge", "Supply (V)", "ngspice ramp (us)", "With coupling (us)",
                      "Shape (%)", "Coupling (%)", "Rest (%)", "Error (%)"], rows)
    out += error_summary(result), ""

    # Held pull-up
    if result.held_levels:
        cmos = next(stage.cell for stage in result.stages if not stage.held_on)
        out += rst_heading("7. CMOS pull-up held on")
        out += [f"The output level of {cmos} with the input high and the pull-up held on "
                "(source-gate drive of the supply), as equation 12a prints I_1, is given "
                "below from the same tables. Where it stays above half the supply the "
                "output has no crossing, so the pull-up's gate follows the input in this "
                "study (Design review, Section 1, finding 5).", ""]
        out += rst_table(["Supply (V)", "Output level (V)", "Crossing"],
                         [[f"{supply:.2f}", f"{level:.4f}",
                           "none" if level > supply / 2 else "yes"]
                          for supply, level in result.held_levels.items()])

    # Misses
    out += rst_heading("8. Listed misses")
    if not MISSES:
        out += [f"No error lies past {TOLERANCE * 100:g} %, so the study lists no miss.", ""]
    else:
        out += [f"The edges whose error lies past {TOLERANCE * 100:g} % are listed below "
                "with the reason for each.", ""]
        out += rst_table(["Cell", "Edge", "Supply (V)", "Reason"],
                         [[cell, edge, f"{supply:.2f}", reason]
                          for (cell, edge, supply), reason in MISSES.items()])

    # Run
    out += rst_heading("9. Run")
    out += [f"Decks use the kit's combined model library and set gmin = {spice.GMIN:g} S and "
            f"abstol = {spice.ABSTOL:g} A. The study made {result.starts} ngspice starts: one "
            "for the current tables, one for the charge runs, and for each cell and supply "
            "one for the reference at each half period tried and one on the straight ramp. "
            "Each start has one thread and a run folder of its own.", ""]

    # Reference figures
    out += rst_heading("10. Reference figures")
    out += ["The device figures of [1], Section III-B, are given below for context only. "
            "They are not limits of this study.", ""]
    out += rst_table(["Device of [1]", "Vdd (V)", "I_off (A/um)", "S (mV/dec)"],
                     [["optimized NMOS", "0.20", "1e-09", "about 83"]])

    out += rst_heading("References")
    out += [f"[1] {REFERENCE}.", ""]

    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


def error_summary(result: Result) -> str:
    sentences = []
    for cell, row in worst_rows(result).items():
        parts = row.parts()
        if parts is None:
            continue
        shape, coupling, rest = (_percent(part) for part in parts)
        sentences.append(f"At the largest error of {cell}, the {row.edge} at "
                         f"{row.supply:.2f} V, the input shape gives {shape} %, the coupling "
                         f"{coupling} % and the rest {rest} %.")
    split = [row.parts() for row in result.rows if row.parts() is not None]
    if split:
        widest = max(abs(parts[2]) for parts in split)
        sentences.append(f"The rest stays within {widest * 100:.1f} % on every edge.")
    return " ".join(sentences)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Delay integral study")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--jobs", type=int, default=workers())
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        stages = [read_stage(arguments.extracted / f"{cell}.spice", cell) for cell in CELLS]
        tables, loads, transients, runner = simulate(stages, arguments.work,
                                                     arguments.pdk_root, arguments.jobs)
        result = analyse(stages, tables, loads, transients)
        result.starts, result.seconds = runner.starts, runner.seconds
        text = report(result)
    except (ValueError, spice.SpiceError) as error:
        print(f"delay: {error}, no report written", file=sys.stderr)
        return 1

    for row in result.rows:
        print(f"  {row.cell} {row.edge} {row.supply:.2f} V: ngspice "
              f"{_micro(row.reference.delay)} us, estimator {_micro(row.estimate)} us, "
              f"error {_percent(row.error)} %")
    print(f"{result.starts} ngspice starts, {result.seconds:.1f} core-seconds of ngspice, "
          f"{time.monotonic() - start:.1f} s on {arguments.jobs} workers")

    failures = judge(result.rows)
    if failures:
        for failure in failures:
            print(f"delay: {failure}", file=sys.stderr)
        print("delay: no report written", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
