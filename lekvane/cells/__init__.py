# ----------------------------------------------------------------------------
# cells/__init__.py    Circuit descriptions of the slices
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

from lekvane.tech import devices
from lekvane.tech.frame import DEFAULT_TRACKS
from lekvane.tech.rules import RULES

STYLES = ("cmos", "pseudo")
FUNCTIONS = ("inv", "buf", "clkbuf")
PORTS = ("A", "Y", "VDD", "VSS")


class CellError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Devices and stages
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int


@dataclass(frozen=True)
class Stage:
    """One inverting stage: a pull-down and a pull-up sharing the output.

    In a CMOS stage both gates take the input. In a pseudo-NMOS stage the
    pull-up is a load that is always on, its gate on VSS. Its pull_up is then
    one load finger, and pull_up.fingers stacks of `series` such fingers lie
    in parallel between the output and VDD.
    """

    index: int
    input: str
    output: str
    drive: int
    style: str
    pull_down: Transistor
    pull_up: Transistor
    series: int = 1

    @property
    def pull_ups(self) -> tuple[Transistor, ...]:
        """Pull-up devices as the netlist holds them, each stack with inner nodes of its own."""
        if self.series == 1:
            return (self.pull_up,)
        found = []
        for stack in range(self.pull_up.fingers):
            inner = [f"s{self.index}_{stack}_{k}" for k in range(1, self.series)]
            nodes = [self.output, *inner, self.pull_up.source]
            for k in range(self.series):
                found.append(replace(self.pull_up, name=f"{self.pull_up.name}_{stack}_{k}",
                                     drain=nodes[k], source=nodes[k + 1], fingers=1))
        return tuple(found)

    @property
    def transistors(self) -> tuple[Transistor, ...]:
        return (self.pull_down, *self.pull_ups)


def cmos_stage(index: int, input: str, output: str, drive: int) -> Stage:
    unit = devices.UNIT
    pull_down = Transistor(
        name=f"MN{index}",
        model=devices.NFET_LVT,
        drain=output,
        gate=input,
        source="VSS",
        body="VSS",
        width=unit["n_width"],
        length=unit["n_length"],
        fingers=unit["n_fingers"] * drive,
    )
    pull_up = Transistor(
        name=f"MP{index}",
        model=devices.PFET,
        drain=output,
        gate=input,
        source="VDD",
        body="VDD",
        width=unit["p_width"],
        length=unit["p_length"],
        fingers=unit["p_fingers"] * drive,
    )
    return Stage(index, input, output, drive, "cmos", pull_down, pull_up)


# ----------------------------------------------------------------------------
# Pseudo-NMOS stage
# ----------------------------------------------------------------------------

PULL_DOWN_MODELS = (devices.NFET, devices.NFET_LVT)
PSEUDO_COUNTS    = ("down_fingers", "load_series")
PSEUDO_WIDTHS    = ("down_width", "load_width")
PSEUDO_LENGTHS   = ("down_length", "load_length")
PSEUDO_KEYS      = ("down_model", *PSEUDO_COUNTS, *PSEUDO_WIDTHS, *PSEUDO_LENGTHS)


