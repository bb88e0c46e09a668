# ----------------------------------------------------------------------------
# unit.py    CMOS unit sizing at 0.30 V subthreshold
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lekvane import spice
from lekvane.tech.devices import NFET, NFET_LVT, PFET
from lekvane.tech.frame import GRID, frame
from lekvane.views import banner, digits, rst_heading, rst_table

# ----------------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------------

VDD          = 0.30
TEMP         = 27.0
CORNER       = "tt"
SKEW_CORNERS = ("ss", "ff", "sf", "fs")
LOW_GMIN     = 1e-16
LOW          = "lowgmin"
GMIN_LIMIT   = 0.01

# ngspice's own gmin, set against the off current (S)
DEFAULT_GMIN = 1e-12

# Finger limits (um)
LIMITS      = frame()
WIDTH_MIN   = 0.42
N_WIDTH_MAX = LIMITS.n_finger_max
P_WIDTH_MAX = LIMITS.p_finger_max
LENGTH_MIN  = 0.15
LENGTH_MAX  = 0.20

# Unit parts held fixed (um)
N_FINGERS = 2
N_LENGTH  = 0.15
P_FINGERS = 1
P_WIDTH   = 0.42

# Each job is one ngspice process in its own run folder. Later corners of a job
# are sourced into the same process, which keeps the study to three starts.
JOBS = (("tt",), ("ss", "ff"), ("sf", "fs"))

ROOT    = Path(__file__).resolve().parents[2]
REPORT  = ROOT / "doc" / "reports" / "unit_sizing.rst"
WORK    = ROOT / "build" / "study" / "unit"
COMMAND = "python -m lekvane.study.unit"


def steps(low: float, high: float, step: float) -> list[float]:
    count = math.floor((high - low) / step + 1e-6)
    return [round(low + index * step, 4) for index in range(count + 1)]


N_WIDTHS    = steps(WIDTH_MIN, N_WIDTH_MAX, GRID)
P_LENGTHS   = steps(LENGTH_MIN, LENGTH_MAX, GRID)
SLOPE_GATES = steps(0.0, VDD, 0.05)


def on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6


# ----------------------------------------------------------------------------
# Probes and decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    tag: str
    model: str
    width: float
    length: float
    fingers: int
    gate: float = VDD

    @property
    def pull_up(self) -> bool:
        return self.model == PFET


def _milli(value: float) -> str:
    return f"{round(value * 1000):04d}"


def pull_down_tag(width: float, fingers: int = N_FINGERS) -> str:
    return f"n{fingers}w{_milli(width)}"


def pull_up_tag(length: float) -> str:
    return f"pl{_milli(length)}"


def slope_tag(model: str, width: float, length: float, gate: float) -> str:
    kind = "p" if model == PFET else "n"
    return f"s{kind}w{_milli(width)}l{_milli(length)}g{_milli(gate)}"


# Minimum nfet_01v8 held off, read at the typical corner only
OFF = Probe("off", NFET, WIDTH_MIN, LENGTH_MIN, 1, 0.0)


def probes(typical: bool) -> list[Probe]:
    width = pick_width(N_WIDTHS)
    found = [Probe(pull_down_tag(w), NFET_LVT, w, N_LENGTH, N_FINGERS) for w in N_WIDTHS]
    found.append(Probe(pull_down_tag(width, 1), NFET_LVT, width, N_LENGTH, 1))
    found += [Probe(pull_up_tag(length), PFET, P_WIDTH, length, P_FINGERS)
              for length in P_LENGTHS]

    # The pull-up gate sweep covers every candidate length because the length
    # is picked from the currents afterwards.
    if typical:
        for gate in SLOPE_GATES:
            found.append(Probe(slope_tag(NFET_LVT, width, N_LENGTH, gate),
                               NFET_LVT, width, N_LENGTH, 1, gate))
            found += [Probe(slope_tag(PFET, P_WIDTH, length, gate), PFET, P_WIDTH, length, 1, gate)
                      for length in P_LENGTHS]
        found.append(OFF)
    return found


def lead(corner: str, probe: Probe) -> str:
    return f"v{corner.replace('_', '')}_{probe.tag}"


