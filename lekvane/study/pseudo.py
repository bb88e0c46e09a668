# ----------------------------------------------------------------------------
# pseudo.py    Pseudo-NMOS load length against supply floor
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lekvane import spice
from lekvane.characterise import floor as chain
from lekvane.characterise.model import DIRECTIONS, corners, named
from lekvane.characterise.run import workers
from lekvane.study.unit import steps
from lekvane.tech.devices import LOAD, NFET_LVT, PFET, UNIT
from lekvane.tech.frame import frame
from lekvane.tech.rules import RULES
from lekvane.views import banner, rst_heading, rst_table

# ----------------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------------

SECTIONS = ("tt", "sf", "fs")
SKEWED   = ("sf", "fs")
TYPICAL  = "tt"
TEMPS    = (-40.0, 27.0, 125.0)
ROOM     = 27.0
SHARE    = chain.SHARE
STAGES   = chain.STAGES

# Supplies and input sweep (V)
LOW_SUPPLIES  = steps(0.15, 0.60, 0.01)
HIGH_SUPPLIES = [0.80, 1.00, 1.20, 1.40, 1.60, 1.80]
SUPPLIES      = LOW_SUPPLIES + HIGH_SUPPLIES
INPUT_STEP    = 0.001
STATIC        = (0.40, 1.80)

# Stage (um)
LOAD_WIDTH   = LOAD["width"]
DOWN_FINGERS = UNIT["n_fingers"]
DOWN_WIDTH   = UNIT["n_width"]
DOWN_LENGTH  = UNIT["n_length"]
P_ROW        = frame().p_finger_max
LENGTHS      = [0.15, 0.175, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2,
                1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0]

# Diffusion run of a load finger along x
CONTACT         = RULES["licon.3"]
CONTACT_TO_GATE = RULES["licon.11"]
DIFF_ENCLOSE    = RULES["licon.5a"]

CELLS = (("lekvane__pninv_1", 1), ("lekvane__pninv_2", 2))

ROOT    = Path(__file__).resolve().parents[2]
REPORT  = ROOT / "doc" / "reports" / "pseudo_load.rst"
TABLE   = ROOT / "build" / "study" / "pseudo_load.csv"
WORK    = ROOT / "build" / "study" / "pseudo"
COMMAND = "python -m lekvane.study.pseudo"
SCALE   = "v-sweep"



def tag(length: float) -> str:
    return f"{round(length * 1000):05d}"


def output(length: float) -> str:
    return f"y_{tag(length)}"


def lead(length: float) -> str:
    return f"vl_{tag(length)}"


def curve_name(supply: float) -> str:
    return f"curve_{round(supply * 1000):04d}.txt"


def point_name(section: str, temp: float) -> str:
    return f"{section}_{temp:g}C"


def columns() -> list[str]:
    return [output(length) for length in LENGTHS] + [f"i({lead(length)})" for length in LENGTHS]


def input_grid(supply: float) -> list[float]:
    return steps(0.0, supply, INPUT_STEP)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def netlist(section: str, temp: float, pdk_root=None) -> str:
    # Each stage draws its supply through its own 0 V lead, with the load's
    # body on the lead side so that well leakage counts as stage current.
    lines = [f"* pseudo-NMOS stages, {section}, {temp:g} C",
             spice.header(section, temp, pdk_root).rstrip(), "",
             f"vdd vdd 0 {SUPPLIES[-1]:g}",
             "vin a 0 0"]
    for length in LENGTHS:
        name, node = tag(length), output(length)
        lines += [f"{lead(length)} vdd p_{name} 0",
                  f"xp_{name} {node} 0 p_{name} p_{name} {PFET} w={LOAD_WIDTH:g} l={length:g}"]
        lines += [f"xn_{name}_{finger} {node} a 0 0 {NFET_LVT} w={DOWN_WIDTH:g} "
                  f"l={DOWN_LENGTH:g}" for finger in range(DOWN_FINGERS)]
    return "\n".join(lines) + "\n"


