# ----------------------------------------------------------------------------
# build.py    Library build and the slice command
# ----------------------------------------------------------------------------

import argparse
import functools
import json
import math
import runpy
import shutil
import sys
import tempfile
import time
from pathlib import Path

from lekvane.extract import signoff_extract
from lekvane.cells import CellError, STYLES, make_cell, library, pitch_checks, Cell
from lekvane.characterise import floor
from lekvane.characterise.floor import FloorError
from lekvane.characterise.gate import GateError, stage_resistance
from lekvane.characterise.kit import KitError
from lekvane.characterise.measure import MeasureError
from lekvane.characterise.model import Corner, named
from lekvane.characterise.run import CharacteriseError, Progress, workers
from lekvane.spice import SpiceError
from lekvane.layout import column
from lekvane.layout.slice import LayoutError, draw, place
from lekvane.tech.frame import DEFAULT_TRACKS, MET1_PITCH, MIN_TRACKS, FrameError, tracks_for
from lekvane.views.datasheet import DatasheetError
from lekvane.views.kit import KitPageError
from lekvane.views.lef import LefError
from lekvane.views.liberty import LibertyError
from lekvane.views.verilog import VerilogError

ViewError = (column.ColumnError, DatasheetError, GateError, KitPageError, LefError,
             LibertyError, VerilogError)

KNOWN_STYLES = ("cmos", "pseudo")


class ArgumentError(ValueError):
    pass


class ModelsError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

# Tallest slice: the frame is signed off on every run up to 16 tracks, by the
# pitch checks lekvane__inv_20_t16 and lekvane__pninv_6_t16, and no higher
MAX_TRACKS = 16
PITCH_REASON = (f"{MAX_TRACKS} tracks is the tallest frame that the library's pitch checks "
                "sign off")

# Largest CMOS drive, set by run time. The slowest characterisation job of a
# clock buffer at 1.80 V took 209 s at drive 32 and 455 s at drive 64, on 2
# cores, against the 600 s at which ngspice is stopped.
CMOS_DRIVE_MAX = 32
CMOS_REASON = (f"beyond drive {CMOS_DRIVE_MAX} a characterisation job would take over a third "
               "of the 600 s ngspice limit")

# Largest pseudo-NMOS drive, set by sign-off. The generator splits a longer
# pseudo-NMOS stage at inner tap columns, but no cell that signoff judges on
# every run has such a split, so the slice command stops short of it.
PSEUDO_REASON = ("a longer pseudo-NMOS stage is split at an inner tap column, and no cell "
                 "that signoff judges on every run has such a split")


@functools.cache
def drive_max(style: str) -> int:
    """Largest drive of a style. The largest pseudo-NMOS drive is the largest whose
    stage and load the layout places within tap reach of the left tap column."""
    if style != "pseudo":
        return CMOS_DRIVE_MAX
    drive = 1
    while drive < CMOS_DRIVE_MAX:
        try:
            _, taps = place(make_cell("inv", drive + 1, "pseudo", DEFAULT_TRACKS))
        except LayoutError:
            break
        if len(taps) > 1:
            break
        drive += 1
    return drive


def drive_reason(style: str) -> str:
    return PSEUDO_REASON if style == "pseudo" else CMOS_REASON


def check_slice(pitch: float, drive, style: str, function: str) -> Cell:
    try:
        tracks = tracks_for(pitch)
    except FrameError as error:
        raise ArgumentError(f"--{error}") from error
    if tracks > MAX_TRACKS:
        raise ArgumentError(
            f"--pitch {pitch} is {tracks} tracks; legal values run from {MIN_TRACKS} tracks "
            f"({MIN_TRACKS * MET1_PITCH:.2f} um) to {MAX_TRACKS} tracks "
            f"({MAX_TRACKS * MET1_PITCH:.2f} um), because {PITCH_REASON}")
    if style in KNOWN_STYLES and style not in STYLES:
        raise ArgumentError(f"--style {style} has no generator yet; legal now: {', '.join(STYLES)}")
    if style in STYLES and isinstance(drive, int) and drive > drive_max(style):
        raise ArgumentError(
            f"--drive {drive} exceeds the maximum of {drive_max(style)} for the {style} style; "
            f"legal values run from 1 to {drive_max(style)}, because {drive_reason(style)}")
    try:
        cell = make_cell(function, drive, style, tracks)
    except CellError as error:
        raise ArgumentError(f"--{error}") from error
    try:
        draw(cell)
    except LayoutError as error:
        raise ArgumentError(
            f"--drive {drive} at --pitch {pitch} cannot be drawn: {error}") from error
    return cell