def check_pseudo(description: dict) -> None:
    """Refuse a pseudo-NMOS description with a missing, unknown or garbled entry."""
    if not isinstance(description, dict):
        raise CellError(f"a pseudo-NMOS description must be a dict, got {description!r}")
    missing = [key for key in PSEUDO_KEYS if key not in description]
    unknown = [key for key in description if key not in PSEUDO_KEYS]
    if missing or unknown:
        raise CellError(f"pseudo-NMOS description: missing {missing or 'nothing'}, "
                        f"unknown {unknown or 'nothing'}")

    model = description["down_model"]
    if model not in PULL_DOWN_MODELS:
        raise CellError(f"pseudo-NMOS pull-down model must be one of "
                        f"{', '.join(PULL_DOWN_MODELS)}, got {model!r}")
    for key in PSEUDO_COUNTS:
        value = description[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise CellError(f"pseudo-NMOS {key} must be a whole number of 1 or more, "
                            f"got {value!r}")
    least = {**dict.fromkeys(PSEUDO_WIDTHS, RULES["diff/tap.2"]),
             **dict.fromkeys(PSEUDO_LENGTHS, RULES["poly.1a"])}
    for key, limit in least.items():
        value = description[key]
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not (number and math.isfinite(value) and value >= limit - 1e-9):
            raise CellError(f"pseudo-NMOS {key} must be a number of at least {limit} um, "
                            f"got {value!r}")


def pseudo_stage(index: int, input: str, output: str, drive: int,
                 description: dict | None = None) -> Stage:
    """Pull-down and stacked load of devices.PSEUDO, or of the description given."""
    description = devices.PSEUDO if description is None else description
    check_pseudo(description)
    pull_down = Transistor(
        name=f"MN{index}",
        model=description["down_model"],
        drain=output,
        gate=input,
        source="VSS",
        body="VSS",
        width=description["down_width"],
        length=description["down_length"],
        fingers=description["down_fingers"] * drive,
    )
    pull_up = Transistor(
        name=f"MP{index}",
        model=devices.PFET,
        drain=output,
        gate="VSS",
        source="VDD",
        body="VDD",
        width=description["load_width"],
        length=description["load_length"],
        fingers=drive,
    )
    return Stage(index, input, output, drive, "pseudo", pull_down, pull_up,
                 description["load_series"])


STAGE = {"cmos": cmos_stage, "pseudo": pseudo_stage}


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    style: str
    drive: int
    stages: tuple[Stage, ...]
    tracks: int = DEFAULT_TRACKS
    ports: tuple[str, ...] = field(default=PORTS)

    @property
    def transistors(self) -> list[Transistor]:
        return [device for stage in self.stages for device in stage.transistors]

    @property
    def inverting(self) -> bool:
        return self.function == "inv"

    @property
    def logic(self) -> str:
        return "!A" if self.inverting else "A"


def cell_name(function: str, drive: int, style: str = "cmos",
              tracks: int = DEFAULT_TRACKS) -> str:
    prefix = {"cmos": "", "pseudo": "pn"}[style]
    pitch = "" if tracks == DEFAULT_TRACKS else f"_t{tracks}"
    return f"lekvane__{prefix}{function}_{drive}{pitch}"


def make_cell(function: str, drive: int, style: str = "cmos",
              tracks: int = DEFAULT_TRACKS, name: str | None = None) -> Cell:
    if style not in STYLES:
        raise CellError(f"style must be one of {', '.join(STYLES)}, got {style!r}")
    if function not in FUNCTIONS:
        raise CellError(f"function must be one of {', '.join(FUNCTIONS)}, got {function!r}")
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise CellError(f"drive must be a whole number of 1 or more, got {drive!r}")
    if style == "pseudo" and function != "inv":
        raise CellError(f"function of the pseudo style must be inv, got {function!r}")

    if function == "inv":
        stages = (STAGE[style](0, "A", "Y", drive),)
    else:
        # A buffer's first stage is a quarter of the output drive, and at
        # least drive 1. A clock buffer has the same two stages. Its rise and
        # fall delays match where both stages see one fanout, at every corner
        # of the library, and its datasheet states that load.
        first = max(1, drive // 4)
        stages = (cmos_stage(0, "A", "mid", first), cmos_stage(1, "mid", "Y", drive))

    return Cell(
        name=name or cell_name(function, drive, style, tracks),
        function=function,
        style=style,
        drive=drive,
        stages=stages,
        tracks=tracks,
    )


# ----------------------------------------------------------------------------
# Shipped library
# ----------------------------------------------------------------------------

def library() -> list[Cell]:
    return [
        make_cell("inv", 1),
        make_cell("inv", 4),
        make_cell("buf", 2),
        make_cell("clkbuf", 8),
        make_cell("inv", 1, "pseudo"),
        make_cell("inv", 2, "pseudo"),
        make_cell("inv", 2),
        make_cell("inv", 8),
        make_cell("buf", 4),
        make_cell("clkbuf", 16),
    ]


# Slices at other pitches and drives that the library does not ship, drawn
# and signed off so that the generator's scaling and its inner tap columns
# are checked on every build. The 11-track slices also make up a column.
def column_t11() -> list[Cell]:
    return [
        make_cell("inv", 3, tracks=11),
        make_cell("inv", 3, "pseudo", tracks=11),
    ]


def pitch_checks() -> list[Cell]:
    return [
        make_cell("inv", 3, tracks=9),
        make_cell("inv", 20, tracks=16),
        make_cell("inv", 3, "pseudo", tracks=9),
        make_cell("inv", 6, "pseudo", tracks=16),
        *column_t11(),
    ]