def deck(section: str, temp: float, pdk_root=None) -> str:
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for supply in SUPPLIES:
        control += [f"alter vdd dc={supply:g}",
                    f"dc vin 0 {supply:g} {INPUT_STEP:g}",
                    f"wrdata {curve_name(supply)} " + " ".join(columns())]
    control += [".endc", ".end"]
    return netlist(section, temp, pdk_root) + "\n".join(control) + "\n"


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass
class Curve:
    supply: float
    inputs: np.ndarray
    outputs: dict[float, np.ndarray]
    currents: dict[float, np.ndarray]


@dataclass
class Raw:
    section: str
    temp: float
    curves: dict[float, Curve]


def read_curve(path, supply: float) -> Curve:
    path = Path(path)
    lines = spice.wrdata_lines(path, "curve", ValueError)
    names = columns()
    header = [name.lower() for name in lines[0]]
    if header != [SCALE] + names:
        raise ValueError(f"curve {path} does not name {SCALE} and the {len(names)} stage "
                         f"columns in order (header {' '.join(lines[0][:3])} ...)")

    grid = input_grid(supply)
    table = spice.wrdata_rows(path, lines, "curve", ValueError)
    if table.shape[0] != len(grid) or not np.allclose(table[:, 0], grid, rtol=0, atol=1e-6):
        raise ValueError(f"curve {path} does not sweep the input from 0 to {supply:g} V "
                         f"in {INPUT_STEP * 1000:g} mV steps")
    count = len(LENGTHS)
    return Curve(supply, np.array(grid),
                 {length: table[:, 1 + index] for index, length in enumerate(LENGTHS)},
                 {length: table[:, 1 + count + index] for index, length in enumerate(LENGTHS)})


def check_temperature(output_text: str, temp: float, folder) -> None:
    found = spice.analysis_temperatures(output_text, folder, ValueError)
    if len(found) != len(SUPPLIES) or any(abs(value - temp) > 1e-3 for value in found):
        raise ValueError(f"ngspice in {folder} ran {len(found)} analyses at "
                         f"{sorted(set(found))} C, not {len(SUPPLIES)} at {temp:g} C")


def run_point(section: str, temp: float, work: Path, pdk_root=None) -> Raw:
    text = deck(section, temp, pdk_root)
    folder = Path(work) / point_name(section, temp)

    # Curves left by an earlier run would be read as this one's
    for supply in SUPPLIES:
        (folder / curve_name(supply)).unlink(missing_ok=True)

    spice.run(text, folder)
    check_temperature((folder / spice.OUTPUT).read_text(errors="replace"), temp, folder)
    return Raw(section, temp, {supply: read_curve(folder / curve_name(supply), supply)
                               for supply in SUPPLIES})


def _timed(section: str, temp: float, work: Path, pdk_root=None):
    start = time.monotonic()
    return run_point(section, temp, work, pdk_root), time.monotonic() - start


def simulate(work: Path, pdk_root=None, jobs: int | None = None) -> dict:
    points = [(section, temp) for section in SECTIONS for temp in TEMPS]
    found = {}
    with ProcessPoolExecutor(jobs or workers()) as pool:
        pending = {pool.submit(_timed, section, temp, work, pdk_root): (section, temp)
                   for section, temp in points}
        for future in as_completed(pending):
            section, temp = pending[future]
            found[section, temp], seconds = future.result()
            print(f"[{len(found)}/{len(points)}] {section} {temp:g} C ({seconds:.0f} s)",
                  flush=True)
    return found


# ----------------------------------------------------------------------------
# Levels and floors
# ----------------------------------------------------------------------------

