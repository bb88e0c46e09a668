# ----------------------------------------------------------------------------
# styles.py    CMOS against pseudo-NMOS after extraction
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lekvane import spice
from lekvane.characterise import kit
from lekvane.characterise.deck import SCALE_CAPACITANCE
from lekvane.characterise.run import workers
from lekvane.study.pseudo import crossing
from lekvane.views import banner, digits, rst_heading, rst_table

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

SUPPLIES = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.50)
CORNER   = "tt"
TEMP     = 27.0
FANOUTS  = (1, 4)

SWEEP_STEP = 0.001

# Bench timing. The first transient of a bench holds each input level for
# FIRST_HALF time scales of the cell's weakest device, only to find its
# delay. The second, which is measured, runs at a period of PERIOD_DELAYS
# mean delays.
FIRST_HALF    = 100.0
PERIOD_DELAYS = 20.0
LEAD          = 0.1
SOURCE_EDGE   = 1e-9
FIRST_STEPS   = 200
STEPS         = 1000

# At these steps the FO1 and FO4 delays of lekvane__inv_1, lekvane__pninv_1,
# lekvane__clkbuf_8 and sky130_fd_sc_hd__inv_1 at 0.30 V lay within 0.05 %
# and their energies within 0.4 % of those at 8000 and 2000 steps, and the
# four cells ran in under a quarter of the time.

# A measured bench must have settled to this share of the supply over the
# last tenth of each half period
SETTLE = 0.01

# Activity range of the power curves
ACTIVITIES = (0.001, 1.0)
PLOTTED    = (0.20, 0.40)

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parents[2]
REPORT    = ROOT / "doc" / "reports" / "styles.rst"
EXTRACTED = ROOT / "build" / "extracted"
WORK      = ROOT / "build" / "study" / "styles"
COMMAND   = "python -m lekvane.study.styles"

CURVE_FILE    = "curve.txt"
CURVE_COLUMNS = ("v-sweep", "v(y)", "i(vdd_dut)")
WAVE_COLUMNS  = ("time", "v(s)", "v(y)", "i(vdd_dut)")

TRANSFER_PICTURE = "styles_transfer.svg"
POWER_PICTURE    = "styles_power.svg"

REFERENCE = ("Computing With Subthreshold Leakage: Device/Circuit/Architecture Co-Design "
             "for Ultralow-Power Subthreshold Operation")

# Table I of [1]: worst noise margin in volts and as a share of the supply,
# CMOS then pseudo-NMOS
TABLE_I = (
    (0.8, 0.35, 0.437, 0.18, 0.225),
    (0.6, 0.26, 0.450, 0.124, 0.233),
    (0.4, 0.18, 0.450, 0.13, 0.325),
    (0.2, 0.09, 0.450, 0.07, 0.350),
)
DOCUMENT_PDP       = 0.20
DOCUMENT_CROSSOVER = 0.06

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

CMOS   = "CMOS"
PSEUDO = "pseudo-NMOS"


@dataclass(frozen=True)
class Subject:
    name: str
    style: str
    inverting: bool

    @property
    def library(self) -> str:
        return "Lekvane" if self.name.startswith("lekvane__") else "kit"

    @property
    def function(self) -> str:
        return "inverter" if self.inverting else "buffer"


SUBJECTS = (
    Subject("lekvane__inv_1", CMOS, True),
    Subject("lekvane__pninv_1", PSEUDO, True),
    Subject("lekvane__buf_2", CMOS, False),
    Subject("lekvane__clkbuf_8", CMOS, False),
    Subject("sky130_fd_sc_hd__inv_1", CMOS, True),
    Subject("sky130_fd_sc_hd__buf_2", CMOS, False),
    Subject("sky130_fd_sc_hd__clkbuf_8", CMOS, False),
)

# Each pair is a CMOS inverter and the pseudo-NMOS one
PAIRS = (("lekvane__inv_1", "lekvane__pninv_1"),
         ("sky130_fd_sc_hd__inv_1", "lekvane__pninv_1"))


def subject(name: str) -> Subject:
    for item in SUBJECTS:
        if item.name == name:
            return item
    raise ValueError(f"{name} is not a cell of the study")


def millivolts(supply: float) -> int:
    return round(supply * 1000)


def sweep_points(supply: float) -> np.ndarray:
    count = round(supply / SWEEP_STEP)
    return np.arange(count + 1) * SWEEP_STEP


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_file(fanout: int) -> str:
    return f"fo{fanout}.sp"


def wave_file(fanout: int) -> str:
    return f"fo{fanout}.txt"


def bench_circuit(netlist: kit.Netlist, supply: float, fanout: int, pdk_root=None) -> str:
    """Source, shaping copy, the cell under test on its own supply and its loads. The
    shaping copy drives the cell under test and fanout - 1 more copies, so the input edge
    is shaped by the same fanout, and every load's output is left open."""
    name = netlist.name
    lines = [f"* {name}, FO{fanout} bench, {CORNER}, {TEMP:g} C, {supply:.2f} V",
             spice.header(CORNER, TEMP, pdk_root).rstrip(),
             f".include {name}.spice",
             f"vdd vdd 0 {supply:g}",
             f"vdd_dut sup 0 {supply:g}",
             f"vsrc src 0 dc 0 pulse(0 {supply:g} 0 {SOURCE_EDGE:g} {SOURCE_EDGE:g} 1 2)",
             kit.instance("shape", netlist, "src", "s", "vdd"),
             kit.instance("dut", netlist, "s", "y", "sup")]
    lines += [kit.instance(f"side{index}", netlist, "s", f"side{index}", "vdd")
              for index in range(fanout - 1)]
    lines += [kit.instance(f"load{index}", netlist, "y", f"out{index}", "vdd")
              for index in range(fanout)]
    return "\n".join(lines + [".end"]) + "\n"


def _both(vector: str, middle: float) -> str:
    return f"(vecmin({vector}) lt {middle:g}) and (vecmax({vector}) gt {middle:g})"


