# ----------------------------------------------------------------------------
# pseudo.py    Pseudo-NMOS stage search against supply floor
# ----------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import queue
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lekvane import spice
from lekvane.characterise import floor as chain
from lekvane.characterise.model import DIRECTIONS, corners, named
from lekvane.characterise.run import workers
from lekvane.tech.devices import NFET, NFET_LVT, PFET, PSEUDO, UNIT
from lekvane.views import banner, rst_heading, rst_table

# ----------------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------------

# The sections the study was run at
SECTIONS = ("tt", "sf", "fs")
SKEWED   = ("sf", "fs")
TYPICAL  = "tt"
ROOM     = 25.0
TEMPS    = (-40.0, 25.0, 27.0, 125.0)
LOGIC    = "inv"
STAGES   = chain.STAGES
SHARE    = chain.SHARE

# Objective (V)
SUPPLY    = 0.40
MARGIN    = 0.025
LIMIT     = round(SUPPLY - MARGIN, 6)
TOLERANCE = 1e-9

# Static current supplies (V)
STATIC = (0.40, 1.80)

# ----------------------------------------------------------------------------
# Search space (um)
# ----------------------------------------------------------------------------

DOWN_DEVICES = (NFET, NFET_LVT)
DOWN_WIDTH   = UNIT["n_width"]
DOWN_LENGTHS = (0.15, 0.25, 0.35, 0.50)
DOWN_FINGERS = (1, 2, 4)
LOAD_WIDTH   = PSEUDO["load_width"]
LOAD_SERIES  = (1, 2, 3)
LOAD_LENGTHS = (0.15, 0.25, 0.35, 0.50)

# ----------------------------------------------------------------------------
# FO1 transient
# ----------------------------------------------------------------------------

# Half periods of the input pulse (s), tried in turn until every node has
# settled before each edge
HALF_PERIODS = (100e-6, 400e-6, 1.6e-3)
STEPS        = 4000
LEAD         = 0.1
EDGE         = 1e-9
WAVE         = "fo1.txt"
WAVE_COLUMNS = ("time", "v(b)", "v(y)")

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

ROOT     = Path(__file__).resolve().parents[2]
REPORT   = ROOT / "doc" / "reports" / "pseudo_load.rst"
TABLE    = ROOT / "build" / "study" / "pseudo_load.csv"
WORK     = ROOT / "build" / "study" / "pseudo"
COMMAND  = "python -m lekvane.study.pseudo"
MAX_JOBS = 4
NETLIST  = "stage.sp"


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    device: str
    down_length: float
    fingers: int
    series: int
    load_length: float

    @property
    def name(self) -> str:
        flavour = "lvt" if self.device == NFET_LVT else "nom"
        return (f"pn_{flavour}_{round(self.down_length * 1000):03d}_f{self.fingers}"
                f"_s{self.series}_{round(self.load_length * 1000):03d}")


# Written out here rather than read from lekvane/tech/devices.py, which is to
# take the pick, so the comparison with the slices built before the search holds
BUILT = Stage(NFET_LVT, 0.15, 2, 1, 0.40)


def space() -> list[Stage]:
    return [Stage(*values) for values in itertools.product(
        DOWN_DEVICES, DOWN_LENGTHS, DOWN_FINGERS, LOAD_SERIES, LOAD_LENGTHS)]


def short(device: str) -> str:
    return device.removeprefix("sky130_fd_pr__")


def subcircuit(stage: Stage) -> str:
    lines = [f".subckt {stage.name} a y vdd vss"]
    lines += [f"xdown{finger} y a vss vss {stage.device} w={DOWN_WIDTH:g} "
              f"l={stage.down_length:g}" for finger in range(1, stage.fingers + 1)]

    # Load stack from VDD down to Y, every gate on VSS and every body on VDD
    nodes = ["vdd"] + [f"stack{index}" for index in range(1, stage.series)] + ["y"]
    lines += [f"xload{index} {nodes[index]} vss {nodes[index - 1]} vdd {PFET} "
              f"w={LOAD_WIDTH:g} l={stage.load_length:g}" for index in range(1, stage.series + 1)]
    return "\n".join(lines + [".ends"]) + "\n"


# ----------------------------------------------------------------------------
# Pick rule
# ----------------------------------------------------------------------------

def checked_floor(value, what: str) -> float | None:
    """A floor in volts, or None where the chains fail at the top of the bracket."""
    if value is None:
        return None
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)
                                       and value > 0):
        raise ValueError(f"{what} floor {value!r} is not a voltage above 0")
    return float(value)


def worst(floors: dict) -> float:
    """Highest of the sf and fs floors, infinite where one has no floor."""
    found = []
    for section in SKEWED:
        if section not in floors:
            raise ValueError(f"no {section} floor")
        value = checked_floor(floors[section], section)
        found.append(math.inf if value is None else value)
    return max(found)


def meets(floors: dict) -> bool:
    """Whether the sf and fs floors both lie at or under the limit. A section that
    fails ends the test, so the sections after it may be missing."""
    for section in SKEWED:
        if section not in floors:
            raise ValueError(f"no {section} floor")
        value = checked_floor(floors[section], section)
        if value is None or value > LIMIT + TOLERANCE:
            return False
    return True


@dataclass(frozen=True)
class Delay:
    rise: float
    fall: float


def slower(delay: Delay) -> float:
    values = (getattr(delay, "rise", None), getattr(delay, "fall", None))
    for value in values:
        if isinstance(value, bool) or not (isinstance(value, (int, float))
                                           and math.isfinite(value)):
            raise ValueError(f"delay {delay!r} is not two finite times")
    return max(values)


