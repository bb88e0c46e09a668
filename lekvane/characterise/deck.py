# ----------------------------------------------------------------------------
# deck.py    Characterisation decks
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from lekvane import spice
from lekvane.cells import Cell
from lekvane.characterise.model import Corner, SLEW_HIGH, SLEW_LOW
from lekvane.tech import devices

# Table axes: input slews are multiples of the corner's time scale, loads
# are multiples of the output stage's drive
SLEW_STEPS = (0.5, 2.0, 8.0, 32.0, 128.0)
SLEW_RATIO = 4.0
LOAD_STEPS = (0.5e-15, 2e-15, 8e-15, 32e-15, 128e-15)

# Time scale of a corner: this capacitance swung over the supply by the
# weaker unit device
SCALE_CAPACITANCE = 1e-15

# Settling room of each stage, in multiples of its C V / I, and the
# capacitance each unit of drive adds to the node it drives
SETTLE_FACTOR  = 12.0
UNIT_PARASITIC = 4e-15
POINTS         = 2000

PROBE_FIGURES = ("pull_down", "pull_up", "load", "pseudo_down")

# Vectors of every grid waveform, in the order measure.read takes them
WAVEFORM = ("v(a)", "v(y)", "i(vdd)", "i(vin)")

# Operating points of the grid deck, each named by its input state
LEAKAGE_FIGURES = ("leakage_low", "leakage_high")
LEVEL_FIGURES   = ("level_low", "level_high")
CHECK_FIGURES   = tuple(f"{name}_lowgmin" for name in LEAKAGE_FIGURES)
GRID_FIGURES    = LEAKAGE_FIGURES + LEVEL_FIGURES + CHECK_FIGURES

# Every off junction carries a gmin shunt, and at 1e-15 S those shunts drew
# six times the off current of lekvane__inv_1 at ss_n40C_1v60. Its leakage
# there moves by 0.05% from 1e-19 S to 1e-21 S. The operating points are run
# again at LEAKAGE_CHECK times the gmin, and a leakage that moves by
# LEAKAGE_LIMIT or more fails the cell.
GMIN          = 1e-19
LEAKAGE_CHECK = 0.01
LEAKAGE_LIMIT = 0.01

# At abstol 1e-16 A the supply current of lekvane__inv_1 at ss_n40C_1v60 came
# in steps of 6.9e-18 A, 1.1% of it. The leakage operating points run at this
# abstol (A), and the transients at the deck's own.
LEAKAGE_ABSTOL = 1e-20


# ----------------------------------------------------------------------------
# Unit probe
# ----------------------------------------------------------------------------

def load_stack(series: int, width: float, length: float) -> list[str]:
    """One pseudo-NMOS load stack from drain 0 to the lead sl, every gate at 0 V."""
    if series == 1:
        return [f"xl 0 0 sl vdd {devices.PFET} w={width:g} l={length:g} m=1"]
    nodes = ["0", *(f"sl{k}" for k in range(1, series)), "sl"]
    return [f"xl{k} {nodes[k]} 0 {nodes[k + 1]} vdd {devices.PFET} w={width:g} l={length:g} m=1"
            for k in range(series)]


def probe_deck(corner: Corner, pdk_root=None) -> str:
    """Unit pull-down and pull-up and one unit of the pseudo-NMOS pull-down with gate and
    drain at full supply, and one load stack with gate and drain at 0 V."""
    unit = devices.UNIT
    pseudo = devices.PSEUDO
    return "\n".join([
        f"* unit and load on-currents at {corner.name}",
        spice.header(corner.process, corner.temp, pdk_root, GMIN).rstrip(),
        f"vdd vdd 0 {corner.vdd:g}",
        "vsn sn 0 0",
        "vsp vdd sp 0",
        "vsl vdd sl 0",
        "vsd sd 0 0",
        f"xn vdd vdd sn 0 {devices.NFET_LVT} w={unit['n_width']:g} l={unit['n_length']:g} "
        f"m={unit['n_fingers']}",
        f"xp 0 0 sp vdd {devices.PFET} w={unit['p_width']:g} l={unit['p_length']:g} "
        f"m={unit['p_fingers']}",
        f"xd vdd vdd sd 0 {pseudo['down_model']} w={pseudo['down_width']:g} "
        f"l={pseudo['down_length']:g} m={pseudo['down_fingers']}",
        *load_stack(pseudo["load_series"], pseudo["load_width"], pseudo["load_length"]),
        ".control",
        "set num_threads=1",
        "op",
        "let pull_down = abs(i(vsn))",
        "let pull_up = abs(i(vsp))",
        "let load = abs(i(vsl))",
        "let pseudo_down = abs(i(vsd))",
        "print pull_down",
        "print pull_up",
        "print load",
        "print pseudo_down",
        ".endc",
        ".end",
    ]) + "\n"


