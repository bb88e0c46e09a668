# ----------------------------------------------------------------------------
# floor.py    Supply floor of a slice by bisection on chains
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from lekvane import spice

STAGES   = 31
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
SHARE    = 0.10

# Temperatures of the datasheet's floor table (C), the spread study's, searched
# beside those of the corners
TEMPS = (-40.0, 27.0, 125.0)

# Bracket and grid of the supply search (V)
BOTTOM = 0.050
TOP    = 0.600
STEP   = 0.005

SUPPLY = "vdd"

# Columns of a probe file. wrdata writes the scale of an operating point, the
# supply node, ahead of the vectors it is given.
COLUMNS = ("vdd", f"v({SUPPLY})")

# Chains by the level of their first input
LOW_CHAIN  = "lo"
HIGH_CHAIN = "hi"

# Whether a stage inverts its input
LOGIC = {"inv": True, "buf": False}

PORTS      = ("a", "y", "vdd", "vss")
PLAIN_NAME = re.compile(r"[A-Za-z_][\w]*")

# A probe's supply read back must lie this close to its grid supply (V)
ON_GRID = 1e-6

# Newton starts each operating point from every stage output at its expected
# rail, with the upper rail at the middle of the bracket. A stage draws no DC
# input current, so the chain has one operating point at each supply and the
# start moves none. Started from 0 V, a pseudo-NMOS chain needed gmin
# stepping at most supplies, and its floor jobs took half as long again.
GUESS = round((BOTTOM + TOP) / 2, 6)


class FloorError(ValueError):
    pass


class NoFloor(FloorError):
    """The chains fail at the top of the bracket."""


def nodes(chain: str) -> list[str]:
    return [f"{chain}{stage}" for stage in range(1, STAGES + 1)]


VECTORS = nodes(LOW_CHAIN) + nodes(HIGH_CHAIN)


def grid() -> list[float]:
    count = round((TOP - BOTTOM) / STEP) + 1
    return [round(BOTTOM + STEP * index, 6) for index in range(count)]


def levels(logic: str) -> tuple[list[bool], list[bool]]:
    """Expected stage outputs of the two chains, True for the VDD rail."""
    if logic not in LOGIC:
        raise FloorError(f"logic {logic!r} is not one of {', '.join(LOGIC)}")

    def chain(first: bool) -> list[bool]:
        return [first != (LOGIC[logic] and stage % 2 == 1) for stage in range(1, STAGES + 1)]

    return chain(False), chain(True)


# ----------------------------------------------------------------------------
# Levels at one supply
# ----------------------------------------------------------------------------

def _outputs(values, name: str, stages: int) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FloorError(f"{name} are not numbers") from None
    if array.shape != (stages,) or stages == 0:
        raise FloorError(f"{name} have shape {array.shape}, not {stages} stages")
    if not np.all(np.isfinite(array)):
        raise FloorError(f"{name} hold a value that is not finite")
    return array


def _expected(values, name: str) -> np.ndarray:
    values = list(values)
    if not values or not all(isinstance(value, (bool, np.bool_)) for value in values):
        raise FloorError(f"{name} must be levels of True (VDD) or False (VSS)")
    return np.array(values, dtype=bool)


def failure(supply, outputs_low, outputs_high, expected_low, expected_high,
            share: float = SHARE) -> str | None:
    """The first stage outside its share of the rail at one supply, or None if the
    chains hold every level there."""
    if isinstance(supply, bool) or not (isinstance(supply, (int, float, np.floating))
                                        and math.isfinite(supply) and supply > 0):
        raise FloorError(f"supply {supply!r} is not a finite voltage above 0")
    if isinstance(share, bool) or not (isinstance(share, (int, float)) and 0 < share < 0.5):
        raise FloorError(f"share {share!r} must lie between 0 and 0.5")

    expected_low = _expected(expected_low, "expected levels of the low-input chain")
    expected_high = _expected(expected_high, "expected levels of the high-input chain")
    low = _outputs(outputs_low, "outputs of the low-input chain", expected_low.size)
    high = _outputs(outputs_high, "outputs of the high-input chain", expected_high.size)

    for chain, outputs, expected in (("low", low, expected_low), ("high", high, expected_high)):
        holds = np.where(expected, outputs >= (1 - share) * supply, outputs <= share * supply)
        if not holds.all():
            stage = int(np.flatnonzero(~holds)[0]) + 1
            return (f"stage {stage} of the {chain}-input chain is outside {share:.0%} of its "
                    "rail")
    return None


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