def bench_control(fanout: int, supply: float, inverting: bool) -> list[str]:
    """Static currents, then the first transient for the delay and, where input and output
    cross half the supply, the measured one at PERIOD_DELAYS mean delays."""
    tag = f"fo{fanout}"
    middle = supply / 2
    rising_input, falling_input = ("fall", "rise") if inverting else ("rise", "fall")
    lines = [f"source {bench_file(fanout)}",
             f"dc vsrc 0 {supply:g} {supply:g}",
             f"let static_{tag}_low = -i(vdd_dut)[0]",
             f"let static_{tag}_high = -i(vdd_dut)[1]",
             f"print static_{tag}_low static_{tag}_high",
             f"set cross_{tag} = 0",
             "if $swing",
             "let width = $first_half - " + f"{SOURCE_EDGE:g}",
             "set width = \"$&width\"",
             "let period = 2 * $first_half",
             "set period = \"$&period\"",
             f"alter @vsrc[pulse] = [ 0 {supply:g} $first_lead {SOURCE_EDGE:g} "
             f"{SOURCE_EDGE:g} $width $period ]",
             f"let step = $first_half / {FIRST_STEPS:g}",
             "let stop = $first_lead + 2 * $first_half",
             "tran $&step $&stop",
             f"let cross = {_both('v(s)', middle)} and {_both('v(y)', middle)}",
             f"set cross_{tag} = \"$&cross\"",
             "end",
             f"echo cross_{tag} = $cross_{tag}",
             f"if $cross_{tag}",
             f"meas tran first_rise_{tag} trig v(s) val={middle:g} {rising_input}=1 "
             f"targ v(y) val={middle:g} rise=1",
             f"meas tran first_fall_{tag} trig v(s) val={middle:g} {falling_input}=1 "
             f"targ v(y) val={middle:g} fall=1",
             f"let half = {PERIOD_DELAYS / 4:g} * (first_rise_{tag} + first_fall_{tag})",
             "set half = \"$&half\"",
             f"let lead = {LEAD:g} * $half",
             "set lead = \"$&lead\"",
             f"let width = $half - {SOURCE_EDGE:g}",
             "set width = \"$&width\"",
             "let period = 2 * $half",
             "set period = \"$&period\"",
             f"alter @vsrc[pulse] = [ 0 {supply:g} $lead {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
             "$width $period ]",
             f"let step = $half / {STEPS:g}",
             "let stop = 2 * $lead + 2 * $half",
             "tran $&step $&stop",
             f"wrdata {wave_file(fanout)} v(s) v(y) i(vdd_dut)",
             f"echo half_{tag} = $half",
             f"echo lead_{tag} = $lead",
             "end"]
    return lines


def deck(netlist: kit.Netlist, item: Subject, supply: float,
         pdk_root=None) -> tuple[str, dict[str, str]]:
    """The transfer-curve deck of one cell and supply, and the bench circuits it sources.
    The transfer curve is taken with the cell on its own supply, loaded by a copy."""
    devices = list(netlist.devices)
    middle = supply / 2
    lines = [f"* {item.name}, transfer curve and benches, {CORNER}, {TEMP:g} C, {supply:.2f} V",
             spice.header(CORNER, TEMP, pdk_root).rstrip(),
             f".include {item.name}.spice",
             f"vdd vdd 0 {supply:g}",
             f"vdd_dut sup 0 {supply:g}",
             "vin a 0 0",
             kit.instance("dut", netlist, "a", "y", "sup"),
             kit.instance("load", netlist, "y", "z", "vdd")]
    for index, device in enumerate(devices):
        lines += kit.probe_lines(index, device)

    # Time scale of the weakest device, as the kit comparison bench takes it
    lines += [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
              "set wr_vecnames", "op"]
    names = []
    for index in range(len(devices)):
        lines.append(f"let on{index} = abs(i(vprobe{index}))")
        names.append(f"on{index}")
    lines += kit.fold("weak", names, False)
    lines += [f"let first_half = {FIRST_HALF:g} * {SCALE_CAPACITANCE:g} * {supply:g} / weak",
              "set first_half = \"$&first_half\"",
              f"let first_lead = {LEAD:g} * $first_half",
              "set first_lead = \"$&first_lead\"",
              "print weak"]

    # Transfer curve
    lines += [f"dc vin 0 {supply:g} {SWEEP_STEP:g}",
              f"wrdata {CURVE_FILE} v(y) i(vdd_dut)",
              f"let swing = {_both('v(y)', middle)}",
              "set swing = \"$&swing\"",
              "echo swing = $swing"]

    files = {f"{item.name}.spice": netlist.path.read_text(errors="replace")}
    for fanout in FANOUTS:
        lines += bench_control(fanout, supply, item.inverting)
        files[bench_file(fanout)] = bench_circuit(netlist, supply, fanout, pdk_root)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def figure_names(fanout: int) -> list[str]:
    tag = f"fo{fanout}"
    return [f"static_{tag}_low", f"static_{tag}_high", f"cross_{tag}"]