# Supply of a generated slice (V), its Liberty corners and their temperature
SUPPLY_STEP = 0.001
SUPPLY_MAX  = 1.95
SLICE_TEMP  = 25.0
SLICE_MODELS = ("tt", "ss")


def parse_supply(text: str) -> float:
    legal = f"legal values run from the slice's supply floor to {SUPPLY_MAX:.2f} V in 1 mV steps"
    try:
        value = float(text)
    except ValueError:
        raise ArgumentError(f"--supply must be a number of volts, got {text!r}; {legal}") \
            from None
    if not math.isfinite(value) or not 0 < value <= SUPPLY_MAX:
        raise ArgumentError(f"--supply {text} V lies outside 0 to {SUPPLY_MAX:.2f} V; {legal}")
    millivolts = value / SUPPLY_STEP
    if abs(millivolts - round(millivolts)) > 1e-6:
        raise ArgumentError(f"--supply {text} V is not a whole number of mV; {legal}")
    return round(millivolts) * SUPPLY_STEP


def supply_tag(vdd: float) -> str:
    """Supply as the kit writes it in a corner name (0.35 V as 0v35, 0.425 V as 0v425)."""
    whole, fraction = f"{vdd:.3f}".split(".")
    fraction = fraction.rstrip("0").ljust(2, "0")
    return f"{whole}v{fraction}"


def slice_corners(vdd: float) -> tuple[Corner, ...]:
    tag = supply_tag(vdd)
    return tuple(Corner(f"{model}_{SLICE_TEMP:03.0f}C_{tag}", model, vdd, SLICE_TEMP)
                 for model in SLICE_MODELS)


def floor_runs() -> list[list[float]]:
    """Temperatures of the floor runs of a slice: the Liberty temperature first, in starts
    of its own so that a refused supply waits for no other, then the rest of the
    datasheet's."""
    others = sorted(set(floor.TEMPS) - {SLICE_TEMP})
    return [[SLICE_TEMP], others] if others else [[SLICE_TEMP]]


def check_floor(cell: Cell, vdd: float, work: Path, progress: Progress | None = None,
                pdk_root=None) -> dict:
    """Chain floors of the slice at every model section, refusing a supply below any of them
    at the Liberty temperature."""
    from lekvane.characterise.run import chain_floors
    from lekvane.views import cdl

    runs = floor_runs()
    progress = progress or Progress(len(floor.SECTIONS) * len(runs))
    schematic = cdl.write(cell, work / "cells")
    floors = {}
    for number, temps in enumerate(runs):
        floors |= chain_floors(cell, schematic, temps, work / f"floor_{number}", pdk_root,
                               progress=progress)
        if number:
            continue
        if above := floor.floors_above(floors, vdd, SLICE_TEMP, cell.name):
            highest = above[0][1]
            found = ", ".join(f"{named(section)} {floors[section, SLICE_TEMP]:.3f} V"
                              for section in floor.SECTIONS)
            raise ArgumentError(
                f"--supply {vdd:.3f} V lies below the supply floor of {cell.name} at "
                f"{SLICE_TEMP:g} C ({found}); legal values for this slice run from "
                f"{highest:.3f} V to {SUPPLY_MAX:.2f} V")
    return floors


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def build_cell(cell: Cell, out: Path) -> dict[str, Path]:
    from lekvane.layout import write_gds
    from lekvane.views import cdl, lef

    gds = write_gds(cell, out / "gds")
    return {
        "gds": gds,
        "cdl": cdl.write(cell, out / "cells"),
        "lef": lef.write(gds, cell.name, out / "lef", row=cell.tracks == DEFAULT_TRACKS),
    }