def holds(levels: dict) -> bool:
    """Whether one stage driven from each rail puts its output within its share of the
    other rail at every point, each point (section, temperature, supply) holding the low
    and the high output."""
    if not levels:
        raise ValueError("no output levels")
    found = True
    for point, pair in levels.items():
        if not (isinstance(pair, tuple) and len(pair) == 2) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value) for value in pair):
            raise ValueError(f"output levels {pair!r} at {point} are not two finite voltages")
        low, high = pair
        supply = point[-1]
        found = found and low <= SHARE * supply and high >= (1 - SHARE) * supply
    return found


def lost_levels(levels: dict) -> list[str]:
    found = []
    for (section, temp, supply), (low, high) in levels.items():
        if low > SHARE * supply:
            found.append(f"low {low:.3f} V at {section}, {temp:g} C, {supply:.2f} V")
        if high < (1 - SHARE) * supply:
            found.append(f"high {high:.3f} V at {section}, {temp:g} C, {supply:.2f} V")
    return found


def choose(floors: dict, levels: dict, delays: dict):
    """Stage of the lowest slower-edge delay among those that meet the floor limit and
    hold their levels. Equal delays go to the lower worst floor, and then to the stage
    searched first."""
    if not floors:
        raise ValueError("no stage to pick from")
    meeting = [stage for stage in floors if meets(floors[stage])]
    missing = [stage for stage in meeting if stage not in levels]
    if missing:
        raise ValueError(f"{len(missing)} stages that meet the floor limit have no output "
                         f"levels, first {missing[0]}")
    holding = [stage for stage in meeting if holds(levels[stage])]
    if not holding:
        raise ValueError(f"no stage holds its sf and fs floors at {ROOM:g} C at or under "
                         f"{LIMIT:.3f} V and its levels at the Liberty supplies")
    missing = [stage for stage in holding if stage not in delays]
    if missing:
        raise ValueError(f"{len(missing)} stages that meet the floor limit and hold their "
                         f"levels have no delay, first {missing[0]}")
    order = {stage: index for index, stage in enumerate(floors)}
    return min(holding, key=lambda stage: (slower(delays[stage]), worst(floors[stage]),
                                           order[stage]))


# ----------------------------------------------------------------------------
# Waveform of the FO1 transient
# ----------------------------------------------------------------------------

def crossing(times, values, level: float, rising: bool, start: float, stop: float):
    """First time in (start, stop] at which the values pass the level in the given
    direction, by linear interpolation, or None."""
    sign = 1.0 if rising else -1.0
    above = sign * (values - level) >= 0
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] > stop:
            continue
        if not above[index - 1] and above[index]:
            before, after = values[index - 1], values[index]
            moment = times[index - 1] + (level - before) / (after - before) * (
                times[index] - times[index - 1])
            if start < moment <= stop:
                return float(moment)
    return None


def edge_delays(times, shaped, output, vdd: float, first: float, second: float):
    """Rise and fall delays of the output from the shaped input at half the supply, or
    None when a node has not settled before an edge or at the end."""
    try:
        times, shaped, output = (np.asarray(values, dtype=float)
                                 for values in (times, shaped, output))
    except (TypeError, ValueError):
        raise ValueError("the waveform holds a value that is not a number") from None
    if times.ndim != 1 or not (times.shape == shaped.shape == output.shape) or times.size < 3:
        raise ValueError(f"the waveform has {times.size} times, {shaped.size} inputs and "
                         f"{output.size} outputs")
    if not all(np.all(np.isfinite(values)) for values in (times, shaped, output)):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the time of the waveform does not rise strictly")
    if not (0 < first < second < times[-1]) or times[0] > first:
        raise ValueError(f"the waveform from {times[0]:g} s to {times[-1]:g} s does not hold "
                         f"the edges at {first:g} s and {second:g} s")

    # Shaped input high and output low before the first edge, the reverse
    # before the second, and as at the start at the end
    low, high = SHARE * vdd, (1 - SHARE) * vdd
    for moment, input_high in ((first, True), (second, False), (times[-1], True)):
        shaped_value = np.interp(moment, times, shaped)
        output_value = np.interp(moment, times, output)
        if input_high and not (shaped_value >= high and output_value <= low):
            return None
        if not input_high and not (shaped_value <= low and output_value >= high):
            return None

    middle = vdd / 2
    found = {}
    for name, start, stop, input_rising in (("rise", first, second, False),
                                            ("fall", second, times[-1], True)):
        moment_in = crossing(times, shaped, middle, input_rising, start, stop)
        moment_out = crossing(times, output, middle, not input_rising, start, stop)
        if moment_in is None or moment_out is None:
            raise ValueError(f"the {name} of the output has no crossing of {middle:g} V "
                             "between settled edges")
        found[name] = moment_out - moment_in
    return Delay(found["rise"], found["fall"])