def _transfer(inputs, outputs, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    try:
        inputs = np.asarray(inputs, dtype=float)
        outputs = np.asarray(outputs, dtype=float)
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise ValueError("the transfer curve holds a value that is not a number") from None
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 2:
        raise ValueError(f"the transfer curve has {inputs.size} inputs and "
                         f"{outputs.size} outputs")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))
            and math.isfinite(vdd) and vdd > 0):
        raise ValueError("the transfer curve or its supply is not finite")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the input of the transfer curve does not rise strictly")
    if abs(inputs[0]) > 1e-6 or abs(inputs[-1] - vdd) > 1e-6:
        raise ValueError(f"the input runs from {inputs[0]:g} to {inputs[-1]:g} V, "
                         f"not from 0 to {vdd:g} V")
    return inputs, outputs


def stable_points(inputs, outputs, vdd: float) -> list[float]:
    inputs, outputs = _transfer(inputs, outputs, vdd)
    gap = np.interp(outputs, inputs, outputs) - inputs

    # The map stays inside the rails, so it lies above the line just below 0 V
    # and under it just above the supply. A fixed point is stable where the
    # gap falls through zero.
    falls = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    before, after = gap[falls], gap[falls + 1]
    crossings = inputs[falls] + before / (before - after) * (inputs[falls + 1] - inputs[falls])
    found = [float(inputs[0])] if gap[0] <= 0 else []
    found += [float(value) for value in crossings]
    if gap[-1] > 0:
        found.append(float(inputs[-1]))
    return found


def levels(inputs, outputs, vdd: float) -> tuple[float, float] | None:
    found = stable_points(inputs, outputs, vdd)
    if len(found) < 2:
        return None
    return min(found), max(found)


def passes(found: tuple[float, float] | None, vdd: float) -> bool:
    if found is None:
        return False
    low, high = found
    return low <= SHARE * vdd and high >= (1 - SHARE) * vdd


def floor_of(passing: dict[float, bool]) -> float | None:
    if not passing:
        raise ValueError("no supply to take a floor from")
    supplies = sorted(passing)
    if not passing[supplies[-1]]:
        return None
    index = len(supplies) - 1
    while index > 0 and passing[supplies[index - 1]]:
        index -= 1
    return supplies[index]


def worst(floors) -> float:
    floors = list(floors)
    if not floors:
        raise ValueError("no floor to take the worst of")
    return max(math.inf if value is None else float(value) for value in floors)


def pick(worsts: dict[float, float]) -> float:
    if not worsts:
        raise ValueError("no load length to pick from")
    for length, value in worsts.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"the worst floor {value!r} of L = {length:g} um is not a number")
    return min(worsts, key=lambda key: (worsts[key], key))


def gate_region(length: float, fingers: int) -> float:
    """Load diffusion along x, with a contact on each side of every gate."""
    return (fingers * (length + 2 * CONTACT_TO_GATE) + (fingers + 1) * CONTACT
            + 2 * DIFF_ENCLOSE)


def static_current(curve: Curve, length: float) -> float:
    value = float(curve.currents[length][-1])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"the supply current {value!r} of L = {length:g} um at "
                         f"{curve.supply:g} V is not drawn from the supply")
    return value


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass
class Result:
    levels: dict[tuple[float, str, float, float], tuple[float, float] | None]
    floors: dict[tuple[float, str, float], float | None]
    length: float
    static: dict[tuple[str, float], float]
    starts: int

    def worst(self, length: float) -> float:
        return worst(self.floors[length, section, temp] for section in SKEWED for temp in TEMPS)