def figure(corner: str, probe: Probe) -> str:
    return f"i({lead(corner, probe)})"


def netlist(corner: str, items: list[Probe], pdk_root=None) -> str:
    lines = [spice.header(corner, TEMP, pdk_root).rstrip(), "", f"vhi hi 0 {VDD:g}"]
    for probe in items:
        gate = f"g_{probe.tag}"
        source = f"s_{probe.tag}"
        if probe.pull_up:
            lines.append(f"vg_{probe.tag} {gate} 0 {VDD - probe.gate:.4g}")
            lines.append(f"{lead(corner, probe)} hi {source} 0")
            terminals = f"0 {gate} {source} hi"
        else:
            lines.append(f"vg_{probe.tag} {gate} 0 {probe.gate:.4g}")
            lines.append(f"{lead(corner, probe)} {source} 0 0")
            terminals = f"hi {gate} {source} 0"
        for finger in range(probe.fingers):
            lines.append(f"x{probe.tag}_{finger} {terminals} {probe.model} "
                         f"w={probe.width:g} l={probe.length:g}")
    return "\n".join(lines) + "\n"


def _prints(names: list[str], per_line: int = 8) -> list[str]:
    return ["print " + " ".join(names[start:start + per_line])
            for start in range(0, len(names), per_line)]


def job_decks(corners: tuple[str, ...], pdk_root=None):
    files = {}
    figures = []
    control = [".control", "set num_threads=1"]

    for index, corner in enumerate(corners):
        items = probes(typical=corner == CORNER)
        names = [figure(corner, probe) for probe in items]
        figures += names
        if index:
            circuit = f"{corner}.cir"
            files[circuit] = (f"* unit sizing probes, {corner}\n"
                              + netlist(corner, items, pdk_root) + ".end\n")
            control += ["remcirc", f"source {circuit}"]
        control += ["op"] + _prints(names)

        # Low gmin rerun
        if corner == CORNER:
            control.append(f"option gmin={LOW_GMIN:g}")
            control.append("op")
            low = []
            for probe, name in zip(items, names):
                control.append(f"let {LOW}_{lead(corner, probe)} = {name}")
                low.append(f"{LOW}_{lead(corner, probe)}")
            control += _prints(low)
            figures += low

    control += [".endc", ".end"]
    first = corners[0]
    deck = (f"* unit sizing probes, {first}\n"
            + netlist(first, probes(typical=first == CORNER), pdk_root)
            + "\n".join(control) + "\n")
    return deck, files, figures


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def _run_job(corners, work: Path, pdk_root=None) -> dict[str, float]:
    deck, files, figures = job_decks(corners, pdk_root)
    return spice.run(deck, work / "-".join(corners), figures, files=files)


def simulate(work: Path, pdk_root=None) -> dict[str, dict[str, float]]:
    with ThreadPoolExecutor(len(JOBS)) as pool:
        results = list(pool.map(lambda corners: _run_job(corners, work, pdk_root), JOBS))

    figures = {}
    for result in results:
        figures.update(result)
    return currents(figures)


def currents(figures: dict[str, float]) -> dict[str, dict[str, float]]:
    table = {}
    for corner in (CORNER,) + SKEW_CORNERS:
        items = probes(typical=corner == CORNER)
        table[corner] = {probe.tag: figures[figure(corner, probe)] for probe in items}
    table[LOW] = {probe.tag: figures[f"{LOW}_{lead(CORNER, probe)}"]
                  for probe in probes(typical=True)}
    return table


# ----------------------------------------------------------------------------
# Picking and figures
# ----------------------------------------------------------------------------

