# ----------------------------------------------------------------------------
# run.py    Characterisation jobs on a process pool
# ----------------------------------------------------------------------------

import math
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from lekvane import spice
from lekvane.cells import Cell
from lekvane.characterise import deck, floor, measure
from lekvane.characterise.model import MIDDLE, Arc, Corner, LeftOut, Levels, Pin, Result, Table
from lekvane.layout.slice import NM, draw
from lekvane.tech.frame import frame

# Styles whose cells are left out of a corner below their floor rather than
# refused, because a ratioed output level sets their floor
LEAVES_OUT = ("pseudo",)


class CharacteriseError(RuntimeError):
    pass


def workers() -> int:
    return len(os.sched_getaffinity(0))


def area(cell: Cell) -> float:
    _, width = draw(cell)
    return round(width / NM * frame(cell.tracks).pitch, 6)


def function(cell: Cell) -> str:
    return f"({cell.logic})"


# ----------------------------------------------------------------------------
# Jobs, each one ngspice start in its own folder
# ----------------------------------------------------------------------------

def probe_job(corner: Corner, folder: Path,
              pdk_root=None) -> tuple[float, float, float, float]:
    """Time scale, unit current, load current and pseudo-NMOS pull-down current of a
    corner."""
    figures = spice.run(deck.probe_deck(corner, pdk_root), folder, deck.PROBE_FIGURES)
    current = min(figures["pull_down"], figures["pull_up"])
    load, down = figures["load"], figures["pseudo_down"]
    for name, value in (("load", load), ("pseudo-NMOS pull-down", down)):
        if not value > 0:
            raise CharacteriseError(f"probe at {corner.name}: {name} current {value:g} A is "
                                    "not above 0")
    scale = deck.time_scale(figures["pull_down"], figures["pull_up"], corner.vdd)
    return scale, current, load, down


def floor_job(cell: Cell, schematic: Path, section: str, temps: list[float], folder: Path,
              pdk_root=None) -> dict[float, float]:
    logic = "inv" if cell.inverting else "buf"
    return floor.job(cell.name, schematic, logic, section, temps, folder, pdk_root)


def leakage_change(reference: float, rerun: float) -> float:
    """Relative change of a leakage current from its rerun at a lower gmin."""
    numbers = all(isinstance(value, (int, float)) and math.isfinite(value)
                  for value in (reference, rerun))
    if not (numbers and reference > 0):
        raise CharacteriseError(f"leakage {reference!r} A against {rerun!r} A at a lower gmin "
                                "gives no change")
    return abs(rerun - reference) / reference


def input_states(cell: Cell, corner: Corner, figures: dict) -> tuple[float, float, Levels]:
    """Supply current at input low and high, and the output levels, from the operating
    points of the grid deck."""
    if missing := [name for name in deck.GRID_FIGURES if name not in figures]:
        raise CharacteriseError(f"{cell.name} at {corner.name}: no {', '.join(missing)} "
                                "from the grid deck")
    leakage_low, leakage_high = figures["leakage_low"], figures["leakage_high"]
    if leakage_low <= 0 or leakage_high <= 0:
        raise CharacteriseError(f"{cell.name} at {corner.name}: leakage {leakage_low:g} A, "
                                f"{leakage_high:g} A is not drawn from the supply")
    for state in ("low", "high"):
        change = leakage_change(figures[f"leakage_{state}"], figures[f"leakage_{state}_lowgmin"])
        if not change < deck.LEAKAGE_LIMIT:
            raise CharacteriseError(
                f"{cell.name} at {corner.name}: leakage with the input {state} moves by "
                f"{change:.2%} from gmin {deck.GMIN:g} S to "
                f"{deck.GMIN * deck.LEAKAGE_CHECK:g} S, not below {deck.LEAKAGE_LIMIT:.0%}")
    try:
        levels = measure.output_levels(figures["level_low"], figures["level_high"], corner.vdd,
                                       cell.inverting)
    except measure.MeasureError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None
    return leakage_low, leakage_high, levels


def grid_job(cell: Cell, corner: Corner, netlist: Path, scale: float, unit_current: float,
             load_current: float, floors: dict, folder: Path, pdk_root=None,
             down_current: float | None = None) -> Result:
    grid = deck.points(cell, corner, scale, unit_current, load_current, down_current)
    text = deck.grid_deck(cell, corner, netlist, grid, pdk_root)

    # A waveform left by an earlier run is never measured
    for point in grid:
        for name in point.names:
            (folder / name).unlink(missing_ok=True)
    figures = spice.run(text, folder, deck.GRID_FIGURES)
    leakage_low, leakage_high, levels = input_states(cell, corner, figures)

    inverting = cell.inverting
    edges = {}
    for point in grid:
        rise, fall = (measure.read(folder / name) for name in point.names)
        try:
            edges[point.slew_index, point.load_index] = measure.point_edges(
                rise, fall, corner.vdd, inverting, point.start, leakage_low, leakage_high,
                levels)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{cell.name} at {corner.name}, slew {point.slew:.4g} s, "
                                    f"load {point.load:.4g} F: {error}") from None
    return assemble(cell, corner, netlist, grid, edges, leakage_low, leakage_high, levels,
                    floors)


