# ----------------------------------------------------------------------------
# devices.py    Slice devices over model sections and temperatures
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
from lekvane.characterise.model import DIRECTIONS
from lekvane.characterise.run import workers
from lekvane.study.unit import direction, ratio, steps
from lekvane.tech.devices import NFET, NFET_LVT, PFET, UNIT
from lekvane.views import banner, digits, rst_heading, rst_table

# ----------------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------------

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
TEMPS    = (-40.0, 27.0, 125.0)
TYPICAL  = "tt"
ROOM     = 27.0

# Drain and gate levels (V)
VDD         = 0.30
DIBL_DRAIN  = 0.05
HIGH_DRAIN  = 1.80
DRAINS      = (DIBL_DRAIN, VDD, HIGH_DRAIN)
GATE_STEP   = 0.005

# Slope window in gate drive (V). It lies below the off level because the
# pfet_01v8 slope already bends inside the swing at several points.
WINDOW       = (-0.10, -0.05)
SPREAD_LIMIT = 1.10

LOW_GMIN   = 1e-16
LOW        = "lowgmin"
GMIN_LIMIT = 0.01

ROOT    = Path(__file__).resolve().parents[2]
REPORT  = ROOT / "doc" / "reports" / "devices.rst"
TABLE   = ROOT / "build" / "study" / "devices.csv"
WORK    = ROOT / "build" / "study" / "devices"
COMMAND = "python -m lekvane.study.devices"
SWEEP   = "sweep.txt"
SCALE   = "v-sweep"



GATES   = steps(WINDOW[0], VDD, GATE_STEP)
LENGTHS = steps(0.15, 0.20, 0.005) + [0.25, 0.30]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    key: str
    model: str
    width: float
    length: float
    use: str

    @property
    def polarity(self) -> int:
        return -1 if self.model == PFET else 1

    @property
    def short(self) -> str:
        return self.model.removeprefix("sky130_fd_pr__")


COMPARISON = Device("nfet", NFET, 0.42, 0.15, "comparison")
PULL_DOWN  = Device("nlvt", NFET_LVT, UNIT["n_width"], UNIT["n_length"], "unit pull-down")
PULL_UP    = Device("pfet", PFET, UNIT["p_width"], UNIT["p_length"], "unit pull-up")
DEVICES    = (COMPARISON, PULL_DOWN, PULL_UP)
SWEPT      = (PULL_UP, PULL_DOWN)


def _milli(value: float) -> str:
    return f"{round(value * 1000):04d}"


def lead(device: Device, drain: float) -> str:
    return f"vs_{device.key}_{_milli(drain)}"


def length_lead(device: Device, length: float) -> str:
    return f"vs_len_{device.key}_{_milli(length)}"


def low_name(device: Device) -> str:
    return f"{LOW}_{device.key}"


def point_name(section: str, temp: float) -> str:
    return f"{section}_{temp:g}C"


def is_room(section: str, temp: float) -> bool:
    return section == TYPICAL and temp == ROOM


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _instance(device: Device, drain: str, gate: str, name: str, source: str,
              width: float, length: float) -> str:
    return f"x{name} {drain} {gate} {source} 0 {device.model} w={width:g} l={length:g}"


def netlist(section: str, temp: float, pdk_root=None) -> str:
    # The pfets sit with source and body at ground and drain and gate below
    # it, so one gate sweep drives every device and each source lead is a
    # 0 V source to ground.
    lines = [f"* slice device sweeps, {section}, {temp:g} C",
             spice.header(section, temp, pdk_root).rstrip(), "",
             "vg g 0 0",
             "egp gp 0 g 0 -1"]

    # Devices at each drain level
    for device in DEVICES:
        gate = "gp" if device.polarity < 0 else "g"
        for drain in DRAINS:
            tag = f"{device.key}_{_milli(drain)}"
            lines += [f"vd_{tag} d_{tag} 0 {device.polarity * drain:g}",
                      f"{lead(device, drain)} s_{tag} 0 0",
                      _instance(device, f"d_{tag}", gate, tag, f"s_{tag}",
                                device.width, device.length)]

    # Length sweep, gate and drain held at the on level
    if is_room(section, temp):
        for device in SWEPT:
            sign = device.polarity
            lines += [f"vgl_{device.key} gl_{device.key} 0 {sign * VDD:g}",
                      f"vdl_{device.key} dl_{device.key} 0 {sign * VDD:g}"]
            for length in LENGTHS:
                tag = f"len_{device.key}_{_milli(length)}"
                lines += [f"{length_lead(device, length)} s_{tag} 0 0",
                          _instance(device, f"dl_{device.key}", f"gl_{device.key}", tag,
                                    f"s_{tag}", device.width, length)]
    return "\n".join(lines) + "\n"