def _current(value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"current {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"current {value!r} is not a positive finite number")
    return value


def ratio(pull_up: float, pull_down: float) -> float:
    return _current(pull_up) / _current(pull_down)


def _dimension(value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"dimension {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"dimension {value!r} is not a finite number")
    return value


def fits_frame(width: float, length: float, pull_up: bool) -> bool:
    limit = P_WIDTH_MAX if pull_up else N_WIDTH_MAX
    return (WIDTH_MIN - 1e-9 <= width <= limit + 1e-9 and length >= LENGTH_MIN - 1e-9
            and on_grid(width) and on_grid(length))


def pick_width(widths) -> float:
    widths = [_dimension(width) for width in widths]
    if not widths:
        raise ValueError("the pull-down sweep is empty")
    allowed = [width for width in widths if fits_frame(width, N_LENGTH, pull_up=False)]
    if not allowed:
        raise ValueError("no pull-down width of the sweep fits the frame")
    return max(allowed)


def pick_length(pull_up: dict[float, float], pull_down: float) -> float:
    if not pull_up:
        raise ValueError("the pull-up sweep is empty")
    ratios = {_dimension(length): ratio(current, pull_down) for length, current in pull_up.items()}
    allowed = [length for length in ratios
               if length <= LENGTH_MAX + 1e-9 and fits_frame(P_WIDTH, length, pull_up=True)]
    if not allowed:
        raise ValueError("no pull-up length of the sweep lies on the grid from "
                         f"{LENGTH_MIN:.3f} to {LENGTH_MAX:.3f} um")

    # Closeness is judged on |ln ratio| so that a pull-up too strong or too weak
    # by the same factor counts alike. A tie goes to the shorter length.
    return min(allowed, key=lambda length: (abs(math.log(ratios[length])), length))


def _falling(pull_up: dict[float, float]) -> list[tuple[float, float]]:
    points = sorted((_dimension(length), _current(current)) for length, current in pull_up.items())
    if len(points) < 2:
        raise ValueError("the pull-up length sweep needs at least two points")
    if any(later[1] >= earlier[1] for earlier, later in zip(points, points[1:])):
        raise ValueError("the pull-up current does not fall with length")
    return points


def length_for(pull_up: dict[float, float], target: float) -> float:
    target = _current(target)
    points = _falling(pull_up)
    for (short, high), (long, low) in zip(points, points[1:]):
        if low <= target <= high:
            share = math.log(high / target) / math.log(high / low)
            return short + share * (long - short)
    raise ValueError(f"a current of {target:.4g} A is outside the length sweep")


def step_change(pull_up: dict[float, float], length: float) -> float:
    points = _falling(pull_up)
    pairs = list(zip(points, points[1:]))
    for index, ((short, high), (long, low)) in enumerate(pairs):
        inside = short - 1e-9 <= length < long - 1e-9
        if inside or (index == len(pairs) - 1 and abs(length - long) < 1e-9):
            decay = math.log(high / low) / (long - short)
            return 1.0 - math.exp(-decay * GRID)
    raise ValueError(f"a length of {length:.4f} um is outside the length sweep")


def slope(points: dict[float, float]) -> float:
    gates = sorted(points)
    if len(gates) < 2:
        raise ValueError("the gate sweep needs at least two points")
    logs = [math.log10(_current(points[gate])) for gate in gates]
    if any(later <= earlier for earlier, later in zip(logs, logs[1:])):
        raise ValueError("the current does not rise with the gate voltage")
    decades_per_volt = np.polyfit(gates, logs, 1)[0]
    return 1000.0 / decades_per_volt


def local_slopes(points: dict[float, float]) -> tuple[float, float]:
    gates = sorted(points)
    if len(gates) < 2:
        raise ValueError("the gate sweep needs at least two points")
    values = []
    for low, high in zip(gates, gates[1:]):
        decades = math.log10(_current(points[high]) / _current(points[low]))
        if decades <= 0:
            raise ValueError("the current does not rise with the gate voltage")
        values.append(1000.0 * (high - low) / decades)
    return min(values), max(values)


def largest_change(reference: dict[str, float], rerun: dict[str, float]) -> float:
    if not reference or set(reference) != set(rerun):
        raise ValueError("the rerun does not hold the same currents as the reference")
    return max(abs(_current(rerun[key]) / _current(reference[key]) - 1.0) for key in reference)


def check_gmin(change: float):
    if not change < GMIN_LIMIT:
        raise ValueError(f"the rerun at gmin = {LOW_GMIN:g} S changes a {CORNER} current by "
                         f"{change:.3g}, not below the limit of {GMIN_LIMIT:g}")


def gmin_ratio(off_current: float) -> float:
    return DEFAULT_GMIN * VDD / _current(off_current)


def balance_width(pull_up: float, pull_down: float, width: float,
                  fingers: int = N_FINGERS) -> float:
    width = _dimension(width)
    if width <= 0 or fingers < 1:
        raise ValueError(f"{fingers} fingers of {width} um is not a pull-down")
    return fingers * width * ratio(pull_up, pull_down)


def direction(corner_ratio: float, typical_ratio: float) -> str:
    if corner_ratio == typical_ratio:
        return "none"
    return "n-fast" if corner_ratio < typical_ratio else "p-fast"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass
class Result:
    width: float
    length: float
    ratio: float
    pull_down: dict[float, float]
    pull_up: dict[float, float]
    step_change: float
    single: float
    single_length: float
    single_step_change: float
    slope_points: dict[str, dict[float, float]]
    slopes: dict[str, float]
    local_slopes: dict[str, tuple[float, float]]
    corners: dict[str, tuple[float, float]]
    gmin_change: float
    gmin_count: int
    off_current: float
    gmin_ratio: float
    balance_width: float
    starts: int = len(JOBS)
    loads: int = sum(len(job) for job in JOBS)


def check_table(table: dict[str, dict[str, float]]):
    for corner in (CORNER, LOW) + SKEW_CORNERS:
        tags = [probe.tag for probe in probes(typical=corner in (CORNER, LOW))]
        missing = [tag for tag in tags if tag not in table.get(corner, {})]
        if missing:
            raise ValueError(f"{len(missing)} {corner} currents are missing, first {missing[0]}")


def analyse(table: dict[str, dict[str, float]]) -> Result:
    check_table(table)
    typical = table[CORNER]
    pull_down = {width: _current(typical[pull_down_tag(width)]) for width in N_WIDTHS}
    pull_up = {length: _current(typical[pull_up_tag(length)]) for length in P_LENGTHS}

    # Pick
    width = pick_width(pull_down)
    length = pick_length(pull_up, pull_down[width])
    chosen = ratio(pull_up[length], pull_down[width])

    # Pull-up length for one unfolded finger
    single = _current(typical[pull_down_tag(width, 1)])
    single_length = length_for(pull_up, chosen * single)

    # Subthreshold slope
    slope_points = {
        NFET_LVT: {gate: typical[slope_tag(NFET_LVT, width, N_LENGTH, gate)]
                   for gate in SLOPE_GATES},
        PFET: {gate: typical[slope_tag(PFET, P_WIDTH, length, gate)] for gate in SLOPE_GATES},
    }
    slopes = {model: slope(points) for model, points in slope_points.items()}
    local = {model: local_slopes(points) for model, points in slope_points.items()}

    # Model sections
    corners = {}
    for corner in (CORNER,) + SKEW_CORNERS:
        currents_at = table[corner]
        corners[corner] = (_current(currents_at[pull_down_tag(width)]),
                           _current(currents_at[pull_up_tag(length)]))

    # Low gmin rerun and off current
    gmin_change = largest_change(typical, table[LOW])
    check_gmin(gmin_change)
    off_current = _current(typical[OFF.tag])

    return Result(width, length, chosen, pull_down, pull_up, step_change(pull_up, length),
                  single, single_length, step_change(pull_up, single_length),
                  slope_points, slopes, local, corners, gmin_change, len(typical),
                  off_current, gmin_ratio(off_current),
                  balance_width(pull_up[LENGTH_MIN], pull_down[width], width))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

WORDS = {1: "one", 2: "two", 3: "three", 4: "four"}


def _na(value: float) -> str:
    return digits(value * 1e9, 4)


def _pa(value: float) -> str:
    return digits(value * 1e12, 4)


def _fa(value: float) -> str:
    return digits(value * 1e15, 4)


def _ratio(value: float) -> str:
    return digits(value, 5)


def _short(model: str) -> str:
    return model.removeprefix("sky130_fd_pr__")


def report(result: Result) -> str:
    width, length = result.width, result.length
    pull_down = result.pull_down[width]
    title = "CMOS unit sizing"
    out = [banner("unit_sizing.rst", "CMOS unit sizing study", f"lekvane.study.unit ({COMMAND})",
                  "..").rstrip("\n"), ""]
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += [
        "The CMOS unit balances the subthreshold pull-down and pull-up currents at "
        f"{VDD:.2f} V, {CORNER}, {TEMP:g} C. A folded pull-down of {WORDS[N_FINGERS]} "
        f"{_short(NFET_LVT)} fingers is set against {WORDS[P_FINGERS]} {_short(PFET)} finger "
        f"of {P_WIDTH:.2f} um. The pull-down fingers are as wide as the frame's n-row allows, "
        "and the pull-up length sets the balance. Every figure below was made by "
        f"``{COMMAND}``.",
        "",
    ]

    # Unit devices
    out += rst_heading("1. Unit devices")
    out += ["The unit devices chosen by the study are listed below.", ""]
    out += rst_table(
        ["Part", "Device", "Fingers", "W (um)", "L (um)"],
        [["pull-down", NFET_LVT, str(N_FINGERS), f"{width:.3f}", f"{N_LENGTH:.3f}"],
         ["pull-up", PFET, str(P_FINGERS), f"{P_WIDTH:.3f}", f"{length:.3f}"]])
    out += [
        f"The balance ratio I_pu / I_pd of this unit is {_ratio(result.ratio)} at {CORNER}, "
        f"{TEMP:g} C. The pull-down finger is the widest on the {GRID:g} um grid within the "
        f"n-row limit of {N_WIDTH_MAX:.3f} um, read from the frame at {LIMITS.tracks} tracks, "
        "because drive per area is what the slice is for. The pull-up finger lies inside the "
        f"p-row limit of {P_WIDTH_MAX:.3f} um. Its length is the one on the {GRID:g} um grid "
        f"from {LENGTH_MIN:.3f} um to {LENGTH_MAX:.3f} um that brings the ratio closest to 1, "
        "judged by \\|ln(I_pu / I_pd)\\|.",
        "",
    ]

    # Conditions
    default_current = DEFAULT_GMIN * VDD
    out += rst_heading("2. Conditions")
    out += [
        "Each device has its gate at the on level and its drain at the other rail, so "
        f"\\|Vgs\\| = \\|Vds\\| = {VDD:.2f} V, with the body on its own rail. Currents are read "
        "in a 0 V source in series with the source terminal. Decks use the kit's combined "
        f"model library and set gmin = {spice.GMIN:g} S and abstol = {spice.ABSTOL:g} A.",
        "",
        f"Every {CORNER} point is run again at gmin = {LOW_GMIN:g} S, and the study stops "
        "with no report written if the relative change of any current is "
        f"{GMIN_LIMIT * 100:g} % or more. The {CORNER} points include "
        f"one {_short(NFET)} of minimum size held off (Vgs = 0), whose current is set "
        f"against the {_fa(default_current)} fA that the ngspice default gmin of "
        f"{DEFAULT_GMIN:g} S passes at {VDD:.2f} V. The results are given below.",
        "",
    ]
    out += rst_table(["Figure", "Value"], [
        [f"{CORNER} currents compared at gmin = {LOW_GMIN:g} S", str(result.gmin_count)],
        ["largest relative change", f"{result.gmin_change:.1e}"],
        [f"I_off of {_short(NFET)}, W = {OFF.width:.3f} um, L = {OFF.length:.3f} um (fA)",
         _fa(result.off_current)],
        [f"{DEFAULT_GMIN:g} S x {VDD:.2f} V / I_off", digits(result.gmin_ratio, 3)],
    ])
    out += [
        f"The study ran {result.starts} ngspice processes with {result.loads} model loads, "
        "one thread each, in separate run folders.",
        "",
    ]

    # Pull-down width
    shown = sorted({w for w in N_WIDTHS if round(w * 1000) % 50 == 0}
                   | {N_WIDTHS[0], N_WIDTHS[-1], width})
    out += rst_heading("3. Pull-down width")
    out += [
        f"The current of {WORDS[N_FINGERS]} parallel fingers is given below for the round "
        "widths and the ends of the sweep. It is close to proportional to width, so the "
        "widest finger gives the most drive for the area of the slice.",
        "",
    ]
    out += rst_table(["W (um)", "I_pd (nA)", "I_pd / W (nA/um)"],
                  [[f"{w:.3f}", _na(result.pull_down[w]), _na(result.pull_down[w] / w)]
                   for w in shown])

    # Pull-up length
    out += rst_heading("4. Pull-up length")
    out += [
        f"The {_short(PFET)} current at W = {P_WIDTH:.2f} um and its ratio to the pull-down "
        f"current of {_na(pull_down)} nA are given below for every length of the sweep.",
        "",
    ]
    out += rst_table(["L (um)", "I_pu (nA)", "I_pu / I_pd"],
                  [[f"{gate_length:.3f}", _na(current), _ratio(ratio(current, pull_down))]
                   for gate_length, current in result.pull_up.items()])

    # Minimum-length pull-up
    minimum = ratio(result.pull_up[LENGTH_MIN], pull_down)
    longer = (length - LENGTH_MIN) * 1000
    out += rst_heading("5. Minimum-length pull-up")
    out += [
        f"Keeping the pull-up at the minimum length of {LENGTH_MIN:.3f} um is compared below "
        "with the pick, against the same pull-down.",
        "",
    ]
    rows = []
    for name, gate_length in (("minimum length", LENGTH_MIN), ("pick", length)):
        current = result.pull_up[gate_length]
        value = ratio(current, pull_down)
        rows.append([name, f"{gate_length:.3f}", _na(current), _ratio(value),
                     f"{abs(math.log(value)):.4f}"])
    out += rst_table(["Pull-up", "L (um)", "I_pu (nA)", "I_pu / I_pd", "\\|ln(I_pu / I_pd)\\|"],
                  rows if longer > 0.5 else rows[1:])
    if longer > 0.5:
        out += [
            f"Balance at the minimum length would need a pull-down {digits(minimum, 3)} times "
            "as strong as the widest pair of fingers the n-row holds, so the pull-up is made "
            f"{longer:.0f} nm longer instead.",
            "",
        ]
    else:
        out += ["The pick is the minimum length.", ""]
    out += [
        f"The {_short(NFET_LVT)} width that would balance the minimum-length pull-up is given "
        f"below. It is the total width of the pair of {width:.3f} um fingers times the ratio "
        "above, which takes their current per um to hold at the larger width.",
        "",
    ]
    out += rst_table(["Pull-up L (um)", "I_pu / I_pd", "Total W (um)",
                   f"W per finger, {WORDS[N_FINGERS]} fingers (um)"],
                  [[f"{LENGTH_MIN:.3f}", _ratio(minimum), f"{result.balance_width:.3f}",
                    f"{result.balance_width / N_FINGERS:.3f}"]])

    # Fold against a longer pull-up
    out += rst_heading("6. Fold against a longer pull-up")
    out += [
        "The fold is compared below with the other lever, a longer pull-up set against one "
        f"unfolded finger of {width:.3f} um for the same ratio of {_ratio(result.ratio)}. The "
        "length for one finger is interpolated on log current between neighbouring points "
        "of the sweep.",
        "",
    ]
    rows = []
    for name, current, gate_length, change in (
            (f"{WORDS[N_FINGERS]} fingers of {width:.3f} um", pull_down, length,
             result.step_change),
            (f"one finger of {width:.3f} um", result.single, result.single_length,
             result.single_step_change)):
        above = (gate_length - LENGTH_MIN) * 1000
        rows.append([name, _na(current), f"{gate_length:.4f}", f"{above:+.1f}",
                     f"{change * 100:.1f}"])
    out += rst_table(["Pull-down", "I_pd (nA)", "Pull-up L (um)", "Above minimum (nm)",
                   f"I_pu drop per {GRID * 1000:g} nm (%)"], rows)
    grid_text = ("" if on_grid(round(result.single_length, 4)) else
                 f"The length for one finger lies off the {GRID:g} um grid. ")
    out += [
        f"{grid_text}With one finger the pull-up would be "
        f"{(result.single_length - LENGTH_MIN) * 1000:.1f} nm longer than minimum instead of "
        f"{longer:.0f} nm, on a roll-off where each {GRID * 1000:g} nm of length moves the "
        f"pull-up current by about {result.single_step_change * 100:.0f} %. The fold lets "
        "width carry most of the balance, where the current is close to proportional, and "
        "leaves only a short step of length to the pull-up.",
        "",
    ]

    # Subthreshold slope
    devices = ((NFET_LVT, width, N_LENGTH), (PFET, P_WIDTH, length))
    out += rst_heading("7. Subthreshold slope")
    out += [
        f"The gate sweep of one finger of each unit device at \\|Vds\\| = {VDD:.2f} V, "
        f"{CORNER}, {TEMP:g} C is given below.",
        "",
    ]
    out += rst_table(["\\|Vgs\\| (V)"] + [f"{_short(model)} (pA)" for model, _, _ in devices],
                  [[f"{gate:.2f}"] + [_pa(result.slope_points[model][gate])
                                      for model, _, _ in devices]
                   for gate in SLOPE_GATES])
    out += [
        "The slope S is the least-squares fit of \\|Vgs\\| against log10(I) over the whole "
        "sweep, and the local range is taken between neighbouring points, as the table "
        "below shows.",
        "",
    ]
    rows = []
    for model, w, gate_length in devices:
        low, high = result.local_slopes[model]
        rows.append([_short(model), f"{w:.3f}", f"{gate_length:.3f}",
                     f"{result.slopes[model]:.1f}", f"{low:.1f}", f"{high:.1f}"])
    out += rst_table(["Device", "W (um)", "L (um)", "S (mV/dec)", "Local low", "Local high"], rows)

    # Corners
    typical_ratio = ratio(result.corners[CORNER][1], result.corners[CORNER][0])
    out += rst_heading("8. Corners")
    out += [
        "The table below gives the unit's currents and ratio in each model section at "
        f"{TEMP:g} C. The direction is taken against {CORNER}, n-fast where the ratio falls "
        "and p-fast where it rises.",
        "",
    ]
    rows = []
    for corner, (down, up) in result.corners.items():
        corner_ratio = ratio(up, down)
        skew = "reference" if corner == CORNER else direction(corner_ratio, typical_ratio)
        rows.append([corner, _na(down), _na(up), _ratio(corner_ratio), skew])
    out += rst_table(["Section", "I_pd (nA)", "I_pu (nA)", "I_pu / I_pd", "Direction"], rows)

    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lekvane.study.unit",
                                     description="CMOS unit sizing study")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--pdk-root", default=None)
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        result = analyse(simulate(arguments.work, arguments.pdk_root))
    except (ValueError, spice.SpiceError) as error:
        print(f"unit: {error}, no report written", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(report(result))
    elapsed = time.monotonic() - start

    print(f"unit: n {N_FINGERS} x W={result.width:.3f} L={N_LENGTH:.3f}, "
          f"p {P_FINGERS} x W={P_WIDTH:.3f} L={result.length:.3f}, ratio {_ratio(result.ratio)}")
    for corner, (down, up) in result.corners.items():
        print(f"  {corner}: I_pd {_na(down)} nA, I_pu {_na(up)} nA, ratio {_ratio(ratio(up, down))}")
    for model, value in result.slopes.items():
        print(f"  S {model}: {value:.1f} mV/dec")
    print(f"  pull-up L for the same ratio against one {result.width:.3f} um finger: "
          f"{result.single_length:.4f} um")
    print(f"  {_short(NFET_LVT)} width balancing a {LENGTH_MIN:.3f} um pull-up: "
          f"{result.balance_width:.3f} um")
    print(f"  I_off {_short(NFET)}: {_fa(result.off_current)} fA, default gmin current "
          f"/ I_off {digits(result.gmin_ratio, 3)}")
    print(f"  gmin {LOW_GMIN:g} S rerun: largest relative change {result.gmin_change:.1e} "
          f"over {result.gmin_count} currents")
    print(f"{result.starts} ngspice starts, {result.loads} model loads, {elapsed:.1f} s")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