def read_wave(path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    table = spice.wrdata_table(Path(path), WAVE_COLUMNS, "waveform", ValueError)
    return table[:, 0], table[:, 1], table[:, 2]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fo1_deck(stage: Stage, half: float, pdk_root=None) -> str:
    start = LEAD * half
    lines = [
        f"* {stage.name} FO1 delay, {TYPICAL}, {ROOM:g} C, {SUPPLY:.2f} V",
        spice.header(TYPICAL, ROOM, pdk_root).rstrip(),
        subcircuit(stage).rstrip(),
        "",
        f"vdd vdd 0 {SUPPLY:g}",
        f"vin a 0 pulse(0 {SUPPLY:g} {start:g} {EDGE:g} {EDGE:g} {half:g} {4 * half:g})",
        f"xshape a b vdd 0 {stage.name}",
        f"xstage b y vdd 0 {stage.name}",
        f"xload y z vdd 0 {stage.name}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {half / STEPS:g} {start + 2 * half:g}",
        f"wrdata {WAVE} v(b) v(y)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def level_points() -> dict[str, list[tuple[float, float]]]:
    """Temperatures and supplies of the Liberty corners above the floor bracket, by
    section, at the corner's own section and at both skewed ones."""
    found: dict[str, list[tuple[float, float]]] = {}
    for corner in corners():
        if corner.vdd <= chain.TOP:
            continue
        for section in (corner.process, *SKEWED):
            points = found.setdefault(section, [])
            if (corner.temp, corner.vdd) not in points:
                points.append((corner.temp, corner.vdd))
    if not found:
        raise ValueError(f"no Liberty corner lies above {chain.TOP:.3f} V")
    return found


def level_deck(stage: Stage, section: str, points: list[tuple[float, float]],
               pdk_root=None) -> str:
    lines = [
        f"* {stage.name} output levels from each rail, {section}",
        spice.header(section, points[0][0], pdk_root).rstrip(),
        subcircuit(stage).rstrip(),
        "",
        f"vsupply vdd 0 {points[0][1]:g}",
        f"xlow vdd low vdd 0 {stage.name}",
        f"xhigh 0 high vdd 0 {stage.name}",
        ".control",
        "set num_threads=1",
    ]
    for index, (temp, supply) in enumerate(points):
        lines += [f"option temp={temp:g}", f"alter vsupply dc={supply:g}", "op",
                  f"let low_{index} = v(low)", f"let high_{index} = v(high)",
                  f"print low_{index} high_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_name(supply: float) -> str:
    return f"drawn_{round(supply * 1000):04d}"


def level_name(supply: float) -> str:
    return f"output_{round(supply * 1000):04d}"


def static_deck(stage: Stage, section: str, pdk_root=None) -> str:
    lines = [
        f"* {stage.name} static current with the output low, {section}, {ROOM:g} C",
        spice.header(section, ROOM, pdk_root).rstrip(),
        subcircuit(stage).rstrip(),
        "",
        f"vsupply vdd 0 {STATIC[-1]:g}",
        f"vinput a 0 {STATIC[-1]:g}",
        f"xstage a y vdd 0 {stage.name}",
        ".control",
        "set num_threads=1",
    ]
    for supply in STATIC:
        lines += [f"alter vsupply dc={supply:g}", f"alter vinput dc={supply:g}", "op",
                  f"let {static_name(supply)} = -i(vsupply)",
                  f"let {level_name(supply)} = v(y)",
                  f"print {static_name(supply)} {level_name(supply)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Jobs, each in the run folder of the worker that takes it
# ----------------------------------------------------------------------------

class Pool:
    def __init__(self, work: Path, jobs: int, pdk_root=None):
        if not 1 <= jobs <= MAX_JOBS:
            raise ValueError(f"{jobs} workers asked for, from 1 to {MAX_JOBS} allowed")
        self.pdk_root = pdk_root
        self.jobs = jobs
        self.folders: queue.Queue = queue.Queue()
        for index in range(jobs):
            self.folders.put(Path(work) / f"worker{index}")
        self.starts = 0
        self.lock = threading.Lock()

    def started(self) -> None:
        with self.lock:
            self.starts += 1

    def map(self, task, items) -> list:
        def run(item):
            folder = self.folders.get()
            try:
                return task(item, folder)
            finally:
                self.folders.put(folder)

        with ThreadPoolExecutor(self.jobs) as executor:
            return list(executor.map(run, items))

    # Floor of one section and temperature, None where the chains fail at
    # the top of the bracket
    def floor(self, stage: Stage, section: str, temp: float, folder: Path) -> float | None:
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / NETLIST
        netlist.write_text(subcircuit(stage))
        self.started()
        try:
            return chain.job(stage.name, netlist, LOGIC, section, [temp], folder,
                             self.pdk_root)[temp]
        except chain.NoFloor:
            return None

    def delay(self, stage: Stage, folder: Path) -> Delay:
        for half in HALF_PERIODS:
            (folder / WAVE).unlink(missing_ok=True)
            self.started()
            spice.run(fo1_deck(stage, half, self.pdk_root), folder)
            times, shaped, output = read_wave(folder / WAVE)
            first = LEAD * half
            found = edge_delays(times, shaped, output, SUPPLY, first, first + half)
            if found is not None:
                return found
        raise ValueError(f"{stage.name}: the FO1 stages do not settle within half periods "
                         f"of {HALF_PERIODS[-1] * 1e6:g} us")

    def levels(self, stage: Stage, section: str, folder: Path) -> dict:
        points = level_points()[section]
        names = [f"{side}_{index}" for index in range(len(points)) for side in ("low", "high")]
        self.started()
        figures = spice.run(level_deck(stage, section, points, self.pdk_root), folder, names)
        temps = spice.analysis_temperatures((folder / spice.OUTPUT).read_text(
            errors="replace"), folder, ValueError)
        if len(temps) != len(points) or any(abs(found - temp) > 1e-3
                                            for found, (temp, _) in zip(temps, points)):
            raise ValueError(f"{stage.name} at {section}: ngspice ran its operating points "
                             f"at {temps} C, not {[temp for temp, _ in points]} C")
        return {(section, temp, supply): (figures[f"low_{index}"], figures[f"high_{index}"])
                for index, (temp, supply) in enumerate(points)}

    def static(self, stage: Stage, section: str, folder: Path) -> dict[float, float]:
        names = [name for supply in STATIC for name in (static_name(supply),
                                                         level_name(supply))]
        self.started()
        text = static_deck(stage, section, self.pdk_root)
        figures = spice.run(text, folder, names)
        temps = spice.analysis_temperatures((folder / spice.OUTPUT).read_text(
            errors="replace"), folder, ValueError)
        return static_currents(figures, temps, f"{stage.name} at {section}")


def static_currents(figures: dict, temps: list[float], where: str) -> dict[float, float]:
    if len(temps) != len(STATIC) or any(abs(temp - ROOM) > 1e-3 for temp in temps):
        raise ValueError(f"{where}: ngspice ran {len(temps)} operating points at {temps} C, "
                         f"not {len(STATIC)} at {ROOM:g} C")
    found = {}
    for supply in STATIC:
        current = figures.get(static_name(supply))
        level = figures.get(level_name(supply))
        if not (isinstance(current, float) and math.isfinite(current) and current > 0):
            raise ValueError(f"{where}: supply current {current!r} at {supply:g} V is not "
                             "drawn from the supply")
        if not (isinstance(level, float) and math.isfinite(level) and level <= SHARE * supply):
            raise ValueError(f"{where}: output {level!r} V at {supply:g} V is not low")
        found[supply] = current
    return found


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass
class Result:
    floors: dict[Stage, dict[str, float | None]]
    levels: dict[Stage, dict]
    delays: dict[Stage, Delay]
    pick: Stage
    corners: dict[Stage, dict[tuple[str, float], float | None]]
    static: dict[Stage, dict[tuple[str, float], float]]
    starts: int = 0
    seconds: float = 0.0
    wall: float = 0.0
    jobs: int = 0


def finish(floors: dict, levels: dict, delays: dict, corner_floors: dict, static: dict,
           pick=None, **run) -> Result:
    """Result after checking that every figure of the report is there and that the
    rerun of the pick and the built stage agrees with the search."""
    chosen = choose(floors, levels, delays)
    if pick is not None and pick != chosen:
        raise ValueError(f"the pick {pick} is not the stage the rule picks, {chosen}")
    for stage in (chosen, BUILT):
        if stage not in delays:
            raise ValueError(f"{stage.name} has no FO1 delay")
        slower(delays[stage])
        if stage not in levels:
            raise ValueError(f"{stage.name} has no output levels")
        holds(levels[stage])
        for section in SECTIONS:
            for temp in TEMPS:
                if (section, temp) not in corner_floors.get(stage, {}):
                    raise ValueError(f"{stage.name} has no {section} floor at {temp:g} C")
                checked_floor(corner_floors[stage][section, temp], f"{section} {temp:g} C")
            for supply in STATIC:
                current = static.get(stage, {}).get((section, supply))
                if not (isinstance(current, float) and math.isfinite(current) and current > 0):
                    raise ValueError(f"{stage.name} has no static current at {section}, "
                                     f"{supply:g} V")
        for section in SKEWED:
            if stage in floors and section in floors[stage]:
                searched = floors[stage][section]
                again = corner_floors[stage][section, ROOM]
                if searched != again:
                    raise ValueError(f"{stage.name} {section} floor at {ROOM:g} C is "
                                     f"{_volt(searched)} V in the search and {_volt(again)} V "
                                     "when run again")
    return Result(floors, levels, delays, chosen, corner_floors, static, **run)


def simulate(pool: Pool) -> dict:
    stages = space()
    floors = {stage: {} for stage in stages}

    # sf first, and fs only where sf meets the limit
    for section in SKEWED:
        wanted = [stage for stage in stages if meets_so_far(floors[stage])]
        values = pool.map(lambda stage, folder: pool.floor(stage, section, ROOM, folder), wanted)
        for stage, value in zip(wanted, values):
            floors[stage][section] = value
        print(f"  {section} at {ROOM:g} C: {len(wanted)} stages, "
              f"{sum(meets_so_far(floors[stage]) for stage in wanted)} at or under "
              f"{LIMIT:.3f} V", flush=True)

    # Levels at the Liberty supplies above the bracket
    meeting = [stage for stage in stages if meets(floors[stage])]
    checked = meeting + ([BUILT] if BUILT not in meeting else [])
    pairs = [(stage, section) for stage in checked for section in level_points()]
    found = pool.map(lambda pair, folder: pool.levels(*pair, folder), pairs)
    levels = {stage: {} for stage in checked}
    for (stage, _), points in zip(pairs, found):
        levels[stage].update(points)
    holding = [stage for stage in meeting if holds(levels[stage])]
    print(f"  levels of {len(checked)} stages, {len(holding)} holding", flush=True)

    timed = holding + ([BUILT] if BUILT not in holding else [])
    delays = dict(zip(timed, pool.map(pool.delay, timed)))
    print(f"  FO1 delays of {len(timed)} stages", flush=True)

    # Every section and temperature of the pick and the built stage
    pick = choose(floors, levels, delays)
    compared = [pick, BUILT]
    points = [(stage, section, temp) for stage in compared for section in SECTIONS
              for temp in TEMPS]
    values = pool.map(lambda point, folder: pool.floor(*point, folder), points)
    corner_floors = {stage: {} for stage in compared}
    for (stage, section, temp), value in zip(points, values):
        corner_floors[stage][section, temp] = value

    pairs = [(stage, section) for stage in compared for section in SECTIONS]
    currents = pool.map(lambda pair, folder: pool.static(*pair, folder), pairs)
    static = {stage: {} for stage in compared}
    for (stage, section), found in zip(pairs, currents):
        for supply, value in found.items():
            static[stage][section, supply] = value
    return dict(floors=floors, levels=levels, delays=delays, corner_floors=corner_floors,
                static=static, pick=pick)


def meets_so_far(floors: dict) -> bool:
    values = [checked_floor(value, section) for section, value in floors.items()]
    return all(value is not None and value <= LIMIT + TOLERANCE for value in values)


# ----------------------------------------------------------------------------
# Liberty supplies and misses
# ----------------------------------------------------------------------------

@dataclass
class Supply:
    vdd: float
    temp: float
    names: list[str]


def liberty_supplies() -> list[Supply]:
    found: dict[tuple[float, float], Supply] = {}
    for corner in corners():
        if not any(abs(temp - corner.temp) < 1e-6 for temp in TEMPS):
            raise ValueError(f"Liberty corner {corner.name} at {corner.temp:g} C is at no "
                             "study temperature")
        key = (corner.vdd, corner.temp)
        found.setdefault(key, Supply(corner.vdd, corner.temp, []))
        found[key].names.append(corner.name)
    return list(found.values())


def below(supply: float, floor: float | None) -> bool:
    return floor is None or supply < floor - TOLERANCE


def study_temp(temp: float) -> float:
    return next(value for value in TEMPS if abs(value - temp) < 1e-6)


@dataclass
class Miss:
    kind: str
    section: str
    temp: float
    supply: float
    floor: float | None


def misses(result: Result) -> list[Miss]:
    floors = result.corners[result.pick]
    found = []

    # Liberty supplies under a floor of the pick
    liberty = set()
    for supply in liberty_supplies():
        for section in SECTIONS:
            value = floors[section, study_temp(supply.temp)]
            if below(supply.vdd, value):
                liberty.add((section, study_temp(supply.temp), supply.vdd))
                found.append(Miss("Liberty supply", section, supply.temp, supply.vdd, value))

    # Floors of the pick above the low supply away from the Liberty corners
    for section in SECTIONS:
        for temp in TEMPS:
            value = floors[section, temp]
            if below(SUPPLY, value) and (section, temp, SUPPLY) not in liberty:
                found.append(Miss(f"floor above {SUPPLY:.2f} V", section, temp, SUPPLY, value))
    return found


# ----------------------------------------------------------------------------
# Report and table
# ----------------------------------------------------------------------------

def _temp(temp: float) -> str:
    return f"{temp:g}"


def _volt(value: float | None) -> str:
    return "none" if value is None else f"{value:.3f}"


def _worst(value: float) -> str:
    return _volt(None if math.isinf(value) else value)


def _amp(value: float) -> str:
    return f"{value:.3e}"


def _micro(value: float) -> str:
    return f"{value * 1e6:.2f}"


def _listed(items) -> str:
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def _lengths(values) -> str:
    return _listed([f"{value:.2f}" for value in values])


def describe(stage: Stage) -> str:
    load = "one load" if stage.series == 1 else f"{stage.series} loads in series"
    return (f"{stage.fingers} x {short(stage.device)} {DOWN_WIDTH:g}/{stage.down_length:g} "
            f"under {load} of {short(PFET)} {LOAD_WIDTH:g}/{stage.load_length:g}")


def stage_cells(stage: Stage) -> list[str]:
    return [short(stage.device), f"{stage.down_length:.2f}", str(stage.fingers),
            str(stage.series), f"{stage.load_length:.2f}"]


STAGE_HEAD = ["Pull-down", "L (um)", "Fingers", "Loads", "Load L (um)"]


def label(result: Result, stage: Stage) -> str:
    return "pick" if stage == result.pick else "built"


def report(result: Result) -> str:
    title = "Pseudo-NMOS stage sizing"
    pick = result.pick
    pick_floors = result.corners[pick]
    pick_delay = result.delays[pick]
    built_delay = result.delays[BUILT]
    compared = (pick, BUILT)
    temps = _listed([_temp(temp) for temp in TEMPS])
    stages = list(result.floors)
    meeting = [stage for stage in stages if meets(result.floors[stage])]
    holding = [stage for stage in meeting if holds(result.levels[stage])]
    points = level_points()
    with_fs = [stage for stage in stages if "fs" in result.floors[stage]]
    lost = list(dict.fromkeys(f"{miss.section} at {_temp(miss.temp)} C ({_volt(miss.floor)} V)"
                              for miss in misses(result)))
    exceptions = (f"Its floors lie at or under {SUPPLY:.2f} V at every section and temperature "
                  "of the study")
    exceptions += (f" except {_listed(lost)}, listed as "
                   f"{'a miss' if len(lost) == 1 else 'misses'} in section 9." if lost else ".")
    built_sf = result.corners[BUILT]["sf", ROOM]

    out = [banner("pseudo_load.rst", "Pseudo-NMOS stage against supply floor",
                  f"lekvane.study.pseudo ({COMMAND})", "..").rstrip("\n"), ""]
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += [
        "A pseudo-NMOS stage pulls down with nfet fingers on its input and pulls up with a "
        f"{short(PFET)} load whose gate is tied to VSS. The load is always on, so the ratio of "
        "load to pull-down sets both output levels. A weak load loses the high level to "
        f"pull-down leakage at sf ({DIRECTIONS['sf']}) and a strong one loses the low level "
        f"at fs ({DIRECTIONS['fs']}). The stage built before this study ({describe(BUILT)}) "
        f"has an sf floor of {_volt(built_sf)} V at {ROOM:g} C, "
        f"{'above' if below(SUPPLY, built_sf) else 'at or under'} the {SUPPLY:.2f} V "
        "corners.",
        "",
        f"The study searches the pull-down device, length and finger count with loads of one "
        f"to three fingers in series, and picks {describe(pick)}. Its sf and fs floors at "
        f"{ROOM:g} C are {_volt(pick_floors['sf', ROOM])} V and "
        f"{_volt(pick_floors['fs', ROOM])} V, and its FO1 delay at {TYPICAL}, {ROOM:g} C, "
        f"{SUPPLY:.2f} V is {_micro(slower(pick_delay))} us against "
        f"{_micro(slower(built_delay))} us for the built stage. With its output low at "
        f"{TYPICAL}, {STATIC[0]:.2f} V it draws {_amp(result.static[pick][TYPICAL, STATIC[0]])} A "
        f"against {_amp(result.static[BUILT][TYPICAL, STATIC[0]])} A. {exceptions} Every "
        f"figure below was made by one run of ``{COMMAND}``.",
        "",
    ]

    # Objective
    out += rst_heading("1. Objective")
    out += [
        "The rules of the pick are given below. The floor limit and the FO1 objective were "
        "set before the search, and a floor is a chain floor as defined in section 3.",
        "",
    ]
    out += rst_table(["Rule", "Definition"], [
        ["worst floor", f"higher of the sf and fs floors at {ROOM:g} C, no floor counting "
                        "as the higher"],
        ["meets", f"worst floor at or under {LIMIT:.3f} V, {MARGIN * 1000:g} mV under the "
                  f"{SUPPLY:.2f} V supply"],
        ["holds", f"output within {SHARE:.0%} of its rail at every Liberty supply above "
                  f"{chain.TOP:.3f} V, one stage driven from each rail"],
        ["FO1 delay", "slower of the rise and fall delays of the FO1 transient"],
        ["pick", f"stage that meets and holds, with the lowest FO1 delay at {TYPICAL}, "
                 f"{ROOM:g} C, {SUPPLY:.2f} V"],
        ["tie", "equal delays go to the lower worst floor, then to the stage searched first"],
    ])
    out += [
        f"The floors are searched up to {chain.TOP:.3f} V only, and above that a ratioed "
        "stage can still lose its low level to a load in strong inversion. The build judges "
        "the levels of every cell at its Liberty corners the same way, so a stage that loses "
        "them cannot be built. This rule was added after a first run of the search picked a "
        "stage that loses its low level at tt, 1.80 V. The stages it refuses in this run are "
        "listed in section 4.",
        "",
    ]

    # Search space
    out += rst_heading("2. Search space")
    out += [
        "Every combination of the values below was searched, "
        f"{len(stages)} stages in all, in the order of the table. Every pull-down finger "
        f"is {DOWN_WIDTH:g} um wide, the finger of the CMOS unit, and every load finger is "
        f"{LOAD_WIDTH:g} um wide. The input drives every pull-down gate, the load gates are "
        "on VSS and the load bodies on VDD.",
        "",
    ]
    out += rst_table(["Part", "Values"], [
        ["pull-down device", _listed([short(device) for device in DOWN_DEVICES])],
        ["pull-down L (um)", _lengths(DOWN_LENGTHS)],
        ["pull-down fingers", _listed([str(count) for count in DOWN_FINGERS]) + ", in parallel"],
        ["load fingers", _listed([str(count) for count in LOAD_SERIES]) + ", in series"],
        ["load L (um)", _lengths(LOAD_LENGTHS)],
    ])
    out += [
        "A stage of drive 2 is two stages of drive 1 in parallel and holds the same DC "
        "levels, so drive 1 alone is simulated.",
        "",
    ]

    # Method
    out += rst_heading("3. Method")
    out += [
        f"Floors come from the chain code of the library build. Each stage is written as a "
        f"schematic subcircuit and placed in two {STAGES}-stage chains, one with its first "
        "input at VSS and one at VDD. At a supply the chains hold when every output lies "
        f"within {SHARE:.0%} of the rail it should be at, from DC operating points. The floor "
        "is found by bisection on a grid of "
        f"{chain.STEP * 1000:g} mV from {chain.BOTTOM:.3f} V to {chain.TOP:.3f} V, after the "
        f"chains are checked to fail at the bottom and hold at the top. A stage that fails at "
        f"{chain.TOP:.3f} V has no floor (none in the tables).",
        "",
        f"The search took the sf floor at {ROOM:g} C of every stage, and the fs floor of "
        f"each stage whose sf floor met the limit. The pick and the built stage were then "
        f"run at {_listed(SECTIONS)} at {temps} C, and the pick's sf and fs floors at "
        f"{ROOM:g} C were checked equal to those of the search.",
        "",
        "The output levels above the bracket are read at DC operating points of two copies "
        "of the stage, one with its input at VSS and one at VDD, at "
        + _listed([f"{section} ({_listed([f'{supply:.2f} V, {temp:g} C' for temp, supply in values])})"
                   for section, values in points.items()])
        + ". These are the Liberty corners above the bracket at their own section and at "
        "both skewed ones. Only the stages that meet the floor limit, and the built stage, "
        "were checked.",
        "",
        f"The FO1 delay is taken from a transient at {TYPICAL}, {ROOM:g} C and "
        f"{SUPPLY:.2f} V of three copies of the stage in a row. An ideal pulse with "
        f"{EDGE * 1e9:g} ns edges drives the first copy, which shapes the input edge of the "
        "second. The second is the stage measured, and the third is its load. Delays run from "
        "half the supply on the input of the measured stage to half the supply on its output. "
        f"The pulse is {HALF_PERIODS[0] * 1e6:g} us high, and is lengthened to "
        f"{_listed([f'{value * 1e6:g}' for value in HALF_PERIODS[1:]])} us in turn until "
        "every node has settled within its share of the rail before each edge. Only the "
        "stages that meet the floor limit and hold their levels, and the built stage, were "
        "timed.",
        "",
        "The static current is drawn from the supply by one stage with its input at VDD and "
        f"its output low, at {ROOM:g} C. Decks use the kit's combined model library with "
        f"gmin = {spice.GMIN:g} S and abstol = {spice.ABSTOL:g} A. Every ngspice process "
        f"runs one thread, in the run folder of the worker that started it, with at most "
        f"{MAX_JOBS} workers.",
        "",
    ]

    # Search
    out += rst_heading("4. Search")
    out += ["The search is summarised below.", ""]
    out += rst_table(["Step", "Stages"], [
        ["searched", str(len(stages))],
        [f"sf floor at or under {LIMIT:.3f} V, fs floor taken", str(len(with_fs))],
        ["both floors at or under the limit, levels checked", str(len(meeting))],
        ["levels held, timed", str(len(holding))],
    ])
    out += [
        "For every pull-down and load stack, the load length with the lowest worst floor is "
        "given below with that floor in volts. Where the sf floor of that length missed the "
        "limit, its fs floor was not taken and the sf floor is given as a lower bound (>=).",
        "",
    ]
    groups: dict[tuple, dict[int, list[Stage]]] = {}
    for stage in stages:
        key = (stage.device, stage.down_length, stage.fingers)
        groups.setdefault(key, {}).setdefault(stage.series, []).append(stage)
    stacks = sorted({stage.series for stage in stages})
    rows = []
    for (device, down_length, fingers), by_series in groups.items():
        row = [short(device), f"{down_length:.2f}", str(fingers)]
        for series in stacks:
            group = by_series.get(series, [])
            if not group:
                row += ["", ""]
                continue
            best = min(group, key=lambda stage: lower_bound(result.floors[stage]))
            mark = "" if "fs" in result.floors[best] else ">= "
            row += [mark + _worst(lower_bound(result.floors[best])), f"{best.load_length:.2f}"]
        rows.append(row)
    head = ["Pull-down", "L (um)", "Fingers"]
    for series in stacks:
        head += [f"{series} load{'s' if series > 1 else ''} (V)", "at L (um)"]
    out += rst_table(head, rows)

    out += [
        f"The stages that meet the floor limit are given below with their floors at "
        f"{ROOM:g} C in volts. Those that hold their levels come first, fastest first, with "
        "their FO1 delays in microseconds, and those that lose a level follow with the level "
        "lost.",
        "",
    ]
    ordered = sorted(holding, key=lambda stage: (slower(result.delays[stage]),
                                                 worst(result.floors[stage]),
                                                 stages.index(stage)))
    rows = []
    for stage in ordered:
        delay = result.delays[stage]
        rows.append(stage_cells(stage) + [_volt(result.floors[stage]["sf"]),
                                          _volt(result.floors[stage]["fs"]), "held",
                                          _micro(delay.rise), _micro(delay.fall),
                                          _micro(slower(delay)),
                                          "pick" if stage == pick else ""])
    for stage in meeting:
        if stage in holding:
            continue
        rows.append(stage_cells(stage) + [_volt(result.floors[stage]["sf"]),
                                          _volt(result.floors[stage]["fs"]),
                                          "; ".join(lost_levels(result.levels[stage])),
                                          "", "", "", ""])
    out += rst_table(STAGE_HEAD + [f"sf {_temp(ROOM)} C", f"fs {_temp(ROOM)} C", "Levels",
                                   "Rise (us)", "Fall (us)", "FO1 (us)", "Pick"], rows)

    # Pick against built
    out += rst_heading("5. Picked stage")
    out += [
        "The picked stage and the stage built before this study are compared below. Floors "
        f"are at {ROOM:g} C in volts and delays at {TYPICAL}, {ROOM:g} C, {SUPPLY:.2f} V in "
        "microseconds.",
        "",
    ]
    rows = []
    for stage in compared:
        delay = result.delays[stage]
        floors = result.corners[stage]
        rows.append([label(result, stage)] + stage_cells(stage)
                    + [_volt(floors["sf", ROOM]), _volt(floors["fs", ROOM]),
                       _micro(delay.rise), _micro(delay.fall), _micro(slower(delay))])
    out += rst_table(["Stage"] + STAGE_HEAD + [f"sf {_temp(ROOM)} C", f"fs {_temp(ROOM)} C",
                                               "Rise (us)", "Fall (us)", "FO1 (us)"], rows)
    ratio = slower(pick_delay) / slower(built_delay)
    out += [f"The FO1 delay of the pick is {ratio:.2f} times that of the built stage.", ""]
    out += ["The output levels of both stages above the floor bracket are given below in "
            "volts.", ""]
    rows = []
    for stage in compared:
        for (section, temp, supply), (low, high) in result.levels[stage].items():
            rows.append([label(result, stage), named(section), _temp(temp), f"{supply:.2f}",
                         f"{low:.3f}", f"{high:.3f}"])
    out += rst_table(["Stage", "Section", "T (C)", "Supply (V)", "Low (V)", "High (V)"], rows)

    # Floors
    out += rst_heading("6. Floors")
    out += ["The floors of both stages at every section and temperature are given below in "
            "volts.", ""]
    rows = []
    for stage in compared:
        for section in SECTIONS:
            rows.append([label(result, stage), named(section)]
                        + [_volt(result.corners[stage][section, temp]) for temp in TEMPS])
    out += rst_table(["Stage", "Section"] + [f"{_temp(temp)} C" for temp in TEMPS], rows)

    # Liberty supplies
    out += rst_heading("7. Liberty supplies")
    out += ["The supplies of the library's Liberty corners are set against the floors of "
            "the pick at the corner temperature below.", ""]
    rows = []
    for supply in liberty_supplies():
        temp = study_temp(supply.temp)
        floors = [pick_floors[section, temp] for section in SECTIONS]
        state = "below" if any(below(supply.vdd, value) for value in floors) else "above"
        rows.append([", ".join(supply.names), f"{supply.vdd:.2f}", _temp(supply.temp)]
                    + [_volt(value) for value in floors] + [state])
    out += rst_table(["Liberty corners", "Supply (V)", "T (C)"]
                     + [f"{section} floor (V)" for section in SECTIONS] + ["Supply"], rows)

    # Static current
    out += rst_heading("8. Static current")
    out += [f"The static current of both stages at drive 1 with the output low, at "
            f"{ROOM:g} C, is given below. Drive 2 draws twice as much.", ""]
    rows = []
    for stage in compared:
        for section in SECTIONS:
            values = [result.static[stage][section, supply] for supply in STATIC]
            rows.append([label(result, stage), named(section)]
                        + [_amp(value) for value in values]
                        + [_amp(supply * value) for supply, value in zip(STATIC, values)])
    out += rst_table(["Stage", "Section"] + [f"I at {supply:.2f} V (A)" for supply in STATIC]
                     + [f"P at {supply:.2f} V (W)" for supply in STATIC], rows)

    # Misses
    found = misses(result)
    out += rst_heading("9. Misses")
    if not found:
        out += [f"The pick holds every Liberty supply and has no floor above {SUPPLY:.2f} V "
                "at any section and temperature of the study.", ""]
    else:
        count = "The miss" if len(found) == 1 else f"The {len(found)} misses"
        out += [f"{count} of the pick {'is' if len(found) == 1 else 'are'} listed below. A "
                "Liberty supply under a floor of its corner temperature is a miss, and so is "
                f"any other floor above {SUPPLY:.2f} V.", ""]
        out += rst_table(["Miss", "Section", "T (C)", "Supply (V)", "Floor (V)"],
                         [[miss.kind, named(miss.section), _temp(miss.temp),
                           f"{miss.supply:.2f}", _volt(miss.floor)] for miss in found])

    # Run
    out += rst_heading("10. Run")
    out += [
        f"The figures were made by one run of ``{COMMAND}`` on {result.jobs} workers, which "
        f"made {result.starts} ngspice starts in {result.seconds:.0f} core-seconds "
        f"({result.wall:.0f} s). A separate {STAGES}-stage chain deck in "
        f"tests/test_study_pseudo.py holds the pick's sf floor at {ROOM:g} C to within "
        f"10 mV, and a single-stage deck there checks its static current at {TYPICAL}, "
        f"{STATIC[0]:.2f} V.",
        "",
    ]

    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


def lower_bound(floors: dict) -> float:
    """Worst floor where both were taken, else the sf floor, which it cannot be under."""
    if "fs" in floors:
        return worst(floors)
    value = checked_floor(floors.get("sf"), "sf")
    return math.inf if value is None else value


FIELDS = ["kind", "pull_down", "l_down_um", "fingers", "loads", "l_load_um", "section",
          "temp_c", "supply_v", "floor_v", "worst_v", "low_v", "high_v", "rise_s", "fall_s",
          "i_a", "verdict"]


def _stage_fields(stage: Stage) -> dict:
    return dict(pull_down=short(stage.device), l_down_um=f"{stage.down_length:g}",
                fingers=stage.fingers, loads=stage.series, l_load_um=f"{stage.load_length:g}")


def verdict(result: Result, stage: Stage) -> str:
    if stage == result.pick:
        return "pick"
    if not meets(result.floors[stage]):
        return ""
    return "holds" if holds(result.levels[stage]) else "meets"


def table_rows(result: Result) -> list[dict]:
    found = []
    for stage, floors in result.floors.items():
        for section, value in floors.items():
            found.append(dict(kind="search", **_stage_fields(stage), section=section,
                              temp_c=_temp(ROOM), floor_v=_volt(value)))
        delay = result.delays.get(stage)
        found.append(dict(kind="stage", **_stage_fields(stage),
                          worst_v=_worst(lower_bound(floors)),
                          rise_s="" if delay is None else f"{delay.rise:.6e}",
                          fall_s="" if delay is None else f"{delay.fall:.6e}",
                          verdict=verdict(result, stage)))
    for stage, points in result.levels.items():
        for (section, temp, supply), (low, high) in points.items():
            found.append(dict(kind="levels", **_stage_fields(stage), section=section,
                              temp_c=_temp(temp), supply_v=f"{supply:g}", low_v=f"{low:.6f}",
                              high_v=f"{high:.6f}"))
    for stage in (result.pick, BUILT):
        for (section, temp), value in result.corners[stage].items():
            found.append(dict(kind="floor", **_stage_fields(stage), section=section,
                              temp_c=_temp(temp), floor_v=_volt(value),
                              verdict=label(result, stage)))
        for (section, supply), value in result.static[stage].items():
            found.append(dict(kind="static", **_stage_fields(stage), section=section,
                              temp_c=_temp(ROOM), supply_v=f"{supply:g}", i_a=f"{value:.6e}",
                              verdict=label(result, stage)))
    return found


def write_table(result: Result, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(table_rows(result))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def child_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Pseudo-NMOS stage study")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--csv", type=Path, default=TABLE)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--jobs", type=int, default=min(MAX_JOBS, workers()))
    arguments = parser.parse_args(argv)

    start, used = time.monotonic(), child_seconds()
    try:
        pool = Pool(arguments.work, arguments.jobs, arguments.pdk_root)
        found = simulate(pool)
        result = finish(**found, starts=pool.starts, seconds=child_seconds() - used,
                        wall=time.monotonic() - start, jobs=pool.jobs)
        text = report(result)
    except (ValueError, spice.SpiceError) as error:
        print(f"pseudo: {error}, no report written", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    write_table(result, arguments.csv)

    pick = result.pick
    print(f"  pick: {describe(pick)}")
    for section in SECTIONS:
        print(f"  {named(section)}: " + ", ".join(
            f"{_temp(temp)} C {_volt(result.corners[pick][section, temp])} V" for temp in TEMPS))
    for stage in (pick, BUILT):
        delay = result.delays[stage]
        print(f"  {label(result, stage)} FO1 rise {_micro(delay.rise)} us, "
              f"fall {_micro(delay.fall)} us")
    print(f"  listed misses: {len(misses(result))}")
    print(f"{result.starts} ngspice starts on {result.jobs} workers, "
          f"{result.seconds:.0f} core-seconds, {result.wall:.1f} s")
    print(f"wrote {arguments.out} and {arguments.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