def crossed_names(fanout: int) -> list[str]:
    tag = f"fo{fanout}"
    return [f"first_rise_{tag}", f"first_fall_{tag}", f"half_{tag}", f"lead_{tag}"]


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_curve(path, supply: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Input, output and supply current of the transfer curve."""
    path = Path(path)
    table = spice.wrdata_table(path, CURVE_COLUMNS, "transfer curve", ValueError)
    expected = sweep_points(supply)
    if table.shape[0] != expected.size or not np.allclose(table[:, 0], expected, rtol=0,
                                                          atol=1e-6):
        raise ValueError(f"transfer curve {path} does not run from 0 to {supply:g} V in "
                         f"{SWEEP_STEP * 1000:g} mV steps")
    return expected, table[:, 1], -table[:, 2]


def read_wave(path) -> np.ndarray:
    return spice.wrdata_wave(Path(path), WAVE_COLUMNS, "bench waveform", ValueError)


# ----------------------------------------------------------------------------
# Transfer curve
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Margins:
    supply: float
    v_oh: float
    v_ol: float
    v_il: float
    v_ih: float

    @property
    def low(self) -> float:
        return self.v_il - self.v_ol

    @property
    def high(self) -> float:
        return self.v_oh - self.v_ih

    @property
    def worst(self) -> tuple[str, float]:
        return worst_margin(self.low, self.high)

    @property
    def share(self) -> float:
        return self.worst[1] / self.supply


@dataclass(frozen=True)
class NoSwing:
    reason: str


def worst_margin(low: float, high: float) -> tuple[str, float]:
    """The lesser of NM_L and NM_H, named; a tie is named low."""
    for value in (low, high):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"noise margin {value!r} V is not a number")
    return ("high", high) if high < low else ("low", low)


def _curve(vin, vout) -> tuple[np.ndarray, np.ndarray]:
    try:
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the transfer curve holds a value that is not a number") from None
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 3:
        raise ValueError(f"the transfer curve has {vin.size} inputs and {vout.size} outputs")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("the transfer curve holds a value that is not finite")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("the transfer curve's input does not rise strictly")
    return vin, vout


def unity_points(vin, vout, inverting: bool) -> tuple[float, float] | NoSwing:
    """V_IL and V_IH: the outermost inputs at which the gain magnitude passes 1, the gain
    taken between neighbouring points and placed at their middle, and linear between
    middles."""
    vin, vout = _curve(vin, vout)
    gain = np.diff(vout) / np.diff(vin) * (-1.0 if inverting else 1.0)
    middles = (vin[1:] + vin[:-1]) / 2
    peak = float(gain.max())
    if not peak >= 1.0:
        return NoSwing(f"the gain peaks at {peak:.3f}, so no input has unity gain")

    steep = np.flatnonzero(gain >= 1.0)
    first, last = int(steep[0]), int(steep[-1])
    if first == 0 or last == gain.size - 1:
        edge = "low" if first == 0 else "high"
        return NoSwing(f"the gain is at least 1 at the {edge} end of the sweep, so the "
                       "curve has no unity-gain point there")

    def between(before: int, after: int) -> float:
        share = (1.0 - gain[before]) / (gain[after] - gain[before])
        return float(middles[before] + share * (middles[after] - middles[before]))

    return between(first - 1, first), between(last + 1, last)


def margins(vin, vout, supply: float, inverting: bool) -> Margins | NoSwing:
    vin, vout = _curve(vin, vout)
    if abs(vin[0]) > 1e-9 or abs(vin[-1] - supply) > 1e-9:
        raise ValueError(f"the transfer curve runs from {vin[0]:g} to {vin[-1]:g} V, not "
                         f"over the supply of {supply:g} V")
    points = unity_points(vin, vout, inverting)
    if isinstance(points, NoSwing):
        return points
    at_low, at_high = float(vout[0]), float(vout[-1])
    v_oh, v_ol = (at_low, at_high) if inverting else (at_high, at_low)
    return Margins(supply, v_oh, v_ol, points[0], points[1])


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    fanout: int
    rise: float                # s, 50 % delay of the output rise
    fall: float                # s, 50 % delay of the output fall
    half: float                # s, each input level held this long
    cycle: float               # J drawn from the cell's own supply over one input cycle
    first: tuple[float, float] # s, rise and fall of the first transient

    @property
    def delay(self) -> float:
        return (self.rise + self.fall) / 2

    @property
    def period(self) -> float:
        return 2 * self.half

    @property
    def energy(self) -> float:
        """Switching energy: half the energy of a cycle, static current included."""
        return self.cycle / 2

    @property
    def pdp(self) -> float:
        return self.energy * self.delay


def _window_integral(times, values, start: float, stop: float) -> float:
    inside = (times > start) & (times < stop)
    moments = np.concatenate(([start], times[inside], [stop]))
    samples = np.concatenate(([np.interp(start, times, values)], values[inside],
                              [np.interp(stop, times, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(moments)) / 2)


def settled(table: np.ndarray, moments, half: float, supply: float) -> bool:
    """Input and output move less than SETTLE of the supply over the last tenth of a half
    period before each moment. The window stops a hundredth of a half period short,
    because the source's edge at the moment couples into the input at once."""
    times = table[:, 0]
    for moment in moments:
        before = (times >= moment - half / 10) & (times <= moment - half / 100)
        if np.count_nonzero(before) < 2:
            return False
        if np.any(np.ptp(table[before, 1:3], axis=0) > SETTLE * supply):
            return False
    return True


def bench_timing(table: np.ndarray, fanout: int, lead: float, half: float, supply: float,
                 inverting: bool, first=(math.nan, math.nan)) -> Timing | NoSwing:
    """Delays and cycle energy of the second transient. The source rises at lead, so the
    output rises in the first half period and falls in the second."""
    for name, value in (("lead", lead), ("half period", half)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"FO{fanout} bench: {name} {value!r} s is not a time above 0")
    times, driven, output = table[:, 0], table[:, 1], table[:, 2]
    current = -table[:, 3]
    if times[0] > 0 or times[-1] < lead + 2 * half:
        raise ValueError(f"FO{fanout} bench: the waveform runs from {times[0]:g} to "
                         f"{times[-1]:g} s, not over one cycle from {lead:g} s")
    if not settled(table, (lead, lead + half, lead + 2 * half), half, supply):
        raise ValueError(f"FO{fanout} bench: input or output has not settled before an "
                         f"edge at a half period of {half:g} s")

    middle = supply / 2
    found = {}
    for edge, start, stop in (("rise", lead, lead + half),
                              ("fall", lead + half, lead + 2 * half)):
        input_rising = (edge == "rise") != inverting
        into = crossing(times, driven, middle, input_rising, start, stop)
        out = crossing(times, output, middle, edge == "rise", start, stop)
        if into is None or out is None:
            node = "input" if into is None else "output"
            return NoSwing(f"the {node} of the cell does not cross half the supply on the "
                           f"output {edge} at FO{fanout}")
        found[edge] = out - into

    cycle = supply * _window_integral(times, current, lead, lead + 2 * half)
    if not cycle > 0:
        raise ValueError(f"FO{fanout} bench: the energy of a cycle, {cycle:g} J, is not "
                         "drawn from the supply")
    return Timing(fanout, found["rise"], found["fall"], half, cycle, tuple(first))


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass
class Point:
    cell: str
    supply: float
    vin: np.ndarray
    vout: np.ndarray
    margins: Margins | NoSwing
    statics: dict[int, tuple[float, float]]
    timings: dict[int, Timing | NoSwing]
    seconds: float = 0.0


def _check_temperature(folder: Path) -> None:
    output = (folder / spice.OUTPUT).read_text(errors="replace")
    temps = spice.analysis_temperatures(output, folder, ValueError)
    if not temps or any(abs(value - TEMP) > 1e-3 for value in temps):
        raise ValueError(f"ngspice in {folder} ran its analyses at {temps} C, not {TEMP:g} C")


def _flag(figures: dict, name: str, where: str) -> bool:
    value = figures[name]
    if value not in (0.0, 1.0):
        raise ValueError(f"{where}: {name} is {value:g}, not 0 or 1")
    return value == 1.0


def static_currents(figures: dict, fanout: int, inverting: bool,
                    where: str) -> tuple[float, float]:
    """Supply current with the cell's input low and high. The source drives the shaping
    copy, so an inverter's input is high when the source is low."""
    tag = f"fo{fanout}"
    source_low, source_high = figures[f"static_{tag}_low"], figures[f"static_{tag}_high"]
    for value in (source_low, source_high):
        if not value > 0:
            raise ValueError(f"{where}: static current {value:g} A at FO{fanout} is not "
                             "drawn from the supply")
    return (source_high, source_low) if inverting else (source_low, source_high)


def run_point(item: Subject, supply: float, work: Path, extracted: Path = EXTRACTED,
              pdk_root=None) -> Point:
    start = time.monotonic()
    where = f"{item.name} at {supply:.2f} V"
    try:
        netlist = kit.read_netlist(item.name, extracted)
    except kit.KitError as error:
        raise ValueError(str(error)) from None
    text, files = deck(netlist, item, supply, pdk_root)
    folder = Path(work) / f"{item.name}_{millivolts(supply)}"

    # Files left by an earlier run would be read as this one's
    for name in [CURVE_FILE] + [wave_file(fanout) for fanout in FANOUTS]:
        (folder / name).unlink(missing_ok=True)

    names = ["swing"] + [name for fanout in FANOUTS for name in figure_names(fanout)]
    try:
        figures = spice.run(text, folder, names, files=files)
    finally:
        seconds = time.monotonic() - start
    _check_temperature(folder)
    output = (folder / spice.OUTPUT).read_text(errors="replace")

    vin, vout, _ = read_curve(folder / CURVE_FILE, supply)
    found = margins(vin, vout, supply, item.inverting)
    swing = _flag(figures, "swing", where)

    statics, timings = {}, {}
    for fanout in FANOUTS:
        statics[fanout] = static_currents(figures, fanout, item.inverting, where)
        if not _flag(figures, f"cross_fo{fanout}", where):
            timings[fanout] = NoSwing(
                "the transfer curve does not cross half the supply" if not swing else
                f"the bench's input or output does not cross half the supply at FO{fanout}")
            continue
        values = spice.read_figures(output, crossed_names(fanout))
        tag = f"fo{fanout}"
        table = read_wave(folder / wave_file(fanout))
        try:
            timings[fanout] = bench_timing(
                table, fanout, values[f"lead_{tag}"], values[f"half_{tag}"], supply,
                item.inverting, (values[f"first_rise_{tag}"], values[f"first_fall_{tag}"]))
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
    return Point(item.name, supply, vin, vout, found, statics, timings, seconds)


def simulate(work: Path, extracted: Path = EXTRACTED, pdk_root=None, jobs: int | None = None,
             subjects=SUBJECTS, supplies=SUPPLIES) -> dict[tuple[str, float], Point]:
    keys = [(item, supply) for item in subjects for supply in supplies]
    found = {}
    with ProcessPoolExecutor(jobs or workers()) as pool:
        pending = {pool.submit(run_point, item, supply, work, extracted, pdk_root):
                   (item.name, supply) for item, supply in keys}
        for future in as_completed(pending):
            key = pending[future]
            point = future.result()
            found[key] = point
            print(f"[{len(found)}/{len(keys)}] {key[0]} {key[1]:.2f} V "
                  f"({point.seconds:.0f} s)", flush=True)
    return found


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

# Panel geometry in pixels
PANEL_WIDTH  = 300
PANEL_HEIGHT = 240
MARGIN_LEFT  = 70
MARGIN_TOP   = 30
PANEL_GAP    = 90
LEGEND_ROW   = 16

COLOURS = {
    "lekvane__inv_1": "#1f77b4",
    "lekvane__pninv_1": "#d62728",
    "lekvane__buf_2": "#2ca02c",
    "lekvane__clkbuf_8": "#9467bd",
    "sky130_fd_sc_hd__inv_1": "#1f77b4",
    "sky130_fd_sc_hd__buf_2": "#2ca02c",
    "sky130_fd_sc_hd__clkbuf_8": "#9467bd",
}


@dataclass
class Series:
    label: str
    colour: str
    dashed: bool
    xs: np.ndarray
    ys: np.ndarray
    marks: list[tuple[float, float]] = field(default_factory=list)


@dataclass
class Panel:
    title: str
    x_label: str
    y_label: str
    x_range: tuple[float, float]
    y_range: tuple[float, float]
    x_ticks: list[tuple[float, str]]
    y_ticks: list[tuple[float, str]]
    logarithmic: bool
    series: list[Series]


def _number(value: float) -> str:
    return f"{value:.1f}"


def _axis(value: float, low: float, high: float, logarithmic: bool) -> float:
    if logarithmic:
        value, low, high = math.log10(value), math.log10(low), math.log10(high)
    return (value - low) / (high - low)


def _escape(text: str) -> str:
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def svg(panels: list[Panel], legend: list[Series]) -> str:
    """Panels side by side with a shared legend below, every number at one decimal."""
    width = MARGIN_LEFT + len(panels) * (PANEL_WIDTH + PANEL_GAP) - PANEL_GAP + 30
    legend_top = MARGIN_TOP + PANEL_HEIGHT + 50
    height = legend_top + LEGEND_ROW * ((len(legend) + 1) // 2) + 10
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
           f'<rect width="{width}" height="{height}" fill="white"/>']

    for number, panel in enumerate(panels):
        left = MARGIN_LEFT + number * (PANEL_WIDTH + PANEL_GAP)
        top, bottom, right = MARGIN_TOP, MARGIN_TOP + PANEL_HEIGHT, left + PANEL_WIDTH

        def place(x: float, y: float) -> tuple[float, float]:
            across = _axis(x, *panel.x_range, panel.logarithmic)
            up = _axis(y, *panel.y_range, panel.logarithmic)
            return left + across * PANEL_WIDTH, bottom - up * PANEL_HEIGHT

        # Frame, grid and ticks
        out.append(f'<text x="{_number(left + PANEL_WIDTH / 2)}" y="{top - 10}" '
                   f'text-anchor="middle" font-size="12">{_escape(panel.title)}</text>')
        for tick, text in panel.x_ticks:
            x, _ = place(tick, panel.y_range[0])
            out.append(f'<line x1="{_number(x)}" y1="{top}" x2="{_number(x)}" y2="{bottom}" '
                       'stroke="#dddddd"/>')
            out.append(f'<text x="{_number(x)}" y="{bottom + 15}" text-anchor="middle">'
                       f'{_escape(text)}</text>')
        for tick, text in panel.y_ticks:
            _, y = place(panel.x_range[0], tick)
            out.append(f'<line x1="{left}" y1="{_number(y)}" x2="{right}" y2="{_number(y)}" '
                       'stroke="#dddddd"/>')
            out.append(f'<text x="{left - 5}" y="{_number(y + 4)}" text-anchor="end">'
                       f'{_escape(text)}</text>')
        out.append(f'<rect x="{left}" y="{top}" width="{PANEL_WIDTH}" height="{PANEL_HEIGHT}" '
                   'fill="none" stroke="black"/>')
        out.append(f'<text x="{_number(left + PANEL_WIDTH / 2)}" y="{bottom + 32}" '
                   f'text-anchor="middle">{_escape(panel.x_label)}</text>')
        middle = top + PANEL_HEIGHT / 2
        out.append(f'<text x="{left - 52}" y="{_number(middle)}" text-anchor="middle" '
                   f'transform="rotate(-90 {left - 52} {_number(middle)})">'
                   f'{_escape(panel.y_label)}</text>')

        # Curves and their marks
        for series in panel.series:
            points = " ".join(f"{_number(x)},{_number(y)}" for x, y in
                              (place(float(a), float(b)) for a, b in zip(series.xs, series.ys)))
            dash = ' stroke-dasharray="6,3"' if series.dashed else ""
            out.append(f'<polyline points="{points}" fill="none" stroke="{series.colour}" '
                       f'stroke-width="1.5"{dash}/>')
            for x, y in series.marks:
                cx, cy = place(x, y)
                out.append(f'<circle cx="{_number(cx)}" cy="{_number(cy)}" r="4" fill="none" '
                           f'stroke="{series.colour}" stroke-width="1.5"/>')

    # Legend, two entries a row
    for index, series in enumerate(legend):
        x = MARGIN_LEFT + (index % 2) * (PANEL_WIDTH + PANEL_GAP)
        y = legend_top + (index // 2) * LEGEND_ROW
        dash = ' stroke-dasharray="6,3"' if series.dashed else ""
        out.append(f'<line x1="{x}" y1="{y - 4}" x2="{x + 30}" y2="{y - 4}" '
                   f'stroke="{series.colour}" stroke-width="1.5"{dash}/>')
        out.append(f'<text x="{x + 36}" y="{y}">{_escape(series.label)}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def _volt_ticks(supply: float) -> list[tuple[float, str]]:
    step = 0.05 if supply <= 0.25 else 0.1
    return [(round(index * step, 4), f"{index * step:.2f}")
            for index in range(round(supply / step) + 1)]


def transfer_picture(points: dict) -> str:
    panels, legend = [], []
    for supply in PLOTTED:
        series = []
        for item in SUBJECTS:
            point = points[item.name, supply]
            series.append(Series(item.name, COLOURS[item.name], item.library == "kit",
                                 point.vin, point.vout))
        ticks = _volt_ticks(supply)
        panels.append(Panel(f"Transfer curves at {supply:.2f} V", "V_in (V)", "V_out (V)",
                            (0.0, supply), (0.0, supply), ticks, ticks, False, series))
        legend = series
    return svg(panels, legend)


def activity_points(count: int = 61) -> np.ndarray:
    low, high = (math.log10(value) for value in ACTIVITIES)
    return 10 ** np.linspace(low, high, count)


def power_picture(result: "Result") -> str:
    activities = activity_points()
    panels, legend = [], []
    for supply in PLOTTED:
        series = []
        for cmos, pseudo in PAIRS:
            crossing = pair_crossing(result, cmos, pseudo, supply)
            if crossing.frequency is None:
                continue
            dashed = subject(cmos).library == "kit"
            for cell in (cmos, pseudo):
                figures = power(result.point(cell, supply))
                label = cell if cell == cmos else f"{cell} beside {cmos}"
                values = figures.at(activities, crossing.frequency)
                marks = [] if crossing.activity is None else \
                    [(crossing.activity, figures.at(crossing.activity, crossing.frequency))]
                series.append(Series(label, COLOURS[cell], dashed, activities, values, marks))
        if not series:
            raise ValueError(f"no pair has power figures at {supply:.2f} V to draw")
        low = math.floor(math.log10(min(float(item.ys.min()) for item in series)))
        high = math.ceil(math.log10(max(float(item.ys.max()) for item in series)))
        x_ticks = [(10.0 ** power, f"{10.0 ** power * 100:g} %")
                   for power in range(round(math.log10(ACTIVITIES[0])),
                                      round(math.log10(ACTIVITIES[1])) + 1)]
        y_ticks = [(10.0 ** power, f"1e{power}") for power in range(low, high + 1)]
        panels.append(Panel(f"Total power at {supply:.2f} V", "Activity", "P (W)",
                            ACTIVITIES, (10.0 ** low, 10.0 ** high), x_ticks, y_ticks, True,
                            series))
        legend = series
    return svg(panels, legend)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

@dataclass
class Result:
    points: dict
    devices: dict[str, tuple]
    starts: int = 0
    seconds: float = 0.0

    def point(self, cell: str, supply: float) -> Point:
        return self.points[cell, supply]

    def timing(self, cell: str, supply: float, fanout: int) -> Timing | NoSwing:
        return self.points[cell, supply].timings[fanout]


def check_points(points: dict) -> None:
    missing = [(item.name, supply) for item in SUBJECTS for supply in SUPPLIES
               if (item.name, supply) not in points]
    if missing:
        raise ValueError("no run of " + ", ".join(f"{cell} at {supply:.2f} V"
                                                  for cell, supply in missing))


def first_deviation(points: dict) -> float:
    """Greatest relative difference between the mean delay of a bench's first transient,
    which sets its period, and the measured one."""
    found = [abs((timing.first[0] + timing.first[1]) / 2 / timing.delay - 1)
             for point in points.values() for timing in point.timings.values()
             if isinstance(timing, Timing)]
    if not found:
        raise ValueError("no bench crossed half the supply")
    return max(found)


def change(value: float, reference: float) -> float:
    return value / reference - 1.0


# ----------------------------------------------------------------------------
# Power against activity
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Power:
    dynamic: float             # J, one output rise and one fall less the static energy
    static: float              # W, state-averaged supply current times the supply
    delay: float               # s, mean FO1 delay

    def at(self, activity: float, frequency: float) -> float:
        return activity * self.dynamic * frequency + self.static


def check_power(power: Power, where: str) -> Power:
    for name in ("dynamic", "static", "delay"):
        value = getattr(power, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{where}: {name} figure {value!r} is not a number above 0")
    return power


def power(point: Point) -> Power | NoSwing:
    """E_dyn, P_static and the FO1 delay of one cell and supply, from its FO1 bench."""
    timing = point.timings[1]
    if isinstance(timing, NoSwing):
        return timing
    where = f"{point.cell} at {point.supply:.2f} V"
    low, high = point.statics[1]
    static = point.supply * (low + high) / 2
    return check_power(Power(timing.cycle - static * timing.period, static, timing.delay),
                       where)


def slower(first: str, first_power: Power, second: str, second_power: Power) -> str:
    """The cell of the greater FO1 delay, which sets the clock of a pair; a tie is the
    first."""
    return second if second_power.delay > first_power.delay else first


def clock(first: Power, second: Power) -> float:
    return 1.0 / (PERIOD_DELAYS * max(first.delay, second.delay))


def crossover(cmos: Power, pseudo: Power, frequency: float,
              activities: tuple[float, float] = ACTIVITIES) -> float | None:
    """The activity at which the two total powers are equal, or None where they do not
    cross inside the activity range."""
    for item in (cmos, pseudo):
        check_power(item, "crossover")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"clock {frequency!r} Hz is not a number above 0")
    slope = frequency * (cmos.dynamic - pseudo.dynamic)
    offset = cmos.static - pseudo.static
    if slope == 0:
        return None
    activity = -offset / slope
    return activity if activities[0] <= activity <= activities[1] else None


def lower_side(cmos: Power, pseudo: Power, frequency: float, activity: float) -> str:
    return CMOS if cmos.at(activity, frequency) < pseudo.at(activity, frequency) else PSEUDO


@dataclass(frozen=True)
class Crossing:
    cmos: str
    pseudo: str
    supply: float
    slower: str | None
    frequency: float | None
    activity: float | None
    text: str


def pair_crossing(result: "Result", cmos: str, pseudo: str, supply: float) -> Crossing:
    figures = {cell: power(result.point(cell, supply)) for cell in (cmos, pseudo)}
    silent = [cell for cell, found in figures.items() if isinstance(found, NoSwing)]
    if silent:
        return Crossing(cmos, pseudo, supply, None, None, None,
                        f"no figure, {' and '.join(silent)} without swing at FO1")
    first, second = figures[cmos], figures[pseudo]
    frequency = clock(first, second)
    activity = crossover(first, second, frequency)
    names = {CMOS: cmos, PSEUDO: pseudo}
    if activity is None:
        lowest = names[lower_side(first, second, frequency, ACTIVITIES[0])]
        text = (f"no crossing from {ACTIVITIES[0] * 100:g} % to {ACTIVITIES[1] * 100:g} %, "
                f"{lowest} lower throughout")
    else:
        above = names[lower_side(first, second, frequency, ACTIVITIES[1])]
        text = f"{activity * 100:.2f} %, {above} lower above"
    return Crossing(cmos, pseudo, supply, slower(cmos, first, pseudo, second), frequency,
                    activity, text)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

HAND_CELL   = "lekvane__inv_1"
HAND_SUPPLY = 0.20
HAND_SPAN   = 3


def _volts(value: float) -> str:
    return f"{value:.4f}"


def _figure(value: float) -> str:
    return digits(value, 4) if abs(value) < 1e4 else f"{value:.0f}"


def _micro(value: float) -> str:
    return _figure(value * 1e6)


def _femto(value: float) -> str:
    return _figure(value * 1e15)


def _pdp(value: float) -> str:
    return _figure(value * 1e21)


def _percent(value: float) -> str:
    return f"{value * 100:+.1f}"


def _short(model: str) -> str:
    return model.removeprefix("sky130_fd_pr__")


def hand_rows(point: Point) -> list[int]:
    """Sweep indices printed for a hand reading: the ends, and HAND_SPAN points either
    side of each unity-gain point."""
    found = point.margins
    if not isinstance(found, Margins):
        raise ValueError(f"{point.cell} at {point.supply:.2f} V has no unity-gain point to "
                         "print")
    rows = {0, point.vin.size - 1}
    for level in (found.v_il, found.v_ih):
        centre = int(math.floor(level / SWEEP_STEP + 0.5))
        rows.update(range(centre - HAND_SPAN, centre + HAND_SPAN + 1))
    return sorted(index for index in rows if 0 <= index < point.vin.size)


def _margin_cells(found: Margins | NoSwing) -> list[str]:
    if isinstance(found, NoSwing):
        return ["no swing"] + ["-"] * 8
    side, value = found.worst
    return [_volts(found.v_ol), _volts(found.v_oh), _volts(found.v_il), _volts(found.v_ih),
            _volts(found.low), _volts(found.high), _volts(value), f"{found.share:.3f}",
            f"NM_{side[0].upper()}"]


def _worst_text(found: Margins | NoSwing) -> str:
    if isinstance(found, NoSwing):
        return "no swing"
    return f"{found.worst[1]:.3f} ({found.share:.3f})"


def report_intro() -> list[str]:
    title = "CMOS and pseudo-NMOS styles"
    out = [banner("styles.rst", "CMOS against pseudo-NMOS after extraction",
                  f"lekvane.study.styles ({COMMAND})", "..").rstrip("\n"), ""]
    out += ["=" * len(title), title, "=" * len(title), ""]
    supplies = ", ".join(f"{supply:.2f}" for supply in SUPPLIES[:-1])
    out += [
        "This study repeats the comparison of CMOS and pseudo-NMOS inverters in [1], "
        "Section III-A and Table I, on the extracted netlists of the library. "
        "lekvane__inv_1 and lekvane__pninv_1 are the pair of [1], and the buffers of the "
        "library and the kit's inverter and buffers of the same names are simulated beside "
        f"them on the same testbenches, at {CORNER}, {TEMP:g} C and supplies of {supplies} "
        f"and {SUPPLIES[-1]:.2f} V. [1] finds a PDP about {DOCUMENT_PDP * 100:g} % lower for "
        "the pseudo-NMOS inverter than for the CMOS one, and worst noise margins of "
        "0.45 VDD (CMOS) and 0.35 VDD (pseudo-NMOS) at 0.2 V. Every figure below was made "
        f"by ``{COMMAND}``.",
        "",
    ]
    return out


def report_cells(result: Result) -> list[str]:
    out = rst_heading("1. Cells")
    out += ["The cells are listed below with the distinct devices of their extracted "
            "netlists (W/L in um). The kit's cells were extracted by ``signoff extract`` in "
            "the library build, as the kit comparison reads them.", ""]
    rows = []
    for item in SUBJECTS:
        devices = ", ".join(f"{_short(model)} {width:g}/{length:g}"
                            for model, width, length in result.devices[item.name])
        rows.append([item.name, item.library, item.style, item.function, devices])
    out += rst_table(["Cell", "Library", "Style", "Function", "Devices"], rows)
    return out


def report_benches(result: Result) -> list[str]:
    out = rst_heading("2. Testbenches and figures")
    out += [
        "Every cell and supply runs in one ngspice start with three circuits. In the first, "
        "the cell on a supply source of its own drives a copy of itself, and its input is "
        f"swept from 0 V to the supply in {SWEEP_STEP * 1000:g} mV steps for the transfer "
        "curve. The other two are the FO1 and FO4 benches. A source with "
        f"{SOURCE_EDGE * 1e9:g} ns edges drives a shaping copy of the cell, which drives "
        "the cell under test and, at FO4, three more copies, so that the input edge is "
        "shaped by the same fanout and is of the cell's own kind. The cell under test, on "
        "its own supply source, drives one or four copies. Every other copy is on a common "
        "supply, and the outputs of the loads are left open. The kit cells' VPWR and VPB "
        "are tied to the supply and VGND and VNB to ground.",
        "",
        "Each bench runs two transients. The first holds each input level for "
        f"{FIRST_HALF:g} time scales of the cell's weakest device, each "
        f"{SCALE_CAPACITANCE * 1e15:g} fF times the supply over that device's current at "
        "full drive, as the kit comparison bench takes it, and gives the delay. The second "
        f"runs at a period of {PERIOD_DELAYS:g} times the mean delay of the first, and all "
        "delays and energies below are read from it. Input and output must move by less "
        f"than {SETTLE * 100:g} % of the supply over the last tenth of each half period, "
        "or the study stops. The figures are defined in the table below.",
        "",
    ]
    out += rst_table(["Figure", "Definition"], [
        ["V_OH, V_OL", "output level at the input rail that gives a high or a low output"],
        ["V_IL, V_IH", "lowest and highest input at which \\|dV_out/dV_in\\| = 1"],
        ["NM_L, NM_H", "V_IL - V_OL and V_OH - V_IH"],
        ["Worst margin", "the lesser of NM_L and NM_H, in volts and as a share of the supply"],
        ["Delay", "from half the supply at the input to half the supply at the output"],
        ["Mean delay", "mean of the rise and fall delays"],
        ["E_sw", "half the energy drawn from the cell's own supply source over one input "
                 "cycle, static current included"],
        ["PDP", "E_sw times the mean delay"],
    ])
    out += [
        "The gain is taken between neighbouring points of the transfer curve and placed at "
        "their middle, and V_IL and V_IH are interpolated linearly in it where its "
        "magnitude passes 1. A buffer's curve rises, so its gain is taken with its own "
        "sign. Where the curve passes unity gain more than once, the outermost points are "
        "taken. A cell whose gain stays below 1, or whose bench input or output does not "
        "cross half the supply, is reported as having no swing, with the reason.",
        "",
    ]
    return out


def report_transfer(result: Result) -> list[str]:
    out = rst_heading("3. Transfer curves and noise margins")
    out += ["The transfer curves at " + " and ".join(f"{supply:.2f} V" for supply in PLOTTED)
            + " are drawn below. The kit's cells are dashed.", "",
            f".. image:: {TRANSFER_PICTURE}",
            "   :alt: Transfer curves of every cell at "
            + " and ".join(f"{supply:.2f} V" for supply in PLOTTED), ""]
    out += coinciding(result)
    out += ["The levels and margins of every cell and supply are given below in volts.", ""]
    rows = []
    for item in SUBJECTS:
        for supply in SUPPLIES:
            found = result.point(item.name, supply).margins
            rows.append([item.name, f"{supply:.2f}"] + _margin_cells(found))
    out += rst_table(["Cell", "Supply (V)", "V_OL", "V_OH", "V_IL", "V_IH", "NM_L", "NM_H",
                      "Worst", "Worst / VDD", "Worst of"], rows)
    silent = [(item.name, supply, result.point(item.name, supply).margins)
              for item in SUBJECTS for supply in SUPPLIES
              if isinstance(result.point(item.name, supply).margins, NoSwing)]
    if silent:
        out += ["The cells without swing are listed below with the reason.", ""]
        out += rst_table(["Cell", "Supply (V)", "Reason"],
                         [[cell, f"{supply:.2f}", found.reason]
                          for cell, supply, found in silent])
    return out


def coinciding(result: Result, limit: float = 1e-3) -> list[str]:
    """A sentence naming the plotted curves that lie within limit of another, which
    hides them."""
    found = []
    for index, first in enumerate(SUBJECTS):
        for second in SUBJECTS[index + 1:]:
            gap = max(float(np.max(np.abs(result.point(first.name, supply).vout
                                          - result.point(second.name, supply).vout)))
                      for supply in PLOTTED)
            if gap < limit:
                found.append(f"{first.name} and {second.name} lie within "
                             f"{math.ceil(gap * 1e6):g} uV of each other")
    if not found:
        return []
    return ["The curves of " + ", and those of ".join(found)
            + ", so the later one hides the earlier.", ""]


def report_table_i(result: Result) -> list[str]:
    out = rst_heading("4. Noise margins beside Table I")
    inverters = [item.name for item in SUBJECTS if item.inverting]
    out += [
        "Table I of [1] gives the worst noise margin of an inverter in each style. It is "
        "set below beside the worst margins of the three inverters of this study, as volts "
        "with the share of the supply in parentheses, for context only. It is not a limit "
        "of this study. [1] defines the noise margin after its reference 19, which the "
        "study does not hold, so the definition of section 2 is this study's own.",
        "",
    ]
    document = {round(row[0], 2): row for row in TABLE_I}
    rows = []
    for supply in sorted(set(SUPPLIES) | set(document)):
        entry = document.get(round(supply, 2))
        cells = [f"{supply:.2f}"]
        if entry:
            cells += [f"{entry[1]:.3f} ({entry[2]:.3f})", f"{entry[3]:.3f} ({entry[4]:.3f})"]
        else:
            cells += ["-", "-"]
        for cell in inverters:
            cells.append(_worst_text(result.point(cell, supply).margins)
                         if (cell, supply) in result.points else "-")
        rows.append(cells)
    out += rst_table(["Supply (V)", "[1] CMOS", "[1] pseudo-NMOS"] + inverters, rows)
    sentences = []
    for supply in PLOTTED:
        parts = []
        for cell in inverters:
            found = result.point(cell, supply).margins
            parts.append(f"no swing for {cell}" if isinstance(found, NoSwing) else
                         f"{found.share:.3f} VDD for {cell}")
        sentences.append(f"At {supply:.2f} V the worst margin is " + ", ".join(parts[:-1])
                         + f" and {parts[-1]}.")
    out += [" ".join(sentences), ""]
    return out


def report_hand(result: Result) -> list[str]:
    point = result.point(HAND_CELL, HAND_SUPPLY)
    found = point.margins
    out = rst_heading("5. Printed transfer curve")
    out += [f"Points of the transfer curve of {HAND_CELL} at {HAND_SUPPLY:.2f} V are printed "
            f"below: both ends, and {HAND_SPAN} sweep points either side of each unity-gain "
            "point. They are enough to read its margins by hand.", ""]
    out += rst_table(["V_in (V)", "V_out (V)"],
                     [[f"{point.vin[index]:.3f}", f"{point.vout[index]:.6f}"]
                      for index in hand_rows(point)])
    if isinstance(found, Margins):
        out += [f"They give V_IL = {_volts(found.v_il)} V, V_IH = {_volts(found.v_ih)} V, "
                f"NM_L = {_volts(found.low)} V and NM_H = {_volts(found.high)} V.", ""]
    return out


def report_delays(result: Result) -> list[str]:
    out = rst_heading("6. Delay, energy and PDP")
    out += ["The delays, switching energy and PDP of every cell at FO1 and FO4 are given "
            "below. The period is that of the measured transient.", ""]
    rows = []
    for item in SUBJECTS:
        for supply in SUPPLIES:
            for fanout in FANOUTS:
                timing = result.timing(item.name, supply, fanout)
                head = [item.name, f"{supply:.2f}", str(fanout)]
                if isinstance(timing, NoSwing):
                    rows.append(head + ["no swing"] + ["-"] * 5)
                    continue
                rows.append(head + [_micro(timing.rise), _micro(timing.fall),
                                    _micro(timing.delay), _micro(timing.period),
                                    _femto(timing.energy), _pdp(timing.pdp)])
    out += rst_table(["Cell", "Supply (V)", "Fanout", "Rise (us)", "Fall (us)", "Mean (us)",
                      "Period (us)", "E_sw (fJ)", "PDP (fJ us)"], rows)
    silent = [(item.name, supply, fanout, result.timing(item.name, supply, fanout))
              for item in SUBJECTS for supply in SUPPLIES for fanout in FANOUTS
              if isinstance(result.timing(item.name, supply, fanout), NoSwing)]
    if silent:
        out += ["The benches without swing are listed below with the reason.", ""]
        out += rst_table(["Cell", "Supply (V)", "Fanout", "Reason"],
                         [[cell, f"{supply:.2f}", str(fanout), found.reason]
                          for cell, supply, fanout, found in silent])
    return out


def pdp_changes(result: Result, pseudo: str, cmos: str) -> dict:
    """Relative change of the pseudo-NMOS cell's PDP, delay and energy against a CMOS
    cell, by supply and fanout, where both benches swing."""
    found = {}
    for supply in SUPPLIES:
        for fanout in FANOUTS:
            ours, theirs = (result.timing(cell, supply, fanout) for cell in (pseudo, cmos))
            if isinstance(ours, Timing) and isinstance(theirs, Timing):
                found[supply, fanout] = (change(ours.pdp, theirs.pdp),
                                         change(ours.delay, theirs.delay),
                                         change(ours.energy, theirs.energy))
    return found


def report_pdp(result: Result) -> list[str]:
    out = rst_heading("7. PDP of the pseudo-NMOS inverter")
    pseudo = PAIRS[0][1]
    cmos = [pair[0] for pair in PAIRS]
    out += [f"The PDP, mean delay and E_sw of {pseudo} are given below as changes against "
            "each CMOS inverter, in percent. A negative change is a lower figure for "
            f"{pseudo}. [1] finds the PDP about {DOCUMENT_PDP * 100:g} % lower for its "
            "pseudo-NMOS inverter at FO1 and FO4.", ""]
    changes = {cell: pdp_changes(result, pseudo, cell) for cell in cmos}
    rows = []
    for supply in SUPPLIES:
        for fanout in FANOUTS:
            cells = [f"{supply:.2f}", str(fanout)]
            for cell in cmos:
                values = changes[cell].get((supply, fanout))
                cells += ["-"] * 3 if values is None else [_percent(value) for value in values]
            rows.append(cells)
    head = ["Supply (V)", "Fanout"]
    for cell in cmos:
        head += [f"PDP vs {cell}", "Delay", "E_sw"]
    out += rst_table(head, rows)
    sentences = []
    for cell in cmos:
        values = changes[cell]
        lower = sum(1 for pdp, _, _ in values.values() if pdp <= -DOCUMENT_PDP)
        below = sum(1 for pdp, _, _ in values.values() if pdp < 0)
        sentences.append(f"Against {cell} the PDP of {pseudo} is lower at {below} of "
                         f"{len(values)} points, and at least {DOCUMENT_PDP * 100:g} % lower "
                         f"at {lower}.")
    out += [" ".join(sentences), ""]
    return out


def _ratio(value: float) -> str:
    return digits(value, 3) if value < 1e3 else f"{value:.0f}"


def _pico(value: float) -> str:
    return _figure(value * 1e12)


def report_power(result: Result) -> list[str]:
    out = rst_heading("8. Power against activity")
    out += [
        "[1], Section III-A and Fig. 6c, finds the total power of its pseudo-NMOS inverter "
        "below that of its CMOS inverter above a switching activity of about "
        f"{DOCUMENT_CROSSOVER * 100:g} %, each driving an identical inverter. The same "
        "curve is taken here from the FO1 benches of section 6, with the power model of "
        "[1], Section III-C (equation 16), as defined in the table below. Both cells of a "
        "pair run at the clock of the slower one, so that they are compared at one "
        f"throughput. The activity runs from {ACTIVITIES[0] * 100:g} % to "
        f"{ACTIVITIES[1] * 100:g} %, and an activity of 100 % is one output rise and one "
        "output fall every clock period.",
        "",
    ]
    out += rst_table(["Figure", "Definition"], [
        ["E_dyn", "energy drawn from the cell's own supply source over one input cycle of "
                  "the FO1 bench, less P_static times the period"],
        ["P_static", "mean of the supply currents with the input low and high, times the "
                     "supply, from operating points of the FO1 bench"],
        ["f", f"1 / ({PERIOD_DELAYS:g} mean FO1 delays), of the slower cell of a pair"],
        ["P", "activity times E_dyn times f, plus P_static"],
    ])
    out += ["The static currents are taken with the shaping copy in place, so the input "
            "of a cell sits at the output levels of its own kind. E_dyn, P_static and the "
            "clock each cell would have on its own are given below.", ""]
    rows = []
    for item in SUBJECTS:
        for supply in SUPPLIES:
            found = power(result.point(item.name, supply))
            if isinstance(found, NoSwing):
                rows.append([item.name, f"{supply:.2f}", "no swing", "-", "-", "-"])
                continue
            rows.append([item.name, f"{supply:.2f}", _micro(found.delay),
                         _femto(found.dynamic), _pico(found.static),
                         _figure(1e-3 / (PERIOD_DELAYS * found.delay))])
    out += rst_table(["Cell", "Supply (V)", "FO1 delay (us)", "E_dyn (fJ)",
                      "P_static (pW)", "Own f (kHz)"], rows)

    out += ["The crossover of each pair is given below at every supply, with the clock of "
            "the pair, the cell that sets it and the power of the pseudo-NMOS cell over that "
            "of the CMOS one at both ends of the activity range.", ""]
    rows = []
    for cmos, pseudo in PAIRS:
        for supply in SUPPLIES:
            found = pair_crossing(result, cmos, pseudo, supply)
            ratios = ["-", "-"]
            if found.frequency is not None:
                first, second = (power(result.point(cell, supply)) for cell in (cmos, pseudo))
                ratios = [_ratio(second.at(activity, found.frequency)
                                 / first.at(activity, found.frequency))
                          for activity in ACTIVITIES]
            rows.append([cmos, pseudo, f"{supply:.2f}", found.slower or "-",
                         "-" if found.frequency is None else _figure(found.frequency / 1e3)]
                        + ratios + [found.text])
    out += rst_table(["CMOS", "Pseudo-NMOS", "Supply (V)", "Slower", "f (kHz)",
                      f"Ratio at {ACTIVITIES[0] * 100:g} %",
                      f"Ratio at {ACTIVITIES[1] * 100:g} %", "Crossover"], rows)

    out += ["The total power of both pairs at " + " and ".join(f"{supply:.2f} V"
                                                              for supply in PLOTTED)
            + " is drawn below, each pair at its own clock, with a circle at each "
            "crossover. The pair with the kit's inverter is dashed.", "",
            f".. image:: {POWER_PICTURE}",
            "   :alt: Total power against activity at "
            + " and ".join(f"{supply:.2f} V" for supply in PLOTTED), ""]
    crossed = [pair_crossing(result, cmos, pseudo, supply) for cmos, pseudo in PAIRS
               for supply in SUPPLIES]
    count = sum(1 for item in crossed if item.activity is not None)
    out += [f"The curves cross at {count} of the {len(crossed)} pairs and supplies, against "
            f"the crossover of about {DOCUMENT_CROSSOVER * 100:g} % in [1].", ""]
    return out


def report_run(result: Result, number: int) -> list[str]:
    out = rst_heading(f"{number}. Run")
    out += [f"Decks use the kit's combined model library and set gmin = {spice.GMIN:g} S and "
            f"abstol = {spice.ABSTOL:g} A. The study made {result.starts} ngspice starts, "
            "one for each cell and supply, each with one thread and a run folder of its "
            "own. The mean delay of a bench's first transient, which sets the period, lies "
            f"within {first_deviation(result.points) * 100:.2f} % of the measured one on "
            "every bench.", ""]
    return out


def report(result: Result) -> str:
    check_points(result.points)
    out = report_intro()
    out += report_cells(result)
    out += report_benches(result)
    out += report_transfer(result)
    out += report_table_i(result)
    out += report_hand(result)
    out += report_delays(result)
    out += report_pdp(result)
    out += report_power(result)
    out += report_run(result, 9)
    out += rst_heading("References")
    out += [f"[1] {REFERENCE}.", ""]
    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


def pictures(result: Result) -> dict[str, str]:
    return {TRANSFER_PICTURE: transfer_picture(result.points),
            POWER_PICTURE: power_picture(result)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="CMOS and pseudo-NMOS study")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--jobs", type=int, default=workers())
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        devices = {}
        for item in SUBJECTS:
            devices[item.name] = kit.read_netlist(item.name, arguments.extracted).devices
        points = simulate(arguments.work, arguments.extracted, arguments.pdk_root,
                          arguments.jobs)
        result = Result(points, devices, len(points),
                        sum(point.seconds for point in points.values()))
        text = report(result)
        drawn = pictures(result)
    except (ValueError, spice.SpiceError, kit.KitError) as error:
        print(f"styles: {error}, no report written", file=sys.stderr)
        return 1

    for supply in PLOTTED:
        for item in SUBJECTS:
            found = result.point(item.name, supply).margins
            print(f"  {item.name} {supply:.2f} V: worst margin {_worst_text(found)}")
    for cell in (pair[0] for pair in PAIRS):
        for (supply, fanout), values in pdp_changes(result, PAIRS[0][1], cell).items():
            print(f"  {PAIRS[0][1]} against {cell} {supply:.2f} V FO{fanout}: "
                  f"PDP {_percent(values[0])} %")
    for cmos, pseudo in PAIRS:
        for supply in SUPPLIES:
            print(f"  {pseudo} beside {cmos} {supply:.2f} V: crossover "
                  f"{pair_crossing(result, cmos, pseudo, supply).text}")
    print(f"{result.starts} ngspice starts, {result.seconds:.1f} core-seconds of ngspice, "
          f"{time.monotonic() - start:.1f} s on {arguments.jobs} workers")

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    for name, picture in drawn.items():
        (arguments.out.parent / name).write_text(picture)
    print(f"wrote {arguments.out} and {', '.join(drawn)} beside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