# The search checks its bracket, then halves the gap between a supply at
# which the chains fail and one at which they hold down to one grid step.
# What it can claim is that the floor holds, the grid supply below it fails,
# and every supply it probed holds above the floor and fails below it. That
# is the lowest supply above which every grid supply holds, as a sweep of the
# whole grid would find it, when the chains change from failing to holding
# once in the bracket. A failing stretch above the floor that falls between
# the probes is not seen, and the floor is then too low.

def search(judge, supplies) -> float:
    """Floor on a rising grid of supplies, where judge(supply) is None when the chains
    hold at that supply and otherwise says why not."""
    supplies = list(supplies)
    if len(supplies) < 2 or any(later <= earlier
                                for earlier, later in zip(supplies, supplies[1:])):
        raise FloorError("the bracket must hold two or more supplies, rising strictly")

    reason = judge(supplies[-1])
    if reason is not None:
        raise NoFloor(f"no floor up to {supplies[-1]:.3f} V: {reason} there")
    if judge(supplies[0]) is None:
        raise FloorError(f"floor lies below the bracket: the chains hold their levels at "
                         f"{supplies[0]:.3f} V already")

    failing, holding = 0, len(supplies) - 1
    while holding - failing > 1:
        middle = (failing + holding) // 2
        if judge(supplies[middle]) is None:
            holding = middle
        else:
            failing = middle
    return supplies[holding]


def floor_from_probes(probes, expected_low, expected_high, share: float = SHARE) -> float:
    """Floor from the operating points that ngspice probed, in order, each a supply and
    the outputs of both chains. The search is run again on them, so every probe must be
    the supply it would take next."""
    probes = list(probes)
    taken = 0

    def judge(supply: float) -> str | None:
        nonlocal taken
        if taken == len(probes):
            raise FloorError(f"ngspice stopped after {taken} supplies, where the bisection "
                             f"probes {supply:.3f} V next")
        found, low, high = probes[taken]
        taken += 1
        number = isinstance(found, (int, float)) and not isinstance(found, bool)
        if not (number and abs(found - supply) <= ON_GRID):
            text = f"{found:.4f}" if number else repr(found)
            raise FloorError(f"supply {taken} that ngspice probed is {text} V, where the "
                             f"bisection probes {supply:.3f} V")
        return failure(found, low, high, expected_low, expected_high, share)

    floor = search(judge, grid())
    if taken != len(probes):
        raise FloorError(f"ngspice probed {len(probes)} supplies, the bisection {taken}")
    return floor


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


def _probe(name: str, supply: str, logic: str, indent: str) -> list[str]:
    """Control lines that take the operating point at a supply, append it to the probe
    file and count the stages outside their band in the vector fails."""
    low, high = levels(logic)
    rail = COLUMNS[1]

    # A control line takes < and > as redirection, so the tests are lt and gt
    terms = [f"({node} lt {1 - SHARE!r} * {rail})" if level else f"({node} gt {SHARE!r} * {rail})"
             for node, level in zip(VECTORS, low + high)]

    lines = [f"alter {SUPPLY} dc {supply}", "op", f"wrdata {name} {rail} {' '.join(VECTORS)}"]
    for start in range(0, len(terms), 8):
        head = "fails + " if start else ""
        lines.append(f"let fails = {head}{' + '.join(terms[start:start + 8])}")
    return [indent + line for line in lines]


