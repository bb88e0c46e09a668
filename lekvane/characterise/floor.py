# ----------------------------------------------------------------------------
# floor.py    Supply floor of a slice from chain sweeps
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from lekvane import spice

STAGES   = 31
SECTIONS = ("tt", "sf", "fs")
SHARE    = 0.10

# Temperatures of the load study (C), swept beside those of the corners
TEMPS = (-40.0, 27.0, 125.0)

# Supply sweep (V)
START = 0.050
STOP  = 0.600
STEP  = 0.005

SUPPLY = "vdd"
SCALE  = "v-sweep"

# Chains by the level of their first input
LOW_CHAIN  = "lo"
HIGH_CHAIN = "hi"

# Whether a stage inverts its input
LOGIC = {"inv": True, "buf": False}

PORTS      = ("a", "y", "vdd", "vss")
PLAIN_NAME = re.compile(r"[A-Za-z_][\w]*")


class FloorError(ValueError):
    pass


def nodes(chain: str) -> list[str]:
    return [f"{chain}{stage}" for stage in range(1, STAGES + 1)]


VECTORS = nodes(LOW_CHAIN) + nodes(HIGH_CHAIN)


def sweep_points() -> np.ndarray:
    count = round((STOP - START) / STEP) + 1
    return START + STEP * np.arange(count)


def levels(logic: str) -> tuple[list[bool], list[bool]]:
    """Expected stage outputs of the two chains, True for the VDD rail."""
    if logic not in LOGIC:
        raise FloorError(f"logic {logic!r} is not one of {', '.join(LOGIC)}")

    def chain(first: bool) -> list[bool]:
        return [first != (LOGIC[logic] and stage % 2 == 1) for stage in range(1, STAGES + 1)]

    return chain(False), chain(True)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def file_name(section: str, temp: float) -> str:
    return f"floor_{section}_{temp:g}C.txt"


def _temperatures(temps) -> list[float]:
    try:
        found = [float(temp) for temp in temps]
    except (TypeError, ValueError):
        raise FloorError(f"temperatures {temps!r} are not numbers") from None
    if not found:
        raise FloorError("no temperature was given")
    if not all(math.isfinite(temp) for temp in found):
        raise FloorError(f"temperatures {found} are not all finite")
    return found


def _check_netlist(cell: str, netlist: Path) -> None:
    try:
        text = netlist.read_text(errors="replace")
    except OSError as error:
        raise FloorError(f"netlist of {cell} cannot be read ({error})") from None

    lines = [line.split() for _, line in spice.logical_lines(text)]

    for words in lines:
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        ports = [word for word in words[2:] if word and "=" not in word]
        if tuple(port.lower() for port in ports) != PORTS:
            raise FloorError(f"{netlist}: {cell} has ports {' '.join(ports)}, "
                             f"not {' '.join(PORTS).upper()}")
        return
    raise FloorError(f"{netlist} holds no .subckt {cell}")