def time_scale(pull_down: float, pull_up: float, vdd: float) -> float:
    """Corner time scale, rounded to two significant digits."""
    current = min(pull_down, pull_up)
    if not (math.isfinite(current) and current > 0 and vdd > 0):
        raise ValueError(f"unit currents {pull_down!r}, {pull_up!r} give no time scale")
    value = SCALE_CAPACITANCE * vdd / current
    return float(f"{value:.2g}")


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """Two transients, each starting from the DC state of one input level: the input
    rises at `start` in one and falls at `start` in the other."""

    slew_index: int
    load_index: int
    slew: float
    load: float
    ramp: float
    start: float
    rise_stop: float
    fall_stop: float

    @property
    def names(self) -> tuple[str, str]:
        """Waveform files of the input's rise and of its fall."""
        stem = f"point_{self.slew_index}_{self.load_index}"
        return f"{stem}_rise.txt", f"{stem}_fall.txt"


def slews(scale: float, stretch: float = 1.0, quicken: float = 1.0) -> tuple[float, ...]:
    """Input slews, with one more at the slow end, four times the last, for every factor
    of 4 (or part of one) by which the stretch exceeds 1, and one more at the fast end,
    a quarter of the first, for every such factor of the quickening."""
    for name, value in (("stretch", stretch), ("quickening", quicken)):
        if not (math.isfinite(value) and value >= 1):
            raise ValueError(f"slew {name} {value!r} is not 1 or more")
    slow = math.ceil(math.log(stretch, SLEW_RATIO) - 1e-9)
    fast = math.ceil(math.log(quicken, SLEW_RATIO) - 1e-9)
    steps = (tuple(SLEW_STEPS[0] / SLEW_RATIO ** count for count in range(fast, 0, -1))
             + SLEW_STEPS
             + tuple(SLEW_STEPS[-1] * SLEW_RATIO ** count for count in range(1, slow + 1)))
    return tuple(scale * step for step in steps)


def quickening(cell: Cell, unit_current: float, down_current: float | None) -> float:
    """How much faster a pseudo-NMOS pull-down is than the weaker unit device, to two
    significant digits, and 1 for a CMOS cell or a pull-down no stronger.

    A pseudo-NMOS cell's input is its pull-down gate alone, so four of its inputs
    load it lightly, and its FO4 fall can be quicker than the unit's time scale.
    At 0.50 V the fall of lekvane__pninv_2 into four inputs took 10 ns against a
    first slew of 15.5 ns, and its FO4 point lay outside the table.
    """
    if all(stage.style == "cmos" for stage in cell.stages):
        return 1.0
    if down_current is None or not (math.isfinite(down_current) and down_current > 0):
        raise ValueError(f"pull-down current {down_current!r} is not a finite current above 0")
    if not (math.isfinite(unit_current) and unit_current > 0):
        raise ValueError(f"unit current {unit_current!r} is not above 0")
    return max(1.0, float(f"{down_current / unit_current:.2g}"))


def stretch(cell: Cell, unit_current: float, load_current: float | None,
            down_current: float | None = None) -> float:
    """How much slower a pseudo-NMOS load pulls up than the unit, to two significant digits,
    and 1 for a CMOS cell or a load as strong as the unit.

    A pseudo-NMOS cell needs slews from the unit's fast edges up to its load's
    slow rise. For the stage built before the second load study that rise was
    76 times slower than the unit pfet at tt_025C_0v425, and five slews spread
    over that range, 11.8 times apart, put the FO4 fall of lekvane__pninv_5_t9
    45% short of a chain of the cell. The axis keeps its factor of 4 and grows
    instead, which left it 36% short, the part that a straight ramp input does
    not model.
    """
    if all(stage.style == "cmos" for stage in cell.stages):
        return 1.0
    if not (math.isfinite(unit_current) and unit_current > 0):
        raise ValueError(f"unit current {unit_current!r} is not above 0")
    weaker = min(stage_current("pseudo", rising, unit_current, load_current, down_current)
                 for rising in (True, False))
    ratio = unit_current / weaker
    return max(1.0, float(f"{ratio:.2g}"))


def loads(cell: Cell) -> tuple[float, ...]:
    return tuple(cell.stages[-1].drive * step for step in LOAD_STEPS)


def stage_current(style: str, output_rising: bool, unit_current: float,
                  load_current: float | None, down_current: float | None = None) -> float:
    """Current a unit of drive settles its output with. A pseudo-NMOS load alone pulls
    the output up, so its current sets a rise, and the stage's own pull-down, which need
    not be the unit's, sets a fall."""
    if style == "cmos":
        return unit_current
    if style != "pseudo":
        raise ValueError(f"stage style {style!r} has no settling current")
    if load_current is None:
        raise ValueError("a pseudo-NMOS stage needs the load current of the probe")
    if not (math.isfinite(load_current) and load_current > 0):
        raise ValueError(f"load current {load_current!r} is not a finite current above 0")
    if output_rising:
        return min(unit_current, load_current)
    if down_current is None:
        raise ValueError("a pseudo-NMOS stage needs the pull-down current of the probe")
    if not (math.isfinite(down_current) and down_current > 0):
        raise ValueError(f"pull-down current {down_current!r} is not a finite current above 0")
    return min(unit_current, down_current)