def _search_lines(name: str, logic: str) -> list[str]:
    """Bracket check and bisection in the .control block, probing the supplies in the
    order that search() takes them."""
    top = len(grid()) - 1
    lines = _probe(name, f"{TOP:g}", logic, "")
    lines += ["if fails eq 0"]
    lines += _probe(name, f"{BOTTOM:g}", logic, "  ")
    lines += [
        "  if fails gt 0",
        "    set failing = 0",
        f"    set holding = {top}",
        "    while $holding - $failing gt 1",
        "      let middle = floor(($failing + $holding) / 2)",
        '      set middle = "$&middle"',
        f"      let supply = {BOTTOM:g} + {STEP:g} * $middle",
    ]
    lines += _probe(name, "$&supply", logic, "      ")
    lines += [
        "      if fails eq 0",
        '        set holding = "$middle"',
        "      else",
        '        set failing = "$middle"',
        "      end",
        "    end",
        "  end",
        "end",
    ]
    return lines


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
        f"{SUPPLY} vdd 0 {TOP:g}",
    ]

    # Chains
    for chain, tie in ((LOW_CHAIN, "0"), (HIGH_CHAIN, "vdd")):
        driver = tie
        for node in nodes(chain):
            lines.append(f"x{node} {driver} {node} vdd 0 {cell}")
            driver = node

    low, high = levels(logic)
    guesses = [f"v({node})={GUESS if level else 0:g}" for node, level in zip(VECTORS, low + high)]
    for start in range(0, len(guesses), 8):
        lines.append(".nodeset " + " ".join(guesses[start:start + 8]))

    # Searches, each probe appended to the file of its temperature. Only the
    # probed nodes are kept, because with every node of the chain in the plot
    # the level tests and the write of one probe took about 0.35 s (chains of
    # lekvane__pninv_6_t16).
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set appendwrite", f"save {SUPPLY} {' '.join(VECTORS)}"]
    for temp, name in zip(temps, names):
        lines += [f"option temp={temp:g}"] + _search_lines(name, logic)
    lines += [".endc", ".end"]

    return "\n".join(lines) + "\n", names


# ----------------------------------------------------------------------------
# Probe files
# ----------------------------------------------------------------------------

def read_probes(path) -> list[tuple[float, np.ndarray, np.ndarray]]:
    """Operating points of a probe file in the order taken, each a header line and a row."""
    path = Path(path)
    lines = spice.wrdata_lines(path, "probe file", FloorError)
    header = [COLUMNS[0], COLUMNS[1]] + VECTORS
    if len(lines) % 2:
        raise FloorError(f"probe file {path} holds {len(lines)} lines, not a header and a row "
                         "for each probe")

    probes = []
    for index in range(0, len(lines), 2):
        number = index // 2 + 1
        names = [name.lower() for name in lines[index]]
        if names != header:
            raise FloorError(f"probe {number} of {path} does not name {' '.join(COLUMNS)} and "
                             f"the {len(VECTORS)} stage outputs in order (header "
                             f"{' '.join(lines[index][:4])} ...)")
        row = spice.wrdata_rows(path, [lines[index], lines[index + 1]], f"probe {number} of",
                                FloorError)[0]
        probes.append((float(row[1]), row[2:2 + STAGES], row[2 + STAGES:]))
    return probes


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

    # Probe files are appended to, and one left by an earlier run would also
    # be read as this run's if ngspice stopped before writing, so they are
    # removed first.
    for name in names:
        (folder / name).unlink(missing_ok=True)

    spice.run(deck, folder)
    probes = {temp: read_probes(folder / name) for temp, name in zip(temps, names)}
    _check_temperatures((folder / spice.OUTPUT).read_text(errors="replace"),
                        [temp for temp in temps for _ in probes[temp]], folder)

    floors = {}
    for temp in temps:
        try:
            floors[temp] = floor_from_probes(probes[temp], expected_low, expected_high)
        except FloorError as error:
            raise type(error)(f"{cell} at {section}, {temp:g} C: {error}") from None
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
