# ----------------------------------------------------------------------------
# cells/__init__.py    Circuit descriptions of the slices
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from lekvane.tech import devices
from lekvane.tech.frame import DEFAULT_TRACKS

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
    pull-up is a load that is always on, its gate on VSS.
    """

    index: int
    input: str
    output: str
    drive: int
    style: str
    pull_down: Transistor
    pull_up: Transistor

    @property
    def transistors(self) -> tuple[Transistor, Transistor]:
        return (self.pull_down, self.pull_up)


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


def pseudo_stage(index: int, input: str, output: str, drive: int) -> Stage:
    """The CMOS unit's pull-down under the load of the pseudo-NMOS load study."""
    pull_down = cmos_stage(index, input, output, drive).pull_down
    load = devices.LOAD
    pull_up = Transistor(
        name=f"MP{index}",
        model=devices.PFET,
        drain=output,
        gate="VSS",
        source="VDD",
        body="VDD",
        width=load["width"],
        length=load["length"],
        fingers=drive,
    )
    return Stage(index, input, output, drive, "pseudo", pull_down, pull_up)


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