def settle_time(cell: Cell, load: float, vdd: float, input_rising: bool, unit_current: float,
                load_current: float | None = None, down_current: float | None = None) -> float:
    total = 0.0
    rising = input_rising
    for index, stage in enumerate(cell.stages):
        rising = not rising
        following = (cell.stages[index + 1].drive * UNIT_PARASITIC
                     if index + 1 < len(cell.stages) else load)
        node = following + stage.drive * UNIT_PARASITIC
        current = stage_current(stage.style, rising, unit_current, load_current, down_current)
        total += SETTLE_FACTOR * node * vdd / (stage.drive * current)
    return total


def points(cell: Cell, corner: Corner, scale: float, unit_current: float,
           load_current: float | None = None, down_current: float | None = None) -> list[Point]:
    found = []
    axis = slews(scale, stretch(cell, unit_current, load_current, down_current),
                 quickening(cell, unit_current, down_current))
    for i, slew in enumerate(axis):
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        start = 0.1 * ramp
        for j, load in enumerate(loads(cell)):
            rise_stop, fall_stop = (
                start + ramp + settle_time(cell, load, corner.vdd, input_rising, unit_current,
                                           load_current, down_current)
                for input_rising in (True, False))
            found.append(Point(i, j, slew, load, ramp, start, rise_stop, fall_stop))
    return found


def _pwl(point: Point, vdd: float, input_rising: bool) -> str:
    first, last = (0.0, vdd) if input_rising else (vdd, 0.0)
    corners = [(0.0, first), (point.start, first), (point.start + point.ramp, last)]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in corners)


def _supply_current(level: float, vdd: float) -> str:
    """Power drawn from the supply and the input source, as a current at the supply."""
    return f"-i(vdd) - i(vin) * {level / vdd:g}"


def grid_deck(cell: Cell, corner: Corner, netlist: Path, grid: list[Point],
              pdk_root=None) -> str:
    """Supply current and output level at both input states, then every grid point, in
    one process."""
    vdd = corner.vdd
    first = grid[0]
    lines = [
        f"* {cell.name} at {corner.name}",
        spice.header(corner.process, corner.temp, pdk_root, GMIN).rstrip(),
        f".include {Path(netlist).resolve()}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vin in 0 pwl({_pwl(first, vdd, True)})",

        # Driven straight from the source, the gates of lekvane__inv_20_t16 made
        # ngspice stop on a small timestep in the source's branch (ss_n40C_1v60,
        # input starting high). The resistor takes that branch off the gate node.
        "rin in a 1",
        f"xdut a y vdd vss {cell.name}",
        f"cload y 0 {first.load:.9g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]

    # Leakage and output, input low then high. The leakage is the power drawn
    # from the supply and the input source, over the supply voltage. It is not
    # read in the ground lead, because the kit's pfet model returns its well
    # junction current to node 0 (4.2e-17 A from one load finger's body at
    # ss_n40C_1v60), and the ground lead missed 29% of the supply current of
    # lekvane__pninv_3_t9 there.
    lines.append(f"option abstol={LEAKAGE_ABSTOL:g}")
    for state, level in (("low", 0.0), ("high", vdd)):
        lines += [
            f"alter @vin[pwl] = [ 0 {level:g} 1 {level:g} ]",
            "op",
            f"let leakage_{state} = {_supply_current(level, vdd)}",
            f"let level_{state} = v(y)",
            f"print leakage_{state}",
            f"print level_{state}",
        ]

    # The same leakage at a lower gmin
    lines.append(f"option gmin={GMIN * LEAKAGE_CHECK:g}")
    for state, level in (("low", 0.0), ("high", vdd)):
        lines += [
            f"alter @vin[pwl] = [ 0 {level:g} 1 {level:g} ]",
            "op",
            f"let leakage_{state}_lowgmin = {_supply_current(level, vdd)}",
            f"print leakage_{state}_lowgmin",
        ]
    lines.append(f"option gmin={GMIN:g} abstol={spice.ABSTOL:g}")

    # Each input edge in a transient of its own, resolved to its own settling
    # time, because a pseudo-NMOS output falls many times faster than it rises.
    for point in grid:
        for input_rising, stop, name in ((True, point.rise_stop, point.names[0]),
                                         (False, point.fall_stop, point.names[1])):
            step = stop / POINTS
            lines += [
                f"alter @vin[pwl] = [ {_pwl(point, vdd, input_rising)} ]",
                f"alter cload {point.load:.9g}",
                f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                f"wrdata {name} {' '.join(WAVEFORM)}",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"