def assemble(cell: Cell, corner: Corner, netlist: Path, grid: list, edges: dict,
             leakage_low: float, leakage_high: float, levels: Levels, floors: dict) -> Result:
    slews = tuple(point.slew for point in grid if point.load_index == 0)
    loads = tuple(point.load for point in grid if point.slew_index == 0)
    vdd = corner.vdd

    def table(pick) -> Table:
        return Table(slews, loads, tuple(
            tuple(pick(edges[i, j], loads[j]) for j in range(len(loads)))
            for i in range(len(slews))))

    # The input's rise comes first at every point
    inverting = cell.inverting
    rise, fall = (1, 0) if inverting else (0, 1)
    arc = Arc(
        related="A",
        output="Y",
        sense="negative_unate" if inverting else "positive_unate",
        cell_rise=table(lambda pair, load: pair[rise].delay),
        cell_fall=table(lambda pair, load: pair[fall].delay),
        rise_transition=table(lambda pair, load: pair[rise].transition),
        fall_transition=table(lambda pair, load: pair[fall].transition),
        rise_energy=table(lambda pair, load: measure.internal_energy(pair[rise], load, vdd)),
        fall_energy=table(lambda pair, load: measure.internal_energy(pair[fall], load, vdd)),
    )

    # Pin capacitance as charge over swing at the middle of the grid
    middle = edges[MIDDLE]
    pin = Pin("A", middle[0].input_charge / vdd, middle[1].input_charge / vdd)
    if pin.rise_capacitance <= 0 or pin.fall_capacitance <= 0:
        raise CharacteriseError(f"{cell.name} at {corner.name}: input charge gives "
                                f"{pin.rise_capacitance:g} F, {pin.fall_capacitance:g} F")

    # Floors at the corner and at every study temperature
    wanted = [(section, temp) for temp in (corner.temp, *floor.TEMPS)
              for section in floor.SECTIONS]
    if missing := [key for key in wanted if key not in floors]:
        raise CharacteriseError(f"{cell.name} at {corner.name}: no floor at "
                                + ", ".join(f"{section} {temp:g} C" for section, temp in missing))

    return Result(
        cell=cell.name,
        corner=corner,
        area=area(cell),
        function=function(cell),
        style=cell.style,
        inputs=(pin,),
        leakage={"!A": vdd * leakage_low, "A": vdd * leakage_high},
        levels=levels,
        arcs=(arc,),
        floor={section: floors[section, corner.temp] for section in floor.SECTIONS},
        study_floor={(section, temp): floors[section, temp]
                     for section in floor.SECTIONS for temp in floor.TEMPS},
        netlist=str(netlist),
    )


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def refuse_below_floor(cells: list[Cell], corners: tuple[Corner, ...], floors: dict) -> None:
    """No cell is characterised at a supply below its chain floor."""
    for cell in cells:
        for corner in corners:
            try:
                floor.check_supply(floors[cell.name], corner.vdd, corner.temp)
            except floor.FloorError as error:
                raise CharacteriseError(f"{cell.name} refused at {corner.name}: {error}") \
                    from None


def leave_out(cells: list[Cell], corners: tuple[Corner, ...], floors: dict) -> list[LeftOut]:
    """Pairs of a pseudo-NMOS cell and a corner whose supply lies below one of the cell's
    floors, each with the highest such floor. A CMOS cell below a floor refuses the library."""
    refuse_below_floor([cell for cell in cells if cell.style not in LEAVES_OUT], corners,
                       floors)

    found = []
    for cell in cells:
        if cell.style not in LEAVES_OUT:
            continue
        for corner in corners:
            try:
                above = floor.floors_above(floors[cell.name], corner.vdd, corner.temp)
            except floor.FloorError as error:
                raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None
            if above:
                section, value = above[0]
                found.append(LeftOut(cell.name, corner, section, value))
    return found


def left_out_line(item: LeftOut) -> str:
    return (f"{item.cell} left out of {item.corner.name}: supply {item.corner.vdd:.2f} V "
            f"lies below its {item.section} floor of {item.floor:.3f} V at "
            f"{item.corner.temp:g} C")