def build_library(out: Path) -> None:
    cells = library() + pitch_checks()
    columns = column.columns()
    count = len(cells) + len(columns) + 1
    for number, cell in enumerate(cells, start=1):
        build_cell(cell, out)
        print(f"[{number}/{count}] {cell.name}", flush=True)

    # Driver columns, generated blocks with no Liberty
    for number, stack in enumerate(columns, start=len(cells) + 1):
        column.write(stack, out)
        print(f"[{number}/{count}] {stack.name}", flush=True)

    # The gdsfactory example's routed column, which signoff judges as a block
    # of its own so that the example is checked on every run
    example = runpy.run_path(str(EXAMPLE))
    paths = example["write"](column.mixed().name, out)
    print(f"[{count}/{count}] {paths['gds'].stem}", flush=True)


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = "signoff/lekvane.toml"
BUILD     = ROOT / "build"
EXTRACTED = BUILD / "extracted"
EXAMPLE   = ROOT / "doc" / "examples" / "column_routing.py"


def extract(cells: list[Cell]) -> dict[str, Path]:
    """The netlists that signoff simulates, one for each cell."""
    return signoff_extract(CONFIG, [cell.name for cell in cells], EXTRACTED,
                           BUILD / "extract" / "signoff", ModelsError)


EXTRACTED_RC = BUILD / "extracted_rc"
RC_CONFIG    = BUILD / "rc" / "lekvane_rc.toml"


def split(cell: Cell) -> bool:
    """Whether a stage of the cell is split by an inner tap column."""
    shapes, _ = draw(cell)
    taps = {(polygon.bbox().left, polygon.bbox().right)
            for polygon in shapes.merged()["tap.drawing"].each()}
    return len(taps) > 1


def extract_rc(cells: list[Cell]) -> dict[str, Path]:
    """Resistance extractions of the given cells, in a folder apart from the netlists
    signoff simulates."""
    if not cells:
        return {}
    RC_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    entries = "".join(f'\n[[cell]]\nname       = "{cell.name}"\nparasitics = "rc"\n'
                      for cell in cells)
    RC_CONFIG.write_text(f'include = "{CONFIG}"\nname = "lekvane_rc"\n{entries}')
    return signoff_extract(str(RC_CONFIG.relative_to(ROOT)), [cell.name for cell in cells],
                           EXTRACTED_RC, BUILD / "rc" / "signoff", ModelsError)


def extract_slice(cell: Cell, paths: dict[str, Path], work: Path) -> Path:
    """The netlist of a generated slice from signoff extract, through a configuration of
    its own in the work folder."""
    config = work / "slice.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    layout, schematic = (json.dumps(str(paths[kind].resolve())) for kind in ("gds", "cdl"))
    config.write_text(
        f'kind = "cells"\nkit  = "sky130"\nname = "{cell.name}"\n\n'
        f'[library]\ncells     = ["{cell.name}"]\n'
        f'layout    = {layout}\nschematic = {schematic}\n\n'
        f'[[cell]]\nname = "{cell.name}"\nrow  = {str(cell.tracks == DEFAULT_TRACKS).lower()}\n')
    return signoff_extract(str(config.resolve()), [cell.name], work / "extracted",
                           work / "signoff", ModelsError)[cell.name]


# Folders of a slice's views, all replaced by each run
VIEW_FOLDERS = ("gds", "cells", "lef", "lib", "verilog", "datasheet", "work")
STAGING      = ".lekvane-slice-"