def op_figures(section: str, temp: float) -> list[str]:
    names = [f"i({lead(device, drain)})" for device in DEVICES for drain in DRAINS]
    if is_room(section, temp):
        names += [f"i({length_lead(device, length)})" for device in SWEPT for length in LENGTHS]
    return names


def sweep_columns() -> list[str]:
    return [f"i({lead(device, drain)})" for device in DEVICES for drain in (DIBL_DRAIN, VDD)]


def _prints(names: list[str], per_line: int = 8) -> list[str]:
    return ["print " + " ".join(names[start:start + per_line])
            for start in range(0, len(names), per_line)]


def deck(section: str, temp: float, pdk_root=None) -> tuple[str, list[str]]:
    figures = op_figures(section, temp)
    control = [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
               "set wr_vecnames", "op"] + _prints(figures)
    control += [f"dc vg {GATES[0]:g} {GATES[-1]:g} {GATE_STEP:g}",
                f"wrdata {SWEEP} " + " ".join(sweep_columns())]

    # Off current again at low gmin
    if is_room(section, temp):
        control += [f"option gmin={LOW_GMIN:g}", "op"]
        for device in DEVICES:
            control.append(f"let {low_name(device)} = i({lead(device, VDD)})")
        low = [low_name(device) for device in DEVICES]
        control += _prints(low)
        figures = figures + low

    control += [".endc", ".end"]
    return netlist(section, temp, pdk_root) + "\n".join(control) + "\n", figures


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass
class Raw:
    section: str
    temp: float
    figures: dict[str, float]
    gates: np.ndarray
    sweeps: dict[str, np.ndarray]