def analyse(points: dict, starts: int | None = None) -> Result:
    missing = [point_name(section, temp) for section in SECTIONS for temp in TEMPS
               if (section, temp) not in points]
    if missing:
        raise ValueError(f"{len(missing)} points are missing, first {missing[0]}")

    found, floors = {}, {}
    for (section, temp), raw in points.items():
        for length in LENGTHS:
            passing = {}
            for supply in SUPPLIES:
                curve = raw.curves.get(supply)
                if curve is None or length not in curve.outputs:
                    raise ValueError(f"the curve of L = {length:g} um at {section}, {temp:g} C, "
                                     f"{supply:g} V is missing")
                try:
                    value = levels(curve.inputs, curve.outputs[length], supply)
                except ValueError as error:
                    raise ValueError(f"L = {length:g} um at {section}, {temp:g} C, "
                                     f"{supply:g} V: {error}") from None
                found[length, section, temp, supply] = value
                passing[supply] = passes(value, supply)
            floors[length, section, temp] = floor_of(passing)

    worsts = {length: worst(floors[length, section, temp]
                            for section in SKEWED for temp in TEMPS) for length in LENGTHS}
    length = pick(worsts)

    static = {}
    for section in SECTIONS:
        for supply in STATIC:
            static[section, supply] = static_current(points[section, ROOM].curves[supply], length)
    return Result(found, floors, length, static, len(points) if starts is None else starts)


@dataclass
class Supply:
    vdd: float
    temp: float
    study_temp: float
    names: list[str]


def liberty_supplies() -> list[Supply]:
    found: dict[tuple[float, float], Supply] = {}
    for corner in corners():
        nearest = min(TEMPS, key=lambda temp: abs(temp - corner.temp))
        if abs(nearest - corner.temp) > 2.0:
            raise ValueError(f"Liberty corner {corner.name} at {corner.temp:g} C has no study "
                             "temperature within 2 C")
        key = (corner.vdd, corner.temp)
        found.setdefault(key, Supply(corner.vdd, corner.temp, nearest, []))
        found[key].names.append(corner.name)
    return list(found.values())


def below(supply: float, floor: float | None) -> bool:
    return floor is None or supply < floor - 1e-9


@dataclass
class Miss:
    kind: str
    length: float
    section: str
    temp: float
    supply: float
    floor: float | None
    levels: tuple[float, float] | None
    swept: bool = True


def _on_grid(supply: float) -> float | None:
    for value in SUPPLIES:
        if abs(value - supply) < 1e-9:
            return value
    return None


def misses(result: Result) -> list[Miss]:
    found = []

    # Picked length with no floor in range
    top = SUPPLIES[-1]
    for section in SECTIONS:
        for temp in TEMPS:
            if result.floors[result.length, section, temp] is None:
                found.append(Miss("no floor", result.length, section, temp, top, None,
                                  result.levels[result.length, section, temp, top]))

    # Liberty supplies under a skewed floor
    for supply in liberty_supplies():
        temp = supply.study_temp
        for section in SKEWED:
            value = result.floors[result.length, section, temp]
            if below(supply.vdd, value):
                grid = _on_grid(supply.vdd)
                found.append(Miss("Liberty supply", result.length, section, temp, supply.vdd,
                                  value, result.levels.get((result.length, section, temp, grid)),
                                  grid is not None))

    # Other lengths with no floor in range
    for length in LENGTHS:
        if length == result.length:
            continue
        for section in SECTIONS:
            for temp in TEMPS:
                if result.floors[length, section, temp] is None:
                    found.append(Miss("no floor", length, section, temp, top, None,
                                      result.levels[length, section, temp, top]))
    return found


# ----------------------------------------------------------------------------
# Report and table
# ----------------------------------------------------------------------------

def _temp(temp: float) -> str:
    return f"{temp:g}"


def _volt(value: float | None) -> str:
    return "none" if value is None else f"{value:.3f}"


def _amp(value: float) -> str:
    return f"{value:.3e}"


def _listed(items) -> str:
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def _levels(miss: Miss) -> str:
    if not miss.swept:
        return "not on the supply grid"
    if miss.levels is None:
        return "no full swing"
    return f"V_OL {miss.levels[0]:.3f} V, V_OH {miss.levels[1]:.3f} V"


def _worst(value: float) -> str:
    return _volt(None if math.isinf(value) else value)


def floor_head() -> list[str]:
    return [f"{section} {_temp(temp)} C" for section in SECTIONS for temp in TEMPS]