def build_slice(cell: Cell, vdd: float, out: Path, command: str, pdk_root=None) -> dict:
    """Every view of one slice at one supply. The supply is checked against the slice's
    floors first, and the views are written to a staging folder and put into the out
    folder only once all of them are written."""
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="lekvane-floor-") as scratch:
        floors = check_floor(cell, vdd, Path(scratch), pdk_root=pdk_root)

    # The staging folder lies on the file system of the out folder, so that
    # the views move into place by renaming
    nearest = next(path for path in (out, *out.parents) if path.exists())
    staging = Path(tempfile.mkdtemp(prefix=STAGING, dir=nearest))
    try:
        written = write_slice_views(cell, vdd, staging / "new", command, floors, pdk_root)
        install_views(staging, out)
    finally:
        shutil.rmtree(staging, ignore_errors=True)

    starts = len(floor.SECTIONS) * len(floor_runs()) + written.pop("starts")
    print(f"characterised {cell.name} at {len(slice_corners(vdd))} corners: {starts} ngspice "
          f"starts on {workers()} cores, {time.monotonic() - start:.0f} s", flush=True)
    return {kind: out / path.relative_to(staging / "new") for kind, path in written.items()}


def write_slice_views(cell: Cell, vdd: float, out: Path, command: str, floors: dict,
                      pdk_root=None) -> dict:
    from lekvane.characterise.run import characterise
    from lekvane.views import datasheet, liberty, verilog

    paths = build_cell(cell, out)
    work = out / "work"
    netlist = extract_slice(cell, paths, work)
    corners = slice_corners(vdd)
    results, left_out, progress = characterise(
        [cell], {cell.name: netlist}, {cell.name: paths["cdl"]}, corners,
        work / "characterise", pdk_root, floors={cell.name: floors})
    if left_out:
        raise ModelsError(f"{cell.name} was left out of "
                          f"{', '.join(item.corner.name for item in left_out)}")

    cell_results = [results[corner.name][0] for corner in corners]
    for corner, result in zip(corners, cell_results):
        name = f"{cell.name}__{corner.name}"
        paths[f"lib {corner.process}"] = liberty.write(out / "lib" / f"{name}.lib", name,
                                                       corner, [result])
    paths["v"] = verilog.write(cell_results[0], out / "verilog", typical=corners[0].name)
    paths["rst"] = datasheet.write(cell_results, command, out / "datasheet",
                                   match_fanout(cell), origin="the Lekvane slice command")
    return {**paths, "starts": progress.done}


def install_views(staging: Path, out: Path) -> None:
    """Puts every view folder of staging/new in place of the one in out. Files of
    out outside the view folders are left as they were."""
    new, old = staging / "new", staging / "old"
    if missing := [name for name in VIEW_FOLDERS if not (new / name).is_dir()]:
        raise ModelsError(f"the run wrote no {', '.join(missing)} folder, so {out} is left "
                          "as it was")
    old.mkdir()
    out.mkdir(parents=True, exist_ok=True)
    for name in VIEW_FOLDERS:
        if (out / name).exists():
            (out / name).rename(old / name)
        (new / name).rename(out / name)


def match_fanout(cell: Cell) -> float | None:
    """Load, in multiples of a clock buffer's input, at which both stages see one fanout."""
    if cell.function != "clkbuf":
        return None
    first, last = cell.stages[0].drive, cell.stages[-1].drive
    return (last / first) ** 2