def chain_deck(cell: str, netlist: Path, logic: str, section: str, temps: list[float],
               pdk_root=None) -> tuple[str, list[str]]:
    if not PLAIN_NAME.fullmatch(cell or ""):
        raise FloorError(f"cell name {cell!r} is not a plain SPICE name")
    levels(logic)
    temps = _temperatures(temps)
    netlist = Path(netlist).resolve()
    if any(character.isspace() for character in str(netlist)):
        raise FloorError(f"netlist path {str(netlist)!r} holds a space, which .include "
                         "cannot take")
    _check_netlist(cell, netlist)

    # Two temperatures that print alike would write one file
    names = [file_name(section, temp) for temp in temps]
    if len(set(names)) != len(names):
        raise FloorError(f"temperatures {temps} repeat")

    lines = [
        f"* {cell} supply floor chains, {section}",
        spice.header(section, temps[0], pdk_root).rstrip(),
        f".include {netlist}",
        "",
        f"{SUPPLY} vdd 0 {STOP:g}",
    ]

    # Chains
    for chain, tie in ((LOW_CHAIN, "0"), (HIGH_CHAIN, "vdd")):
        driver = tie
        for node in nodes(chain):
            lines.append(f"x{node} {driver} {node} vdd 0 {cell}")
            driver = node

    # Sweeps
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temp, name in zip(temps, names):
        lines += [f"option temp={temp:g}",
                  f"dc {SUPPLY} {START:g} {STOP:g} {STEP:g}",
                  f"wrdata {name} {' '.join(VECTORS)}"]
    lines += [".endc", ".end"]

    return "\n".join(lines) + "\n", names


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def read_sweep(path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    path = Path(path)
    lines = spice.wrdata_lines(path, "sweep", FloorError)
    header = [name.lower() for name in lines[0]]
    if header[:1] != [SCALE] or header[1:] != VECTORS:
        missing = [name for name in VECTORS if name not in header]
        raise FloorError(f"sweep {path} does not name {SCALE} and the {len(VECTORS)} stage "
                         f"outputs in order (header {' '.join(lines[0][:4])} ..., "
                         f"{len(missing)} outputs missing)")
    if len(lines) < 2:
        raise FloorError(f"sweep {path} has a header and no data")

    table = spice.wrdata_rows(path, lines, "sweep", FloorError)
    columns = {name: table[:, index + 1] for index, name in enumerate(VECTORS)}
    return table[:, 0], columns


# ----------------------------------------------------------------------------
# Floor
# ----------------------------------------------------------------------------

def _outputs(values, name: str, points: int) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FloorError(f"{name} are not numbers") from None
    if array.ndim != 2 or array.shape[0] != points or array.shape[1] == 0:
        raise FloorError(f"{name} have shape {array.shape}, not {points} supplies by stages")
    if not np.all(np.isfinite(array)):
        raise FloorError(f"{name} hold a value that is not finite")
    return array


def _expected(values, name: str, stages: int) -> np.ndarray:
    values = list(values)
    if len(values) != stages or not all(isinstance(value, (bool, np.bool_)) for value in values):
        raise FloorError(f"{name} must be {stages} levels of True (VDD) or False (VSS)")
    return np.array(values, dtype=bool)


def _holds(outputs: np.ndarray, expected: np.ndarray, supplies: np.ndarray,
           share: float) -> np.ndarray:
    """Per supply and stage, whether the output lies within the share of its rail."""
    column = supplies[:, None]
    return np.where(expected, outputs >= (1 - share) * column, outputs <= share * column)


def floor_from_sweep(supplies, outputs_low, outputs_high, expected_low, expected_high,
                     share: float = SHARE) -> float:
    try:
        supplies = np.asarray(supplies, dtype=float)
    except (TypeError, ValueError):
        raise FloorError("supplies are not numbers") from None
    if supplies.ndim != 1 or supplies.size == 0:
        raise FloorError("the sweep holds no supplies")
    if not np.all(np.isfinite(supplies)) or np.any(supplies <= 0):
        raise FloorError("supplies must be finite and above 0 V")
    if np.any(np.diff(supplies) <= 0):
        raise FloorError("supplies must rise strictly, without repeats")
    if not (isinstance(share, (int, float)) and 0 < share < 0.5):
        raise FloorError(f"share {share!r} must lie between 0 and 0.5")

    points = supplies.size
    low = _outputs(outputs_low, "outputs of the low-input chain", points)
    high = _outputs(outputs_high, "outputs of the high-input chain", points)
    expected_low = _expected(expected_low, "expected levels of the low-input chain", low.shape[1])
    expected_high = _expected(expected_high, "expected levels of the high-input chain",
                              high.shape[1])

    holds = np.concatenate([_holds(low, expected_low, supplies, share),
                            _holds(high, expected_high, supplies, share)], axis=1)
    passes = holds.all(axis=1)

    if not passes[-1]:
        stage = int(np.flatnonzero(~holds[-1])[0])
        chain, index = ("low", stage) if stage < low.shape[1] else ("high", stage - low.shape[1])
        raise FloorError(f"no floor up to {supplies[-1]:.3f} V: stage {index + 1} of the "
                         f"{chain}-input chain is outside {share:.0%} of its rail there")

    # A chain that already holds at the lowest supply means the sweep does not
    # reach the floor, and that supply must not be reported as measured.
    if passes[0]:
        raise FloorError(f"floor lies below the sweep: the chains hold their levels at "
                         f"{supplies[0]:.3f} V already")

    last_failure = int(np.flatnonzero(~passes)[-1])
    return float(supplies[last_failure + 1])


# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------

def _check_temperatures(output: str, temps: list[float], folder: Path) -> None:
    found = spice.analysis_temperatures(output, folder, FloorError)
    if len(found) != len(temps) or any(abs(a - b) > 1e-3 for a, b in zip(found, temps)):
        raise FloorError(f"ngspice in {folder} ran its analyses at {found} C, not {temps} C")


def job(cell: str, netlist: Path, logic: str, section: str, temps: list[float], folder: Path,
        pdk_root=None) -> dict[float, float]:
    deck, names = chain_deck(cell, netlist, logic, section, temps, pdk_root)
    temps = _temperatures(temps)
    folder = Path(folder)
    expected_low, expected_high = levels(logic)

    # Sweeps left by an earlier run would be read as this run's if ngspice
    # stopped before writing them, so they are removed first.
    for name in names:
        (folder / name).unlink(missing_ok=True)

    spice.run(deck, folder)
    _check_temperatures((folder / spice.OUTPUT).read_text(errors="replace"), temps, folder)

    grid = sweep_points()
    floors = {}
    for temp, name in zip(temps, names):
        supplies, columns = read_sweep(folder / name)
        if supplies.shape != grid.shape or not np.allclose(supplies, grid, rtol=0, atol=1e-6):
            raise FloorError(f"{folder / name} does not sweep {START:g} to {STOP:g} V "
                             f"in {STEP * 1000:g} mV steps")
        try:
            floors[temp] = floor_from_sweep(
                supplies,
                np.column_stack([columns[node] for node in nodes(LOW_CHAIN)]),
                np.column_stack([columns[node] for node in nodes(HIGH_CHAIN)]),
                expected_low, expected_high)
        except FloorError as error:
            raise FloorError(f"{cell} at {section}, {temp:g} C: {error}") from None
    return floors


# ----------------------------------------------------------------------------
# Supply check
# ----------------------------------------------------------------------------

def floors_above(floors: dict[tuple[str, float], float], vdd: float, temp: float,
                 cell: str | None = None) -> list[tuple[str, float]]:
    """Sections whose floor at the temperature lies above the supply, the highest first."""
    where = f"{cell}: " if cell else ""
    missing = [section for section in SECTIONS if (section, temp) not in floors]
    if missing:
        raise FloorError(f"{where}no {', '.join(missing)} floor at {temp:g} C")
    if isinstance(vdd, bool) or not (isinstance(vdd, (int, float)) and math.isfinite(vdd)
                                     and vdd > 0):
        raise FloorError(f"{where}supply {vdd!r} is not a finite voltage above 0")

    found = {}
    for section in SECTIONS:
        floor = floors[(section, temp)]
        if isinstance(floor, bool) or not (isinstance(floor, (int, float))
                                           and math.isfinite(floor) and floor > 0):
            raise FloorError(f"{where}{section} floor {floor!r} at {temp:g} C is not a "
                             "finite voltage above 0")
        found[section] = float(floor)

    below = sorted((section for section in SECTIONS if vdd < found[section]),
                   key=lambda section: -found[section])
    return [(section, found[section]) for section in below]


def check_supply(floors: dict[tuple[str, float], float], vdd: float, temp: float,
                 cell: str | None = None) -> None:
    below = floors_above(floors, vdd, temp, cell)
    if below:
        where = f"{cell}: " if cell else ""
        floors_text = ", ".join(f"{section} {value:.3f} V" for section, value in below)
        raise FloorError(f"{where}supply {vdd:.3f} V at {temp:g} C is below the floor "
                         f"({floors_text})")