def report(result: Result) -> str:
    title = "Pseudo-NMOS load sizing"
    length = result.length
    pull_up = PFET.removeprefix("sky130_fd_pr__")
    temps = _listed([_temp(temp) for temp in TEMPS])
    out = [banner("pseudo_load.rst", "Pseudo-NMOS load length and supply floor",
                  f"lekvane.study.pseudo ({COMMAND})", "..").rstrip("\n"), ""]
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += [
        "The pseudo-NMOS slices pull down with the pull-down of the CMOS unit and pull up "
        f"with a {pull_up} load whose gate is tied to VSS. The load is always on, so its "
        "length sets both output levels. A long load holds the low level at fs "
        f"({DIRECTIONS['fs']}) but gives up the high level at sf ({DIRECTIONS['sf']}), and a "
        "short one does the reverse. The study sweeps the load length and picks "
        f"L = {length:.3f} um, the length whose worst supply floor over sf and fs is lowest. "
        f"Every figure below was made by ``{COMMAND}``.",
        "",
    ]

    # Circuit
    out += rst_heading("1. Circuit")
    out += ["The devices of both drive strengths are listed below. The input A drives every "
            "pull-down gate, and the drains of all devices are on Y.", ""]
    rows = []
    for cell, drive in CELLS:
        rows.append([cell, "pull-down", NFET_LVT, str(drive * DOWN_FINGERS), f"{DOWN_WIDTH:.3f}",
                     f"{DOWN_LENGTH:.3f}", "A", "VSS"])
        rows.append([cell, "load", PFET, str(drive), f"{LOAD_WIDTH:.3f}", f"{length:.3f}",
                     "VSS", "VDD"])
    out += rst_table(["Cell", "Part", "Device", "Fingers", "W (um)", "L (um)", "Gate",
                      "Source and body"], rows)
    out += [
        f"The load of drive 2 is twice as wide. At {2 * LOAD_WIDTH:.2f} um it exceeds the "
        f"p-row finger limit of {P_ROW:.3f} um, so it is drawn as two fingers of "
        f"{LOAD_WIDTH:.2f} um. Every device of drive 2 is then two drive 1 devices in "
        "parallel and its DC transfer curve is that of drive 1, which is the only one "
        "simulated.",
        "",
    ]

    # Level rule
    out += rst_heading("2. Level rule")
    out += [
        "A long chain of identical stages settles to the stable fixed points of the two-stage "
        "map V -> T(T(V)), where T is the DC transfer curve of one stage. The map is taken on "
        "the sampled curve with linear interpolation, and a fixed point is stable where "
        "T(T(V)) - V falls through zero. The lowest stable point is the low level V_OL and "
        "the highest is the high level V_OH. A stage whose map holds only one stable point, "
        "the middle one, has no full swing and fails.",
        "",
        "The rules that turn the levels into a floor and a pick are given below.",
        "",
    ]
    out += rst_table(["Rule", "Definition"], [
        ["stage passes", f"V_OL <= {SHARE:.2f} VDD and V_OH >= {1 - SHARE:.2f} VDD"],
        ["floor", "lowest supply of the grid from which every higher supply passes"],
        ["no floor", f"the stage fails at {SUPPLIES[-1]:.2f} V, listed as a miss"],
        ["worst floor", f"greatest floor over {_listed(SKEWED)} at {temps} C, no floor "
                        "counting as the greatest"],
        ["pick", "length with the lowest worst floor, the shorter one on a tie"],
    ])
    out += [
        f"A floor of {SUPPLIES[0]:.3f} V means the stage passes across the whole grid, so the "
        f"true floor may lie lower. Above {LOW_SUPPLIES[-1]:.2f} V the grid is coarse, and a "
        "floor found there lies somewhere above the next lower supply of the grid.",
        "",
    ]

    # Sweep
    fine = round((LOW_SUPPLIES[1] - LOW_SUPPLIES[0]) * 1000)
    out += rst_heading("3. Sweep")
    out += [
        f"The load is {LOAD_WIDTH:.2f} um wide and its length takes {len(LENGTHS)} values "
        f"from {LENGTHS[0]:.3f} um to {LENGTHS[-1]:.3f} um on a roughly geometric grid. The "
        f"supply runs from {LOW_SUPPLIES[0]:.2f} V to {LOW_SUPPLIES[-1]:.2f} V in {fine} mV "
        f"steps and then through {_listed([f'{value:.2f}' for value in HIGH_SUPPLIES])} V. "
        f"At every supply the input is swept from 0 V to the supply in {INPUT_STEP * 1000:g} "
        f"mV steps. The model sections are {_listed([named(section) for section in SECTIONS])}"
        f", with each skewed section named by the direction the device study measures, at "
        f"{temps} C.",
        "",
        "Every length is its own stage in one circuit. All stages are driven by one input "
        "source, and each draws its supply through its own 0 V source. Decks use the kit's "
        f"combined model library and set gmin = {spice.GMIN:g} S and abstol = "
        f"{spice.ABSTOL:g} A. Each section and temperature runs in its own ngspice process, "
        "with one thread, in a separate run folder.",
        "",
    ]

    # Floors
    out += rst_heading("4. Floors of every length")
    out += [
        "The floor of every load length is given below in volts, with the worst floor over "
        "the skewed sections. A long gate is laid along x, so the load's diffusion grows "
        "along x with its length. The gate region columns give that run for drive 1 and "
        f"drive 2, with a contact on each side of every gate (licon.3 {CONTACT:g} um, "
        f"licon.11 {CONTACT_TO_GATE:g} um and licon.5a {DIFF_ENCLOSE:g} um).",
        "",
    ]
    rows = []
    for value in LENGTHS:
        rows.append([f"{value:.3f}", f"{gate_region(value, 1):.3f}",
                     f"{gate_region(value, 2):.3f}"]
                    + [_volt(result.floors[value, section, temp])
                       for section in SECTIONS for temp in TEMPS]
                    + [_worst(result.worst(value))])
    out += rst_table(["L (um)", "Region 1 (um)", "Region 2 (um)"] + floor_head()
                     + ["Worst sf, fs"], rows)

    # Pick
    out += rst_heading("5. Picked load")
    out += [
        f"The picked load is L = {length:.3f} um, with a worst floor of "
        f"{_worst(result.worst(length))} V. Its floors are given below in volts. The tt "
        "floors are given for reference and take no part in the pick.",
        "",
    ]
    out += rst_table(["Section"] + [f"{_temp(temp)} C" for temp in TEMPS],
                     [[named(section)] + [_volt(result.floors[length, section, temp])
                                           for temp in TEMPS] for section in SECTIONS])

    # Liberty supplies
    out += rst_heading("6. Liberty supplies")
    out += [
        "The supplies of the library's Liberty corners are set against the floors of the "
        "picked load at sf and fs below. Each Liberty temperature is taken at the nearest "
        "study temperature.",
        "",
    ]
    rows = []
    for supply in liberty_supplies():
        floors = [result.floors[length, section, supply.study_temp] for section in SKEWED]
        state = "below" if any(below(supply.vdd, value) for value in floors) else "above"
        rows.append([", ".join(supply.names), f"{supply.vdd:.2f}", _temp(supply.temp),
                     _temp(supply.study_temp)] + [_volt(value) for value in floors] + [state])
    out += rst_table(["Liberty corners", "Supply (V)", "Liberty T (C)", "Study T (C)"]
                     + [f"{section} floor (V)" for section in SKEWED] + ["Supply"], rows)

    # Static current
    out += rst_heading("7. Static current")
    out += [
        "The current drawn from the supply by the picked stage with the input at VDD and "
        f"the output low, at {ROOM:g} C, is given below for drive 1. The Liberty leakage of "
        "the cell must hold it, and drive 2 draws twice as much.",
        "",
    ]
    out += rst_table(["Section"] + [f"I at {supply:.2f} V (A)" for supply in STATIC]
                     + [f"P at {supply:.2f} V (W)" for supply in STATIC],
                     [[named(section)] + [_amp(result.static[section, supply])
                                           for supply in STATIC]
                      + [_amp(supply * result.static[section, supply]) for supply in STATIC]
                      for section in SECTIONS])

    # Misses
    found = misses(result)
    out += rst_heading("8. Misses")
    if not found:
        out += ["The picked load has a floor at every section and temperature, every Liberty "
                "supply lies above its sf and fs floors, and every length of the sweep has a "
                "floor everywhere.", ""]
    else:
        count = "The miss" if len(found) == 1 else f"The {len(found)} misses"
        out += [f"{count} of the study {'is' if len(found) == 1 else 'are'} listed below. A "
                f"length with no floor is given with its levels at {SUPPLIES[-1]:.2f} V, and "
                "a Liberty supply under a floor with that floor and the levels at the supply.",
                ""]
        out += rst_table(["Miss", "L (um)", "Section", "T (C)", "Supply (V)", "Floor (V)",
                          "Levels at the supply"],
                         [[miss.kind, f"{miss.length:.3f}", named(miss.section),
                           _temp(miss.temp), f"{miss.supply:.2f}", _volt(miss.floor),
                           _levels(miss)] for miss in found])

    # Run
    out += rst_heading("9. Run")
    out += [f"The figures were made by ``{COMMAND}``, which ran {result.starts} ngspice "
            f"processes. A separate {STAGES}-stage chain deck in tests/test_study_pseudo.py checks the sf "
            f"and fs floors of the picked load at {ROOM:g} C, and a single-stage deck there "
            f"checks its static current at {TYPICAL}, {STATIC[0]:.2f} V.", ""]

    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


