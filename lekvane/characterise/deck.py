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
LOAD_STEPS = (0.5e-15, 2e-15, 8e-15, 32e-15, 128e-15)

# Time scale of a corner: this capacitance swung over the supply by the
# weaker unit device
SCALE_CAPACITANCE = 1e-15

# Settling room of each stage, in multiples of its C V / I, and the
# capacitance each unit of drive adds to the node it drives
SETTLE_FACTOR  = 12.0
UNIT_PARASITIC = 4e-15
POINTS         = 2000

PROBE_FIGURES   = ("pull_down", "pull_up")

# Vectors of every grid waveform, in the order measure.read takes them
WAVEFORM = ("v(a)", "v(y)", "i(vdd)", "i(vin)")
LEAKAGE_FIGURES = ("leakage_low", "leakage_high")


# ----------------------------------------------------------------------------
# Unit probe
# ----------------------------------------------------------------------------

def probe_deck(corner: Corner, pdk_root=None) -> str:
    """Unit pull-down and pull-up with gate and drain at full supply."""
    unit = devices.UNIT
    return "\n".join([
        f"* unit on-currents at {corner.name}",
        spice.header(corner.process, corner.temp, pdk_root).rstrip(),
        f"vdd vdd 0 {corner.vdd:g}",
        "vsn sn 0 0",
        "vsp vdd sp 0",
        f"xn vdd vdd sn 0 {devices.NFET_LVT} w={unit['n_width']:g} l={unit['n_length']:g} "
        f"m={unit['n_fingers']}",
        f"xp 0 0 sp vdd {devices.PFET} w={unit['p_width']:g} l={unit['p_length']:g} "
        f"m={unit['p_fingers']}",
        ".control",
        "set num_threads=1",
        "op",
        "let pull_down = abs(i(vsn))",
        "let pull_up = abs(i(vsp))",
        "print pull_down",
        "print pull_up",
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
    """One transient: the input rises at rise_at and falls at fall_at."""

    slew_index: int
    load_index: int
    slew: float
    load: float
    ramp: float
    rise_at: float
    fall_at: float
    stop: float

    @property
    def name(self) -> str:
        return f"point_{self.slew_index}_{self.load_index}.txt"


def slews(scale: float) -> tuple[float, ...]:
    return tuple(scale * step for step in SLEW_STEPS)


def loads(cell: Cell) -> tuple[float, ...]:
    return tuple(cell.stages[-1].drive * step for step in LOAD_STEPS)


def settle_time(cell: Cell, load: float, vdd: float, unit_current: float) -> float:
    total = 0.0
    for index, stage in enumerate(cell.stages):
        following = (cell.stages[index + 1].drive * UNIT_PARASITIC
                     if index + 1 < len(cell.stages) else load)
        node = following + stage.drive * UNIT_PARASITIC
        total += SETTLE_FACTOR * node * vdd / (stage.drive * unit_current)
    return total


def points(cell: Cell, corner: Corner, scale: float, unit_current: float) -> list[Point]:
    found = []
    for i, slew in enumerate(slews(scale)):
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        for j, load in enumerate(loads(cell)):
            half = ramp + settle_time(cell, load, corner.vdd, unit_current)
            rise_at = 0.1 * ramp
            fall_at = rise_at + half
            found.append(Point(i, j, slew, load, ramp, rise_at, fall_at, fall_at + half))
    return found


def _pwl(point: Point, vdd: float) -> str:
    corners = [(0.0, 0.0), (point.rise_at, 0.0), (point.rise_at + point.ramp, vdd),
               (point.fall_at, vdd), (point.fall_at + point.ramp, 0.0)]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in corners)


def grid_deck(cell: Cell, corner: Corner, netlist: Path, grid: list[Point],
              pdk_root=None) -> str:
    """Leakage at both input states, then every grid point, in one process."""
    vdd = corner.vdd
    first = grid[0]
    lines = [
        f"* {cell.name} at {corner.name}",
        spice.header(corner.process, corner.temp, pdk_root).rstrip(),
        f".include {Path(netlist).resolve()}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vin a 0 pwl({_pwl(first, vdd)})",
        f"xdut a y vdd vss {cell.name}",
        f"cload y 0 {first.load:.9g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]

    # Leakage in the supply lead, input low then high
    for state, level in (("low", 0.0), ("high", vdd)):
        lines += [
            f"alter @vin[pwl] = [ 0 {level:g} 1 {level:g} ]",
            "op",
            f"let leakage_{state} = -i(vdd)",
            f"print leakage_{state}",
        ]

    for point in grid:
        step = point.stop / POINTS
        lines += [
            f"alter @vin[pwl] = [ {_pwl(point, vdd)} ]",
            f"alter cload {point.load:.9g}",
            f"tran {step:.6g} {point.stop:.9g} 0 {step:.6g}",
            f"wrdata {point.name} {' '.join(WAVEFORM)}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"