def read_sweep(path, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    path = Path(path)
    lines = spice.wrdata_lines(path, "sweep", ValueError)
    header = [name.lower() for name in lines[0]]
    if header != [SCALE] + names:
        raise ValueError(f"sweep {path} does not name {SCALE} and the {len(names)} currents "
                         f"in order (header {' '.join(lines[0][:3])} ...)")

    table = spice.wrdata_rows(path, lines, "sweep", ValueError)
    gates = table[:, 0]
    if gates.shape != (len(GATES),) or not np.allclose(gates, GATES, rtol=0, atol=1e-6):
        raise ValueError(f"sweep {path} does not run from {GATES[0]:g} to {GATES[-1]:g} V "
                         f"in {GATE_STEP * 1000:g} mV steps")
    columns = {name: table[:, index + 1] for index, name in enumerate(names)}
    return np.array(GATES), columns


def check_temperature(output: str, temp: float, folder) -> None:
    found = spice.analysis_temperatures(output, folder, ValueError)
    if not found or any(abs(value - temp) > 1e-3 for value in found):
        raise ValueError(f"ngspice in {folder} ran its analyses at {found} C, not {temp:g} C")


def run_point(section: str, temp: float, work: Path, pdk_root=None) -> Raw:
    text, figures = deck(section, temp, pdk_root)
    folder = Path(work) / point_name(section, temp)

    # A sweep left by an earlier run would be read as this one's
    (folder / SWEEP).unlink(missing_ok=True)

    values = spice.run(text, folder, figures)
    check_temperature((folder / spice.OUTPUT).read_text(errors="replace"), temp, folder)
    gates, sweeps = read_sweep(folder / SWEEP, sweep_columns())
    return Raw(section, temp, values, gates, sweeps)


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
# Extraction
# ----------------------------------------------------------------------------

def current(value, polarity: int = 1) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"current {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"current {value!r} is not finite")
    if value * polarity <= 0:
        raise ValueError(f"current {value:g} A is zero or of the wrong sign")
    return abs(value)


def _sweep(gates, currents, polarity: int = 1) -> tuple[np.ndarray, np.ndarray]:
    try:
        gates = np.asarray(gates, dtype=float)
        currents = np.asarray(currents, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the gate sweep holds a value that is not a number") from None
    if gates.ndim != 1 or gates.shape != currents.shape or gates.size < 2:
        raise ValueError(f"the gate sweep has {gates.size} gates and {currents.size} currents")
    if not np.all(np.isfinite(gates)) or np.any(np.diff(gates) <= 0):
        raise ValueError("the gate sweep does not rise strictly")
    return gates, np.array([current(value, polarity) for value in currents])


def _index(gates: np.ndarray, gate: float) -> int:
    found = np.flatnonzero(np.abs(gates - gate) < 1e-6)
    if found.size != 1:
        raise ValueError(f"the gate sweep has no point at {gate:g} V")
    return int(found[0])


def _inside(gates, currents, window, polarity: int = 1):
    gates, currents = _sweep(gates, currents, polarity)
    low, high = _index(gates, window[0]), _index(gates, window[1])
    if high - low < 2:
        raise ValueError(f"the window from {window[0]:g} to {window[1]:g} V holds fewer "
                         "than three points")
    return gates[low:high + 1], currents[low:high + 1]


def local_slopes(gates, currents, polarity: int = 1) -> np.ndarray:
    gates, currents = _sweep(gates, currents, polarity)
    decades = np.diff(np.log10(currents))
    if np.any(decades <= 0):
        raise ValueError("the current does not rise with the gate drive")
    return 1000.0 * np.diff(gates) / decades


def slope(gates, currents, polarity: int = 1, window=WINDOW) -> float:
    gates, currents = _inside(gates, currents, window, polarity)
    local = local_slopes(gates, currents)
    if not local.max() / local.min() < SPREAD_LIMIT:
        raise ValueError(f"the local slope runs from {local.min():.1f} to {local.max():.1f} "
                         f"mV/decade between {window[0]:g} and {window[1]:g} V, which is not "
                         "subthreshold")
    return 1000.0 * np.polyfit(np.log10(currents), gates, 1)[0]


def dibl(gates, low_drain, high_drain, polarity: int = 1, window=WINDOW) -> float:
    gates_in, high = _inside(gates, high_drain, window, polarity)
    _, low = _inside(gates, low_drain, window, polarity)

    # The low-drain current must rise through the window
    local_slopes(gates_in, low)
    reference = high[0]
    if not low[0] <= reference <= low[-1]:
        raise ValueError(f"the current of {reference:.4g} A at {window[0]:g} V and "
                         f"|Vds| = {VDD:.2f} V is not reached inside the window at "
                         f"|Vds| = {DIBL_DRAIN:.2f} V")
    crossing = float(np.interp(math.log10(reference), np.log10(low), gates_in))
    return 1000.0 * (crossing - window[0]) / (VDD - DIBL_DRAIN)


def on_current(gates, currents, polarity: int = 1) -> float:
    gates, currents = _sweep(gates, currents, polarity)
    return float(currents[_index(gates, VDD)])


def swing_slopes(gates, currents, polarity: int = 1) -> tuple[float, float]:
    gates, currents = _inside(gates, currents, (0.0, VDD), polarity)
    local = local_slopes(gates, currents)
    return float(local.min()), float(local.max())


def relative_change(reference, rerun) -> float:
    return abs(current(rerun) / current(reference) - 1.0)


def check_gmin(changes: dict[str, float]) -> None:
    if not changes:
        raise ValueError("the gmin rerun holds no currents")
    for name, change in changes.items():
        if not change < GMIN_LIMIT:
            raise ValueError(f"the rerun at gmin = {LOW_GMIN:g} S changes the off current of "
                             f"{name} by {change:.3g}, not below the limit of {GMIN_LIMIT:g}")


def most_skewed(ratios: dict[str, float]) -> str:
    if not ratios:
        raise ValueError("no ratio to pick from")
    skew = {section: abs(math.log(current(value))) for section, value in ratios.items()}
    return max(skew, key=skew.get)


def extreme(values: dict, least: bool):
    if not values:
        raise ValueError("no value to pick from")
    return (min if least else max)(values, key=values.get)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass
class Row:
    device: Device
    section: str
    temp: float
    off: float
    off_high: float
    slope: float
    dibl: float
    on: float
    swing: tuple[float, float]

    def per_um(self, value: float) -> float:
        return value / self.device.width


@dataclass
class Balance:
    section: str
    temp: float
    pull_up: float
    unit_down: float
    nfet_down: float


@dataclass
class Result:
    rows: list[Row]
    lengths: dict[float, dict[str, float]]
    balances: list[Balance]
    balance_width: float
    gmin: dict[str, tuple[float, float]]
    starts: int

    def row(self, device: Device, section: str, temp: float) -> Row:
        for row in self.rows:
            if row.device == device and row.section == section and row.temp == temp:
                return row
        raise KeyError(f"no row for {device.short} at {section}, {temp:g} C")

    def ratios(self, temp: float, kind: str) -> dict[str, float]:
        return {balance.section: ratio(balance.pull_up, getattr(balance, kind))
                for balance in self.balances if balance.temp == temp}

    def directions(self, temp: float, kind: str) -> dict[str, str]:
        ratios = self.ratios(temp, kind)
        return {section: direction(value, ratios[TYPICAL])
                for section, value in ratios.items() if section != TYPICAL}


def _figure(raw: Raw, name: str, polarity: int) -> float:
    if name not in raw.figures:
        raise ValueError(f"{name} is missing at {raw.section}, {raw.temp:g} C")
    try:
        return current(raw.figures[name], polarity)
    except ValueError as error:
        raise ValueError(f"{name} at {raw.section}, {raw.temp:g} C: {error}") from None


def measure(raw: Raw, device: Device) -> Row:
    where = f"{device.short} at {raw.section}, {raw.temp:g} C"
    columns = {}
    for drain in (DIBL_DRAIN, VDD):
        name = f"i({lead(device, drain)})"
        if name not in raw.sweeps:
            raise ValueError(f"the sweep of {where} at |Vds| = {drain:.2f} V is missing")
        columns[drain] = raw.sweeps[name]

    sign = device.polarity
    try:
        return Row(device, raw.section, raw.temp,
                   _figure(raw, f"i({lead(device, VDD)})", sign),
                   _figure(raw, f"i({lead(device, HIGH_DRAIN)})", sign),
                   slope(raw.gates, columns[VDD], sign),
                   dibl(raw.gates, columns[DIBL_DRAIN], columns[VDD], sign),
                   on_current(raw.gates, columns[VDD], sign),
                   swing_slopes(raw.gates, columns[VDD], sign))
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None


def analyse(points: dict, starts: int | None = None) -> Result:
    missing = [point_name(section, temp) for section in SECTIONS for temp in TEMPS
               if (section, temp) not in points]
    if missing:
        raise ValueError(f"{len(missing)} points are missing, first {missing[0]}")

    rows = [measure(points[section, temp], device)
            for device in DEVICES for section in SECTIONS for temp in TEMPS]
    on = {(row.device.key, row.section, row.temp): row.on for row in rows}
    room = points[TYPICAL, ROOM]

    # Length sweep
    lengths = {length: {device.key: _figure(room, f"i({length_lead(device, length)})",
                                            device.polarity)
                        for device in SWEPT}
               for length in LENGTHS}

    # Low gmin rerun
    gmin = {}
    for device in DEVICES:
        reference = _figure(room, f"i({lead(device, VDD)})", device.polarity)
        gmin[device.short] = (reference, _figure(room, low_name(device), device.polarity))
    check_gmin({name: relative_change(*pair) for name, pair in gmin.items()})

    # The nfet_01v8 pull-down is sized at tt, 27 C from its current per um
    def pull_up(section, temp):
        return UNIT["p_fingers"] * on[PULL_UP.key, section, temp]

    def per_um(section, temp):
        return on[COMPARISON.key, section, temp] / COMPARISON.width

    width = pull_up(TYPICAL, ROOM) / per_um(TYPICAL, ROOM)
    balances = [Balance(section, temp, pull_up(section, temp),
                        UNIT["n_fingers"] * on[PULL_DOWN.key, section, temp],
                        width * per_um(section, temp))
                for temp in TEMPS for section in SECTIONS]
    return Result(rows, lengths, balances, width, gmin,
                  len(points) if starts is None else starts)


# ----------------------------------------------------------------------------
# Report and table
# ----------------------------------------------------------------------------

KINDS = (("unit_down", "unit as built"), ("nfet_down", "nfet_01v8 pull-down"))
WORDS = {1: "one", 2: "two", 3: "three", 4: "four"}

REFERENCE = ("Computing With Subthreshold Leakage: Device/Circuit/Architecture Co-Design "
             "for Ultralow-Power Subthreshold Operation")


def _amp(value: float) -> str:
    return f"{value:.3e}"


def _temp(temp: float) -> str:
    return f"{temp:g}"


def _listed(items) -> str:
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def _where(key) -> str:
    section, temp = key
    return f"{section}, {temp:g} C"


def _named(directions: dict[float, str]) -> str:
    found = set(directions.values())
    if len(found) == 1:
        return found.pop()
    return ", ".join(f"{value} at {temp:g} C" for temp, value in directions.items())


def expectation(result: Result) -> str:
    named = " and ".join(f"{section} {expected}" for section, expected in DIRECTIONS.items())
    against = [f"{section} is {found} at {temp:g} C"
               for section, expected in DIRECTIONS.items() for temp in TEMPS
               if (found := result.directions(temp, "unit_down")[section]) != expected]
    if not against:
        return (f"For the unit as built the measured direction agrees with the names of the "
                f"sections ({named}) at every temperature.")
    return (f"For the unit as built the measured direction departs from the names of the "
            f"sections ({named}): {_listed(against)}.")


def report(result: Result) -> str:
    title = "Slice device study"
    room = {device.key: result.row(device, TYPICAL, ROOM) for device in DEVICES}
    pull_ups = {(row.section, row.temp): row for row in result.rows if row.device == PULL_UP}
    spread = extreme({key: row.swing[1] / row.swing[0] for key, row in pull_ups.items()},
                     least=False)
    spread_row = pull_ups[spread]
    out = [banner("devices.rst", "Slice device currents, slope and skew",
                  f"lekvane.study.devices ({COMMAND})", "..").rstrip("\n"), ""]
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += [
        f"The slices pull down with {PULL_DOWN.short} and pull up with {PULL_UP.short}, at the "
        "unit sizes of the unit sizing study, and run from 1.8 V down to a few hundred "
        "millivolts. This study gives the off current, subthreshold slope, DIBL and on "
        f"current of both devices, with {COMPARISON.short} for comparison, in the model "
        f"sections {_listed(SECTIONS)} at {_listed([_temp(t) for t in TEMPS])} C, and the "
        "balance of the unit over the same points. Every figure below was made by "
        f"``{COMMAND}``.",
        "",
    ]

    # Devices
    out += rst_heading("1. Devices")
    out += ["The devices are listed below with their own width and length. Currents are "
            "given for one finger.", ""]
    out += rst_table(["Device", "W (um)", "L (um)", "Use"],
                     [[device.model, f"{device.width:.3f}", f"{device.length:.3f}", device.use]
                      for device in DEVICES])

    # Conditions
    window = f"{WINDOW[0]:.2f} V to {WINDOW[1]:.2f} V"
    out += rst_heading("2. Conditions")
    out += [
        "Gate drive is Vgs for the nfets and Vsg for the pfet, so that a positive value "
        "turns each device on, and the drain level is given as \\|Vds\\|. The body is tied "
        "to the source, and every current is read in a 0 V source in series with the "
        f"source terminal. The gate is swept from {GATES[0]:.2f} V to {VDD:.2f} V in "
        f"{GATE_STEP * 1000:g} mV steps. The figures are defined in the table below.",
        "",
    ]
    out += rst_table(["Figure", "Definition"], [
        ["I_off", f"gate drive 0 V, \\|Vds\\| = {VDD:.2f} V and {HIGH_DRAIN:.2f} V"],
        ["S", f"least-squares fit of gate drive against log10(I) from {window}, "
              f"\\|Vds\\| = {VDD:.2f} V"],
        ["DIBL", f"shift of gate drive at the reference current from \\|Vds\\| = "
                 f"{VDD:.2f} V to {DIBL_DRAIN:.2f} V, over {VDD - DIBL_DRAIN:.2f} V"],
        ["I_on", f"gate drive {VDD:.2f} V, \\|Vds\\| = {VDD:.2f} V"],
    ])
    out += [
        f"The reference current of DIBL is the current at {WINDOW[0]:.2f} V gate drive and "
        f"\\|Vds\\| = {VDD:.2f} V, and the gate drive that carries it at "
        f"\\|Vds\\| = {DIBL_DRAIN:.2f} V is interpolated on log current. The study stops if "
        "that drive lies outside the window.",
        "",
        "Inside the window the greatest local slope between neighbouring points must stay "
        f"below {SPREAD_LIMIT:g} times the least for every device, section and temperature, "
        "or the study stops with no report written, because a slope that varies that much "
        "is not subthreshold. The window lies below the off level because across the swing "
        f"the local slope of {PULL_UP.short} at {_where(spread)} runs from "
        f"{spread_row.swing[0]:.1f} to {spread_row.swing[1]:.1f} mV/decade.",
        "",
        f"Decks use the kit's combined model library and set gmin = {spice.GMIN:g} S and "
        f"abstol = {spice.ABSTOL:g} A. The study ran {result.starts} ngspice processes, one "
        "for each section and temperature, with one thread each in separate run folders.",
        "",
    ]

    # Device figures
    out += rst_heading("3. Off current, slope and on current")
    out += [f"The figures of every device, section and temperature are given below. The "
            "last three columns are the currents per um of width.", ""]
    rows = []
    for row in result.rows:
        rows.append([row.device.short, row.section, _temp(row.temp), _amp(row.off),
                     _amp(row.off_high), f"{row.slope:.1f}", f"{row.dibl:.1f}", _amp(row.on),
                     _amp(row.per_um(row.off)), _amp(row.per_um(row.off_high)),
                     _amp(row.per_um(row.on))])
    out += rst_table(["Device", "Section", "T (C)", f"I_off {VDD:.2f} V (A)",
                      f"I_off {HIGH_DRAIN:.2f} V (A)", "S (mV/dec)", "DIBL (mV/V)",
                      "I_on (A)", f"I_off {VDD:.2f} V (A/um)", f"I_off {HIGH_DRAIN:.2f} V (A/um)",
                      "I_on (A/um)"], rows)
    out += [
        f"At {TYPICAL}, {ROOM:g} C the off current at {VDD:.2f} V is "
        + ", ".join(f"{_amp(room[device.key].per_um(room[device.key].off))} A/um for "
                    f"{device.short}" for device in DEVICES)
        + ", and S is "
        + ", ".join(f"{room[device.key].slope:.1f} mV/decade for {device.short}"
                    for device in DEVICES) + ".",
        "",
    ]

    # Swing
    out += rst_heading("4. Slope over the swing")
    out += [f"The local slope between neighbouring points from 0 V to {VDD:.2f} V gate drive "
            f"at \\|Vds\\| = {VDD:.2f} V, and the ratio I_on / I_off at {VDD:.2f} V, are "
            "given below at their extremes over all sections and temperatures.", ""]
    rows = []
    for device in DEVICES:
        own = {(row.section, row.temp): row for row in result.rows if row.device == device}
        least = extreme({key: row.swing[0] for key, row in own.items()}, least=True)
        most = extreme({key: row.swing[1] for key, row in own.items()}, least=False)
        weakest = extreme({key: row.on / row.off for key, row in own.items()}, least=True)
        rows.append([device.short, f"{own[least].swing[0]:.1f} at {_where(least)}",
                     f"{own[most].swing[1]:.1f} at {_where(most)}",
                     f"{digits(own[weakest].on / own[weakest].off, 4)} at {_where(weakest)}"])
    out += rst_table(["Device", "Least slope (mV/dec)", "Greatest slope (mV/dec)",
                      "Least I_on / I_off"], rows)

    # Length sweep
    first, unit_length = LENGTHS[0], UNIT["p_length"]
    drop = 1 - result.lengths[unit_length][PULL_UP.key] / result.lengths[first][PULL_UP.key]
    out += rst_heading("5. On current against length")
    out += [f"The on current of one finger at {TYPICAL}, {ROOM:g} C and {VDD:.2f} V is given "
            f"below against gate length, for {PULL_UP.short} at W = {PULL_UP.width:.3f} um "
            f"and {PULL_DOWN.short} at W = {PULL_DOWN.width:.3f} um.", ""]
    out += rst_table(["L (um)", f"{PULL_UP.short} (A)", f"{PULL_UP.short} (A/um)",
                      f"{PULL_DOWN.short} (A)", f"{PULL_DOWN.short} (A/um)"],
                     [[f"{length:.3f}", _amp(values[PULL_UP.key]),
                       _amp(values[PULL_UP.key] / PULL_UP.width), _amp(values[PULL_DOWN.key]),
                       _amp(values[PULL_DOWN.key] / PULL_DOWN.width)]
                      for length, values in result.lengths.items()])
    out += [f"The pull-up current falls by {drop * 100:.1f} % from {first:.3f} um to the "
            f"unit length of {unit_length:.3f} um.", ""]

    # Balance
    fingers = result.balance_width / COMPARISON.width
    out += rst_heading("6. Unit balance")
    out += [
        f"The pull-up to pull-down current ratio at {VDD:.2f} V is given below for the unit "
        f"as built ({WORDS[UNIT['n_fingers']]} fingers of {PULL_DOWN.short} against "
        f"{WORDS[UNIT['p_fingers']]} of {PULL_UP.short}) and for a pull-down of "
        f"{COMPARISON.short} sized to balance the same pull-up at {TYPICAL}, {ROOM:g} C. That "
        f"pull-down is {result.balance_width:.2f} um wide, taken as parallel fingers of "
        f"{COMPARISON.width:.2f} um (about {round(fingers)}) so that its current is the "
        "current per um of section 3 times its width. Each skewed section is named by the "
        f"device it speeds up against {TYPICAL} at the same temperature, n-fast where the "
        "ratio falls and p-fast where it rises.",
        "",
    ]
    rows = []
    for balance in result.balances:
        unit_directions = result.directions(balance.temp, "unit_down")
        nfet_directions = result.directions(balance.temp, "nfet_down")
        rows.append([balance.section, _temp(balance.temp), _amp(balance.pull_up),
                     _amp(balance.unit_down), digits(ratio(balance.pull_up, balance.unit_down), 4),
                     unit_directions.get(balance.section, "reference"), _amp(balance.nfet_down),
                     digits(ratio(balance.pull_up, balance.nfet_down), 4),
                     nfet_directions.get(balance.section, "reference")])
    out += rst_table(["Section", "T (C)", "I_pu (A)", "I_pd unit (A)", "Ratio unit",
                      "Direction unit", "I_pd nfet_01v8 (A)", "Ratio nfet_01v8",
                      "Direction nfet_01v8"], rows)

    out += ["The skewed sections are named below by their measured direction, which holds at "
            "every temperature unless the temperatures are listed.", ""]
    rows = []
    for section in SECTIONS[1:]:
        cells = [section]
        for kind, _ in KINDS:
            cells.append(_named({temp: result.directions(temp, kind)[section]
                                 for temp in TEMPS}))
        rows.append(cells)
    out += rst_table(["Section", "Unit as built", "nfet_01v8 pull-down"], rows)
    out += [expectation(result), ""]

    out += ["The section that skews the unit most at 0.30 V, judged by \\|ln(I_pu / I_pd)\\|, "
            "is given below for each temperature. It is a device figure only. The supply "
            "floor of a chain, which the datasheets give, also depends on where each stage "
            "switches, and need not be highest at this section.", ""]
    rows = []
    for temp in TEMPS:
        cells = [_temp(temp)]
        for kind, _ in KINDS:
            ratios = result.ratios(temp, kind)
            worst = most_skewed(ratios)
            cells += [worst, digits(ratios[worst], 4)]
        rows.append(cells)
    out += rst_table(["T (C)", "Unit as built", "Ratio unit", "nfet_01v8 pull-down",
                      "Ratio nfet_01v8"], rows)

    # Low gmin
    out += rst_heading("7. Off current at low gmin")
    out += [f"The off current at {TYPICAL}, {ROOM:g} C and \\|Vds\\| = {VDD:.2f} V was run "
            f"again in the same process at gmin = {LOW_GMIN:g} S. The study stops with no "
            f"report written if any change is {GMIN_LIMIT * 100:g} % or more. Both figures "
            "are given below.", ""]
    out += rst_table(["Device", f"gmin {spice.GMIN:g} S (A)", f"gmin {LOW_GMIN:g} S (A)",
                      "Relative change"],
                     [[name, f"{reference:.6e}", f"{rerun:.6e}",
                       f"{relative_change(reference, rerun):.1e}"]
                      for name, (reference, rerun) in result.gmin.items()])

    # Reference figures
    out += rst_heading("8. Reference figures")
    out += ["The device figures of [1], Section II and Section III-B, are given below for "
            "context only. They are not limits of this study.", ""]
    out += rst_table(["Device of [1]", "Vdd (V)", "I_off (A/um)", "S (mV/dec)"], [
        ["optimized NMOS", "0.20", "1e-09", "about 83"],
        ["standard NMOS", "0.20", "1e-09", "about 90"],
    ])

    out += rst_heading("References")
    out += [f"[1] {REFERENCE}.", ""]

    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


FIELDS = ["kind", "device", "section", "temp_c", "w_um", "l_um", "i_off_030_a", "i_off_180_a",
          "s_mv_dec", "dibl_mv_v", "i_on_a", "i_off_030_a_um", "i_off_180_a_um", "i_on_a_um",
          "i_pu_a", "i_pd_a", "ratio", "direction"]


def table_rows(result: Result) -> list[dict]:
    found = []
    for row in result.rows:
        found.append(dict(
            kind="device", device=row.device.model, section=row.section, temp_c=f"{row.temp:g}",
            w_um=f"{row.device.width:g}", l_um=f"{row.device.length:g}",
            i_off_030_a=f"{row.off:.6e}", i_off_180_a=f"{row.off_high:.6e}",
            s_mv_dec=f"{row.slope:.3f}", dibl_mv_v=f"{row.dibl:.3f}", i_on_a=f"{row.on:.6e}",
            i_off_030_a_um=f"{row.per_um(row.off):.6e}",
            i_off_180_a_um=f"{row.per_um(row.off_high):.6e}",
            i_on_a_um=f"{row.per_um(row.on):.6e}"))

    for length, values in result.lengths.items():
        for device in SWEPT:
            found.append(dict(
                kind="length", device=device.model, section=TYPICAL, temp_c=f"{ROOM:g}",
                w_um=f"{device.width:g}", l_um=f"{length:g}",
                i_on_a=f"{values[device.key]:.6e}",
                i_on_a_um=f"{values[device.key] / device.width:.6e}"))

    widths = {"unit_down": (PULL_DOWN, UNIT["n_fingers"] * PULL_DOWN.width),
              "nfet_down": (COMPARISON, result.balance_width)}
    for balance in result.balances:
        for kind, _ in KINDS:
            device, width = widths[kind]
            pull_down = getattr(balance, kind)
            found.append(dict(
                kind=f"ratio_{kind.removesuffix('_down')}", device=device.model,
                section=balance.section, temp_c=f"{balance.temp:g}", w_um=f"{width:.6g}",
                l_um=f"{device.length:g}", i_pu_a=f"{balance.pull_up:.6e}",
                i_pd_a=f"{pull_down:.6e}", ratio=f"{ratio(balance.pull_up, pull_down):.6g}",
                direction=result.directions(balance.temp, kind).get(balance.section,
                                                                    "reference")))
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
    parser = argparse.ArgumentParser(prog=COMMAND, description="Slice device study")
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
        print(f"devices: {error}, no report written", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    write_table(result, arguments.csv)
    elapsed = time.monotonic() - start

    for device in DEVICES:
        row = result.row(device, TYPICAL, ROOM)
        print(f"  {device.short} at {TYPICAL}, {ROOM:g} C: I_off {_amp(row.off)} A, "
              f"S {row.slope:.1f} mV/dec, DIBL {row.dibl:.1f} mV/V, I_on {_amp(row.on)} A")
    for temp in TEMPS:
        named = result.directions(temp, "unit_down")
        print(f"  {temp:g} C unit: " + ", ".join(f"{key} {value}" for key, value in named.items()))
    print(f"  {COMPARISON.short} pull-down balancing the unit pull-up: "
          f"{result.balance_width:.2f} um")
    for name, pair in result.gmin.items():
        print(f"  gmin {LOW_GMIN:g} S rerun, {name}: change {relative_change(*pair):.1e}")
    print(f"{result.starts} ngspice starts on {cores} cores, {elapsed:.1f} s")
    print(f"wrote {arguments.out} and {arguments.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