FIELDS = ["kind", "l_um", "section", "temp_c", "supply_v", "floor_v", "worst_v", "i_a",
          "verdict"]


def table_rows(result: Result) -> list[dict]:
    found = []
    for length in LENGTHS:
        for section in SECTIONS:
            for temp in TEMPS:
                found.append(dict(kind="floor", l_um=f"{length:g}", section=section,
                                  temp_c=_temp(temp),
                                  floor_v=_volt(result.floors[length, section, temp])))
        worst_value = result.worst(length)
        found.append(dict(kind="worst", l_um=f"{length:g}",
                          worst_v=_worst(worst_value),
                          verdict="pick" if length == result.length else ""))
    for (section, supply), value in result.static.items():
        found.append(dict(kind="static", l_um=f"{result.length:g}", section=section,
                          temp_c=_temp(ROOM), supply_v=f"{supply:g}", i_a=f"{value:.6e}"))
    for miss in misses(result):
        found.append(dict(kind="miss", l_um=f"{miss.length:g}", section=miss.section,
                          temp_c=_temp(miss.temp), supply_v=f"{miss.supply:g}",
                          floor_v=_volt(miss.floor), verdict=miss.kind))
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

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Pseudo-NMOS load study")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--csv", type=Path, default=TABLE)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--pdk-root", default=None)
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    cores = workers()
    try:
        points = simulate(arguments.work, arguments.pdk_root, cores)
        result = analyse(points, len(points))
        text = report(result)
    except (ValueError, spice.SpiceError) as error:
        print(f"pseudo: {error}, no report written", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    write_table(result, arguments.csv)
    elapsed = time.monotonic() - start

    length = result.length
    print(f"  load L = {length:.3f} um, worst sf/fs floor {_volt(result.worst(length))} V")
    for section in SECTIONS:
        print(f"  {named(section)}: " + ", ".join(
            f"{_temp(temp)} C {_volt(result.floors[length, section, temp])} V" for temp in TEMPS))
    for (section, supply), value in result.static.items():
        print(f"  static current {section}, {supply:.2f} V: {_amp(value)} A")
    print(f"  listed misses: {len(misses(result))}")
    print(f"{result.starts} ngspice starts on {cores} cores, {elapsed:.1f} s")
    print(f"wrote {arguments.out} and {arguments.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
