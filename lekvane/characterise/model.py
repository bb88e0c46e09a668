# ----------------------------------------------------------------------------
# model.py    Corners and characterisation results
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lekvane.limits.toml"

# Grid point of the datasheets, the Verilog delays and the pin capacitance,
# by slew and load index
MIDDLE = (2, 2)

# Thresholds of every table, as shares of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8

SECTIONS = ("tt", "ss", "ff", "sf", "fs")

# Skewed sections by the device they speed up, as the device study measures
# them at every temperature
DIRECTIONS = {"sf": "n-fast", "fs": "p-fast"}


def named(section: str) -> str:
    """A section with its direction, as "sf (n-fast)"."""
    return f"{section} ({DIRECTIONS[section]})" if section in DIRECTIONS else section


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path: Path = LIMITS) -> tuple[Corner, ...]:
    """Liberty corners of the specification's locked limits file."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ModelError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None

    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]),
                            float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: corner {entry!r} lacks a name, process, vdd or temp "
                             f"({error})") from None
        if corner.process not in SECTIONS:
            raise ModelError(f"{path}: corner {corner.name} names process {corner.process!r}")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise ModelError(f"{path}: corner {corner.name} has no finite supply and temperature")
        found.append(corner)
    if not found:
        raise ModelError(f"{path}: no [[corner]] entries")
    return tuple(found)


# ----------------------------------------------------------------------------
# Results, in SI units (s, F, J, W, V)
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """Values by input slew (rows) and output load (columns)."""

    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self):
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads)
                                                      for row in self.values):
            raise ModelError(f"table of {len(self.values)} rows does not fit "
                             f"{len(self.slews)} slews by {len(self.loads)} loads")
        if not all(math.isfinite(value) for row in self.values for value in row):
            raise ModelError("table holds a value that is not a finite number")

    def at(self, slew_index: int, load_index: int) -> float:
        return self.values[slew_index][load_index]


@dataclass(frozen=True)
class Arc:
    """Timing and internal energy of one input to one output."""

    related: str
    output: str
    sense: str                 # positive_unate or negative_unate
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_energy: Table         # internal energy of an output rise
    fall_energy: Table         # internal energy of an output fall


@dataclass(frozen=True)
class Pin:
    name: str
    rise_capacitance: float
    fall_capacitance: float

    @property
    def capacitance(self) -> float:
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass(frozen=True)
class Levels:
    """DC output levels (V) of the low and the high output state."""

    low: float
    high: float


@dataclass(frozen=True)
class LeftOut:
    """A cell left out of a corner, with the highest chain floor above its supply."""

    cell: str
    corner: Corner
    section: str
    floor: float               # V, at the corner's temperature


@dataclass(frozen=True)
class Result:
    """One cell characterised at one corner."""

    cell: str
    corner: Corner
    area: float                # um2
    function: str              # Liberty function of the output, such as "(!A)"
    style: str                 # cmos or pseudo
    inputs: tuple[Pin, ...]
    leakage: dict[str, float]  # Liberty when condition to leakage power
    levels: Levels
    arcs: tuple[Arc, ...]
    floor: dict[str, float]    # model section to chain floor (V) at the corner's temperature
    study_floor: dict[tuple[str, float], float]   # (section, study temperature) to floor (V)
    netlist: str               # extracted netlist, relative to the project root

    @property
    def cell_leakage(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage)