def build_models(out: Path = BUILD, pdk_root=None) -> None:
    from lekvane.characterise.model import corners
    from lekvane.characterise.run import characterise
    from lekvane.views import datasheet, liberty, verilog
    from lekvane.characterise import kit
    from lekvane.views import kit as kit_page

    shipped, checks = library(), pitch_checks()
    cells = shipped + checks
    split_netlists = extract_rc([cell for cell in shipped if split(cell)])
    netlists = extract(cells)
    kit.extract(shipped, EXTRACTED, pdk_root)
    gates = {name: stage_resistance(path, next(c for c in shipped if c.name == name))
             for name, path in split_netlists.items()}

    start = time.monotonic()
    schematics = {cell.name: out / "cells" / f"{cell.name}.cdl" for cell in cells}
    results, left_out, progress = characterise(cells, netlists, schematics, corners(),
                                               out / "characterise", pdk_root)
    print(f"characterised {len(cells)} cells at {len(results)} corners: "
          f"{progress.done} ngspice starts on {workers()} cores, "
          f"{time.monotonic() - start:.0f} s", flush=True)

    # Every shipped cell needs the typical corner for its Verilog model
    typical = {result.cell for result in results[verilog.TYPICAL]}
    if missing := [cell.name for cell in shipped if cell.name not in typical]:
        raise ModelsError(f"{', '.join(missing)} not characterised at {verilog.TYPICAL}, "
                          "so no Verilog model can be written")

    # Kit comparison, one ngspice start a chain and corner
    start = time.monotonic()
    comparison = kit.compare_corners(out / "kit", shipped, EXTRACTED, pdk_root)
    compared = len(comparison[kit.CORNERS[0]])
    print(f"compared {compared} cells with the kit at {len(comparison)} corners: "
          f"{2 * compared * len(comparison)} ngspice starts, "
          f"{time.monotonic() - start:.0f} s", flush=True)

    # Nothing is written until every cell has passed its floor check and
    # every measurement
    names = {cell.name for cell in shipped}
    for corner in corners():
        own = [result for result in results[corner.name] if result.cell in names]
        other = [result for result in results[corner.name] if result.cell not in names]
        liberty.write(out / "lib" / f"lekvane__{corner.name}.lib", f"lekvane__{corner.name}",
                      corner, own)
        liberty.write(out / "lib" / f"lekvane_checks__{corner.name}.lib",
                      f"lekvane_checks__{corner.name}", corner, other)

    for result in results[verilog.TYPICAL]:
        verilog.write(result, out / "verilog")
    kit_page.write(comparison, "make library (lekvane.characterise.kit)",
                   out / "reports" / kit_page.PAGE)
    for cell in shipped:
        cell_results = [result for corner_results in results.values()
                        for result in corner_results if result.cell == cell.name]
        run = (f"make library (lekvane.characterise on "
               f"{netlists[cell.name].relative_to(ROOT)})")
        datasheet.write(cell_results, run, out / "datasheets", match_fanout(cell),
                        [item for item in left_out if item.cell == cell.name],
                        gates.get(cell.name, ()), kit.for_cell(comparison, cell.name))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_drive(text: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise ArgumentError(f"--drive must be a whole number of 1 or more, got {text!r}")


def parse_pitch(text: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise ArgumentError(
            f"--pitch must be a number of um, got {text!r}; legal values are "
            f"{MIN_TRACKS * MET1_PITCH:.2f} um and up in steps of {MET1_PITCH} um")


SLICE_HELP = f"""\
Generate one slice and every view of it at one supply: GDS, CDL, LEF, Liberty
at {' and '.join(SLICE_MODELS)} {SLICE_TEMP:g} C, a Verilog model and a datasheet. The supply is checked
against the slice's chain floor before anything is written.
"""


def slice_parser(commands) -> argparse.ArgumentParser:
    one = commands.add_parser(
        "slice", help="generate one slice with every view at one supply",
        description=SLICE_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    one.add_argument(
        "--pitch", default=f"{DEFAULT_TRACKS * MET1_PITCH:.2f}", metavar="UM",
        help=f"slice height, the array's row pitch, in um (default %(default)s, {DEFAULT_TRACKS} "
             f"tracks); a whole number of {MET1_PITCH} um met1 tracks from {MIN_TRACKS} "
             f"({MIN_TRACKS * MET1_PITCH:.2f} um) to {MAX_TRACKS} ({MAX_TRACKS * MET1_PITCH:.2f} "
             f"um), because {PITCH_REASON}")
    one.add_argument(
        "--drive", default="1", metavar="N",
        help=f"output drive in units of the style's unit stage (default %(default)s); a whole "
             f"number from 1 to {CMOS_DRIVE_MAX} for the cmos style, because {CMOS_REASON}, and "
             f"from 1 to {drive_max('pseudo')} for the pseudo style, because {PSEUDO_REASON}")
    one.add_argument(
        "--style", default="cmos", metavar="STYLE",
        help=f"circuit style, one of {', '.join(STYLES)} (default %(default)s); pseudo is "
             "pseudo-NMOS, a pull-down under an always-on pfet load, for inv only")
    one.add_argument(
        "--function", default="inv", metavar="FUNCTION",
        help="logic function, one of inv (Y = !A), buf (Y = A) and clkbuf (Y = A with "
             "matched edges) (default %(default)s)")
    one.add_argument(
        "--supply", default="1.80", metavar="V",
        help=f"supply of the Liberty corners and datasheet, in V (default %(default)s); from "
             f"the slice's supply floor at {SLICE_TEMP:g} C (every model section) up "
             f"to {SUPPLY_MAX:.2f} V, in 1 mV steps")
    one.add_argument(
        "--out", default="build/slice", metavar="DIR",
        help="folder that receives gds/, cells/, lef/, lib/, verilog/, datasheet/ and the "
             "work/ folder of the extraction and characterisation (default %(default)s)")
    return one


def check_out(text: str) -> Path:
    """The out folder, refused unless its views can be written and moved into it."""
    legal = "legal values are a new or existing folder in a writable place, with no space in its path"
    out = Path(text).expanduser().resolve()

    # ngspice cannot include a netlist from a path with a space in it
    if any(character.isspace() for character in str(out)):
        raise ArgumentError(f"--out {text!r} holds a space, which the decks' .include "
                            f"lines cannot take; {legal}")
    if out.exists() and not out.is_dir():
        raise ArgumentError(f"--out {text} is a file, not a folder; {legal}")
    nearest = next(path for path in (out, *out.parents) if path.exists())
    if not nearest.is_dir():
        raise ArgumentError(f"--out {text} lies under the file {nearest}; {legal}")

    # A folder made and removed again is the only test of writing that also
    # holds for root and for file systems such as /proc
    try:
        Path(tempfile.mkdtemp(prefix=STAGING, dir=nearest)).rmdir()
    except OSError as error:
        raise ArgumentError(f"--out {text} cannot be written, because no folder can be made "
                            f"in {nearest} ({error.strerror}); {legal}") from None
    return out


def slice_command(args) -> None:
    pitch, drive, supply = parse_pitch(args.pitch), parse_drive(args.drive), \
        parse_supply(args.supply)
    cell = check_slice(pitch, drive, args.style, args.function)

    out = check_out(args.out)
    command = (f"lekvane slice --pitch {pitch:.2f} --drive {drive} --style {args.style} "
               f"--function {args.function} --supply {supply:.3f}")
    print(f"{cell.name} at {supply:.3f} V", flush=True)
    paths = build_slice(cell, supply, out, command)
    for kind, path in paths.items():
        print(f"{kind:6} {path}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="lekvane")
    commands = parser.add_subparsers(dest="command", required=True)
    slice_parser(commands)

    drawn = commands.add_parser("layout", help="draw the GDS of one library cell only")
    drawn.add_argument("cell", help="cell name, such as lekvane__buf_2")
    drawn.add_argument("--out", default=str(BUILD / "gds"), help="folder of the GDS")

    whole = commands.add_parser("library", help="build and characterise every shipped cell")
    whole.add_argument("--views-only", action="store_true",
                       help="draw layout, CDL and LEF only, with no extraction or Liberty")

    args = parser.parse_args(argv)
    try:
        if args.command == "slice":
            slice_command(args)
        elif args.command == "layout":
            from lekvane.layout import write_gds
            cells = {cell.name: cell for cell in library() + pitch_checks()}
            if args.cell not in cells:
                raise ArgumentError(f"no library cell {args.cell}; the library holds "
                                    f"{', '.join(cells)}")
            print(f"gds  {write_gds(cells[args.cell], Path(args.out))}")
        else:
            build_library(BUILD)
            if not args.views_only:
                build_models()
    except ArgumentError as error:
        print(f"lekvane: {error}", file=sys.stderr)
        return 2
    except (ModelsError, CharacteriseError, FloorError, KitError, MeasureError, SpiceError,
            *ViewError) as error:
        print(f"lekvane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