@dataclass
class Progress:
    """Jobs done of all, each job one ngspice start."""

    total: int
    done: int = 0

    def report(self, what: str, seconds: float) -> None:
        self.done += 1
        print(f"[{self.done}/{self.total}] {what} ({seconds:.0f} s)", flush=True)


def _timed(function_, *args, **keywords):
    start = time.monotonic()
    return function_(*args, **keywords), time.monotonic() - start


def chain_floors(cell: Cell, schematic: Path, temps: list[float], work: Path, pdk_root=None,
                 jobs: int | None = None, progress: "Progress | None" = None) -> dict:
    """Floors of one cell at every section and temperature, one ngspice start a section."""
    progress = progress or Progress(len(floor.SECTIONS))
    floors = {}
    with ProcessPoolExecutor(jobs or workers()) as pool:
        pending = {pool.submit(_timed, floor_job, cell, schematic, section, temps,
                               work / f"{cell.name}_{section}", pdk_root): section
                   for section in floor.SECTIONS}
        for future in as_completed(pending):
            section = pending[future]
            value, seconds = future.result()
            for temp, supply in value.items():
                floors[section, temp] = supply
            progress.report(f"floor {cell.name} {section}", seconds)
    return floors


def characterise(cells: list[Cell], netlists: dict[str, Path], schematics: dict[str, Path],
                 corners: tuple[Corner, ...], work: Path, pdk_root=None,
                 jobs: int | None = None, floors: dict | None = None
                 ) -> tuple[dict, list[LeftOut], Progress]:
    """Every cell at every corner, refused before any grid job if a supply lies below a floor.
    A pseudo-NMOS cell is left out of a corner below its floor instead, and the pairs left
    out are returned with the floor that refused each. Floors already found for a cell, at
    every section and temperature, are given in floors and not run again.

    The floor chains are built from the schematic, which holds each run of
    fingers as one device with a multiplier. A DC run sees no wiring
    capacitance, and a chain of a high-drive slice runs much faster so.
    """
    temps = sorted({corner.temp for corner in corners} | set(floor.TEMPS))
    known = {name: dict(found) for name, found in (floors or {}).items()}
    for name, found in known.items():
        if missing := [(section, temp) for section in floor.SECTIONS for temp in temps
                       if (section, temp) not in found]:
            raise CharacteriseError(f"{name}: the floors given lack " + ", ".join(
                f"{section} {temp:g} C" for section, temp in missing))
    swept = [cell for cell in cells if cell.name not in known]
    grid_count = len(cells) * len(corners)
    progress = Progress(len(swept) * len(floor.SECTIONS) + len(corners) + grid_count)

    with ProcessPoolExecutor(jobs or workers()) as pool:

        # Floors and corner time scales
        pending = {}
        for cell in swept:
            for section in floor.SECTIONS:
                folder = work / "floor" / f"{cell.name}_{section}"
                future = pool.submit(_timed, floor_job, cell, schematics[cell.name], section,
                                     temps, folder, pdk_root)
                pending[future] = ("floor", cell.name, section)
        for corner in corners:
            future = pool.submit(_timed, probe_job, corner, work / "probe" / corner.name,
                                 pdk_root)
            pending[future] = ("probe", corner.name, None)

        floors = {cell.name: known.get(cell.name, {}) for cell in cells}
        scales = {}
        for future in as_completed(pending):
            kind, name, section = pending[future]
            value, seconds = future.result()
            if kind == "floor":
                for temp, supply in value.items():
                    floors[name][section, temp] = supply
                progress.report(f"floor {name} {section}", seconds)
            else:
                scales[name] = value
                progress.report(f"time scale {name}", seconds)

        left = leave_out(cells, corners, floors)
        skipped = {(item.cell, item.corner.name) for item in left}
        for item in left:
            print(left_out_line(item), flush=True)
        progress.total -= len(left)

        pending = {}
        for cell in cells:
            for corner in corners:
                if (cell.name, corner.name) in skipped:
                    continue
                scale, current, load_current, down_current = scales[corner.name]
                folder = work / "grid" / f"{cell.name}_{corner.name}"
                future = pool.submit(_timed, grid_job, cell, corner, netlists[cell.name],
                                     scale, current, load_current, floors[cell.name], folder,
                                     pdk_root, down_current=down_current)
                pending[future] = (cell.name, corner.name)

        results: dict[str, list[Result]] = {corner.name: [] for corner in corners}
        for future in as_completed(pending):
            cell_name, corner_name = pending[future]
            result, seconds = future.result()
            results[corner_name].append(result)
            progress.report(f"{cell_name} {corner_name}", seconds)

    order = [cell.name for cell in cells]
    for corner_results in results.values():
        corner_results.sort(key=lambda result: order.index(result.cell))
    return results, left, progress

