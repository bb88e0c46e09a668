# ----------------------------------------------------------------------------
# measure.py    Output levels, delays, slews, energy and charge
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lekvane.characterise.deck import WAVEFORM
from lekvane.characterise.floor import SHARE
from lekvane.characterise.model import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, Levels

COLUMNS = ("time", *WAVEFORM)

# An edge counts as settled within this share of the supply from its DC level
SETTLED = 0.02


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    input: np.ndarray
    output: np.ndarray
    supply_current: np.ndarray     # into the supply source's plus node
    input_current: np.ndarray      # into the input source's plus node


def read(path: Path) -> Waveform:
    """A wrdata file of the grid deck, one time column."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no waveform was written") from None
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    if tuple(lines[0].split()) != COLUMNS:
        raise MeasureError(f"{path}: header {lines[0].strip()!r} is not {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a row of numbers") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number}: {len(row)} values, not {len(COLUMNS)} "
                               "finite numbers")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} time points")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return Waveform(*(data[:, k] for k in range(len(COLUMNS))))


def crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool,
             after: float = -math.inf) -> float:
    """First time at or after `after` when the values cross the level in one direction."""
    for k in range(1, len(time)):
        if time[k] < after:
            continue
        low, high = values[k - 1], values[k]
        crossed = (low < level <= high) if rising else (low > level >= high)
        if crossed:
            share = (level - low) / (high - low)
            found = time[k - 1] + share * (time[k] - time[k - 1])
            if found >= after:
                return float(found)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.6g} after {after:.6g} s")


def _window(wave: Waveform, start: float, stop: float):
    keep = (wave.time >= start) & (wave.time <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two time points from {start:.6g} to {stop:.6g} s")
    return keep


def integral(time: np.ndarray, values: np.ndarray) -> float:
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


# ----------------------------------------------------------------------------
# Output levels
# ----------------------------------------------------------------------------

def output_levels(level_low: float, level_high: float, vdd: float,
                  inverting: bool) -> Levels:
    """Output levels from the operating points at input low and input high, each of them
    held within the floor's share of its rail."""
    values = (level_low, level_high, vdd)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
               and math.isfinite(value) for value in values) or vdd <= 0:
        raise MeasureError(f"levels {level_low!r} V and {level_high!r} V at supply {vdd!r} V "
                           "are not finite voltages")

    # An inverter is low with its input high
    if inverting:
        found, low_input, high_input = Levels(level_high, level_low), "high", "low"
    else:
        found, low_input, high_input = Levels(level_low, level_high), "low", "high"

    if found.low > SHARE * vdd:
        raise MeasureError(f"low level {found.low:.4g} V at input {low_input} lies above "
                           f"{SHARE:.0%} of the {vdd:g} V supply")
    if found.high < (1 - SHARE) * vdd:
        raise MeasureError(f"high level {found.high:.4g} V at input {high_input} lies below "
                           f"{1 - SHARE:.0%} of the {vdd:g} V supply")
    return found


# ----------------------------------------------------------------------------
# One output edge
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    output_rising: bool
    delay: float
    transition: float
    supply_energy: float     # drawn from the supply over the window, leakage removed
    input_charge: float      # delivered by the input source over the window


def edge(wave: Waveform, vdd: float, input_rising: bool, output_rising: bool,
         start: float, stop: float, leakage_before: float, leakage_after: float,
         levels: Levels) -> Edge:
    """Measure the output edge that the input edge starting at `start` causes."""
    keep = _window(wave, start, stop)
    time = wave.time[keep]
    output = wave.output[keep]

    # Both ends of the window must sit at the DC levels of their states
    before, after = (levels.low, levels.high) if output_rising else (levels.high, levels.low)
    if abs(output[0] - before) > SETTLED * vdd:
        raise MeasureError(f"output starts at {output[0]:.4g} V, not within {SETTLED:.0%} of "
                           f"its level {before:.4g} V")
    if abs(output[-1] - after) > SETTLED * vdd:
        raise MeasureError(f"output has not settled: {output[-1]:.4g} V at {time[-1]:.6g} s, "
                           f"not within {SETTLED:.0%} of its level {after:.4g} V")

    input_middle = crossing(time, wave.input[keep], DELAY_THRESHOLD * vdd, input_rising)
    output_middle = crossing(time, output, DELAY_THRESHOLD * vdd, output_rising)
    first, second = (SLEW_LOW, SLEW_HIGH) if output_rising else (SLEW_HIGH, SLEW_LOW)
    first_time = crossing(time, output, first * vdd, output_rising)
    second_time = crossing(time, output, second * vdd, output_rising, after=first_time)

    # Leakage of the old input state until the input's mid point, then of the
    # new. Liberty keys leakage by the input, and a pseudo-NMOS load charging
    # its output would otherwise be counted as static current up to the
    # output's mid point.
    supply = integral(time, -wave.supply_current[keep]) * vdd
    leakage = vdd * (leakage_before * (input_middle - time[0])
                     + leakage_after * (time[-1] - input_middle))
    charge = integral(time, -wave.input_current[keep])
    if not input_rising:
        charge = -charge

    return Edge(output_rising, output_middle - input_middle, second_time - first_time,
                supply - leakage, charge)


def point_edges(rise: Waveform, fall: Waveform, vdd: float, inverting: bool, start: float,
                leakage_low: float, leakage_high: float, levels: Levels) -> tuple[Edge, Edge]:
    """The edges of the input's rise and of its fall, each from its own waveform."""

    # Leakage is indexed by the input state
    first = edge(rise, vdd, True, not inverting, start, float(rise.time[-1]),
                 leakage_low, leakage_high, levels)
    second = edge(fall, vdd, False, inverting, start, float(fall.time[-1]),
                  leakage_high, leakage_low, levels)
    return first, second


def internal_energy(edge_result: Edge, load: float, vdd: float) -> float:
    """Energy the cell uses on an output edge, less the load's C V^2 where the supply charges it."""
    if edge_result.output_rising:
        return edge_result.supply_energy - load * vdd * vdd
    return edge_result.supply_energy
