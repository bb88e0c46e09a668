# ----------------------------------------------------------------------------
# datasheet.py    Datasheet page of one cell, with FO4 delay
# ----------------------------------------------------------------------------

import itertools
import math
from pathlib import Path

from lekvane.tech import devices
from lekvane.characterise.floor import SECTIONS, SHARE, STAGES, TEMPS
from lekvane.characterise.model import (DELAY_THRESHOLD, DIRECTIONS, MIDDLE, SLEW_HIGH, SLEW_LOW,
                                        Arc, LeftOut, Result, Table, named)
from lekvane.views import banner, digits, rst_heading, rst_table
from lekvane.views import kit as kit_page

FANOUT     = 4
STEPS      = 20       # most fixed-point steps
CONVERGED  = 1e-3     # relative slew change that ends the iteration
ROUNDING   = 1e-9     # share of an axis a point may lie beyond either end
SLEW_INDEX, LOAD_INDEX = MIDDLE

# Clock buffers state their edge match at these corners
MATCH_TOLERANCE = 0.15
MATCH_CORNERS   = ("tt_025C_1v80", "tt_025C_0v40")

# Scale from SI to page units
PS = 1e12
NS = 1e9
FF = 1e15
FJ = 1e15
PW = 1e12
UA = 1e6

STYLES = ("cmos", "pseudo")


class DatasheetError(ValueError):
    pass


class OutsideError(DatasheetError):
    """A point off the table's axes, which is never extrapolated."""


# ----------------------------------------------------------------------------
# Interpolation and FO4
# ----------------------------------------------------------------------------

def _bracket(axis: tuple[float, ...], value: float, what: str) -> int:
    """Index i of the axis interval [axis[i], axis[i + 1]] that holds value."""
    if len(axis) < 2:
        raise DatasheetError(f"a {what} axis of {len(axis)} points cannot be interpolated")
    slack = ROUNDING * (axis[-1] - axis[0])
    if not axis[0] - slack <= value <= axis[-1] + slack:
        raise OutsideError(f"{what} {value:.4g} lies outside the table's axis "
                           f"{axis[0]:.4g} to {axis[-1]:.4g}")
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index
    return len(axis) - 2


def interpolate(table: Table, slew: float, load: float) -> float:
    """Bilinear interpolation in slew and load, refusing any point off the axes."""
    i = _bracket(table.slews, slew, "slew")
    j = _bracket(table.loads, load, "load")
    s0, s1 = table.slews[i], table.slews[i + 1]
    l0, l1 = table.loads[j], table.loads[j + 1]
    u = min(max((slew - s0) / (s1 - s0), 0.0), 1.0)
    v = min(max((load - l0) / (l1 - l0), 0.0), 1.0)
    return ((1 - u) * (1 - v) * table.at(i, j) + (1 - u) * v * table.at(i, j + 1)
            + u * (1 - v) * table.at(i + 1, j) + u * v * table.at(i + 1, j + 1))


def _fanout_load(result: Result, arc: Arc, fanout: float) -> float:
    pins = [pin for pin in result.inputs if pin.name == arc.related]
    if not pins:
        raise DatasheetError(f"{result.cell}: arc from {arc.related}, which is no input")
    return fanout * pins[0].capacitance


def fo4(result: Result, fanout: float = FANOUT) -> tuple[float, float]:
    """Rise and fall delay (s) of the first arc into a load of `fanout` times its own
    input, driven by a copy of the cell under the same load."""
    arc = result.arcs[0]
    where = f"{result.cell} at {result.corner.name}"
    load = _fanout_load(result, arc, fanout)
    if arc.sense not in ("negative_unate", "positive_unate"):
        raise DatasheetError(f"{where}: FO4 needs a unate arc, not {arc.sense}")
    inverting = arc.sense == "negative_unate"

    # rise_input and fall_input are the slews of the input edges that make the
    # output rise and fall. The driver is a copy of the cell under the same
    # load, so both are output transitions of the cell and are solved as a
    # fixed point.
    start = arc.rise_transition.slews[0]
    rise_input, fall_input = start, start
    try:
        for _ in range(STEPS):
            # An inverting driver falls while the output rises, and the other way round
            if inverting:
                new_rise_input = interpolate(arc.fall_transition, fall_input, load)
                new_fall_input = interpolate(arc.rise_transition, rise_input, load)
            else:
                new_rise_input = interpolate(arc.rise_transition, rise_input, load)
                new_fall_input = interpolate(arc.fall_transition, fall_input, load)
            if not (new_rise_input > 0 and new_fall_input > 0):
                raise DatasheetError(f"{where}: an FO4 transition is not positive")

            change = max(abs(new_rise_input - rise_input) / new_rise_input,
                         abs(new_fall_input - fall_input) / new_fall_input)
            rise_input, fall_input = new_rise_input, new_fall_input
            if change < CONVERGED:
                break
        else:
            raise DatasheetError(f"{where}: the FO4 input slew did not settle to "
                                 f"{CONVERGED:.1%} in {STEPS} steps")

        return (interpolate(arc.cell_rise, rise_input, load),
                interpolate(arc.cell_fall, fall_input, load))
    except OutsideError as error:
        raise OutsideError(f"{where}: the FO4 point (load {load * FF:.4g} fF) lies outside "
                           f"the tables: {error}") from None


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def _time(seconds: float) -> str:
    return f"{digits(seconds * PS)} ps" if seconds < 1e-9 else f"{digits(seconds * NS)} ns"


def _percent(share: float) -> str:
    return f"{share * 100:g} %"


def _listed(items: list[str]) -> str:
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def _describe(function: str) -> str:
    plain = "".join(function.split())
    if plain == "(!A)":
        return "an inverter (Y = !A)"
    if plain == "(A)":
        return "a buffer (Y = A)"
    return f"a cell with Y = {plain}"


def _check(results: list[Result], run: str) -> Result:
    if not results:
        raise DatasheetError("a datasheet needs at least one result")
    first = results[0]
    if len({result.cell for result in results}) != 1:
        raise DatasheetError(f"results of cells {sorted({r.cell for r in results})} on one page")
    names = [result.corner.name for result in results]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{first.cell}: a corner is listed twice in {names}")
    if not run.strip() or "``" in run or "\n" in run:
        raise DatasheetError(f"run {run!r} is not one line of plain text")

    for result in results:
        where = f"{first.cell} at {result.corner.name}"
        if len(result.arcs) != 1:
            raise DatasheetError(f"{where}: the page shows one arc, and the cell has "
                                 f"{len(result.arcs)}")
        if result.function != first.function or abs(result.area - first.area) > 1e-9:
            raise DatasheetError(f"{where}: function or area differs between corners")
        if [pin.name for pin in result.inputs] != [pin.name for pin in first.inputs]:
            raise DatasheetError(f"{where}: inputs differ between corners")
        if list(result.leakage) != list(first.leakage) or not result.leakage:
            raise DatasheetError(f"{where}: leakage states {list(result.leakage)} differ "
                                 f"from {list(first.leakage)} or are none")
        if missing := [section for section in SECTIONS if section not in result.floor]:
            raise DatasheetError(f"{where}: no supply floor for {', '.join(missing)}")
        if missing := [f"{section} {temp:g} C" for section in SECTIONS for temp in TEMPS
                       if (section, temp) not in result.study_floor]:
            raise DatasheetError(f"{where}: no supply floor for {', '.join(missing)}")
        if result.study_floor != first.study_floor:
            raise DatasheetError(f"{where}: the floors at {_listed([f'{t:g}' for t in TEMPS])} C "
                                 "differ between corners")
        if result.style != first.style or result.style not in STYLES:
            raise DatasheetError(f"{where}: style {result.style!r} differs between corners or "
                                 f"is not one of {', '.join(STYLES)}")
        levels = (result.levels.low, result.levels.high)
        if not (all(math.isfinite(value) for value in levels)
                and result.levels.low < result.levels.high):
            raise DatasheetError(f"{where}: output levels {levels} are not a finite low level "
                                 "under a high level")
        arc = result.arcs[0]
        for table in (arc.cell_rise, arc.cell_fall, arc.rise_transition, arc.fall_transition,
                      arc.rise_energy, arc.fall_energy):
            if not (SLEW_INDEX < len(table.slews) and LOAD_INDEX < len(table.loads)):
                raise DatasheetError(f"{where}: grid point ({SLEW_INDEX}, {LOAD_INDEX}) lies "
                                     "outside its tables")

    # A pseudo-NMOS page names its states as an inverter's
    if first.style == "pseudo" and ("".join(first.function.split()) != "(!A)"
                                    or set(first.leakage) != {"!A", "A"}):
        raise DatasheetError(f"{first.cell}: a pseudo-NMOS page needs an inverter with "
                             f"leakage at !A and A, not {first.function} with "
                             f"{list(first.leakage)}")
    return first


def _check_left_out(first: Result, names: list[str], left_out: list[LeftOut]) -> None:
    if left_out and first.style != "pseudo":
        raise DatasheetError(f"{first.cell}: a {first.style} cell is never left out of a corner")
    seen = set()
    for item in left_out:
        where = f"{first.cell} left out of {item.corner.name}"
        if item.cell != first.cell:
            raise DatasheetError(f"{where}: the entry names {item.cell}")
        if item.corner.name in names or item.corner.name in seen:
            raise DatasheetError(f"{where}: the corner is characterised or listed twice")
        if item.section not in SECTIONS:
            raise DatasheetError(f"{where}: section {item.section!r} is not one of "
                                 f"{', '.join(SECTIONS)}")
        if not (math.isfinite(item.floor) and item.floor > item.corner.vdd):
            raise DatasheetError(f"{where}: floor {item.floor!r} V does not lie above the "
                                 f"{item.corner.vdd:g} V supply")
        seen.add(item.corner.name)


def _point(result: Result) -> tuple[float, float]:
    table = result.arcs[0].cell_rise
    return table.slews[SLEW_INDEX], table.loads[LOAD_INDEX]


def _volts(value: float) -> str:
    """A supply to 10 mV, or to 1 mV where it needs it (0.425)."""
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def _floor_columns() -> list[str]:
    return [f"Floor {section}, {DIRECTIONS[section]} (V)" if section in DIRECTIONS
            else f"Floor {section} (V)" for section in SECTIONS]


def pseudo_devices() -> str:
    """The devices of a pseudo-NMOS stage for one unit of drive, in a sentence."""
    stage = devices.PSEUDO
    down = stage["down_model"].removeprefix("sky130_fd_pr__")
    fingers = stage["down_fingers"]
    series = stage["load_series"]
    size = f"W {stage['load_width']:g} um and L {stage['load_length']:g} um"
    load = (f"one pfet_01v8 finger of {size}, its gate tied to VSS" if series == 1 else
            f"{series} pfet_01v8 fingers in series, each of {size}, their gates tied to VSS")
    return (f"For each unit of drive it pulls down with {fingers} {down} "
            f"finger{'s' if fingers > 1 else ''} of W {stage['down_width']:g} um and "
            f"L {stage['down_length']:g} um, and it pulls up with a load of {load}.")


def sheet(cell_results: list[Result], run: str, match_fanout: float | None = None,
          left_out: list[LeftOut] | tuple = (), gates: list | tuple = (),
          kit_pairs: list | tuple = (), origin: str = "the Lekvane library") -> str:
    """Datasheet page of one cell in reStructuredText, one result per corner, with the
    corners a pseudo-NMOS cell is left out of."""
    first = _check(cell_results, run)
    names = [result.corner.name for result in cell_results]
    left_out = list(left_out)
    _check_left_out(first, names, left_out)
    cell = first.cell
    states = list(first.leakage)
    pseudo = first.style == "pseudo"
    number = itertools.count(1)

    def heading(title: str) -> list[str]:
        return rst_heading(f"{next(number)}. {title}")

    # Grid point
    points = {result.corner.name: _point(result) for result in cell_results}
    if len(set(points.values())) == 1:
        slew, load = next(iter(points.values()))
        point = f"input slew {_time(slew)} and load {digits(load * FF)} fF at every corner"
    else:
        point = _listed([f"input slew {_time(slew)} and load {digits(load * FF)} fF at {name}"
                         for name, (slew, load) in points.items()])

    # Title and introduction
    out = [banner(f"{cell}.rst", f"Datasheet of {cell}",
                  "lekvane.views.datasheet from characterisation results", "..").rstrip("\n"), ""]
    out += ["=" * len(cell), cell, "=" * len(cell), ""]
    if pseudo:
        out += [
            f"{cell} is a pseudo-NMOS {_describe(first.function).removeprefix('an ')} from "
            f"{origin}. It is placed as one pitch-matched row of a driver column beside "
            f"a custom array. {pseudo_devices()} The load is always on, so a "
            "static current flows from the supply while the input is high and the low level "
            "lies above VSS. The cell works from 1.8 V down to its supply floor.",
            "",
        ]
    else:
        out += [
            f"{cell} is {_describe(first.function)} from {origin}. It is placed as "
            "one pitch-matched row of a driver column beside a custom array, and it works from "
            "1.8 V down into subthreshold supplies.",
            "",
        ]
    out += [
        f"The figures on this page were produced by ``{run}``. Delay, output transition and "
        f"internal energy are read from the tables of each corner at grid point ({SLEW_INDEX}, "
        f"{LOAD_INDEX}), counted from 0 along the slew and load axes. This point is "
        f"{point}. Delays are measured at {_percent(DELAY_THRESHOLD)} of the supply, and "
        f"transitions between {_percent(SLEW_LOW)} and {_percent(SLEW_HIGH)}.",
        "",
    ]

    # Pins and area
    out += heading("Pins and area")
    out += [f"The pins of {cell} are listed below. The capacitance of an input is the mean of "
            "its rise and fall capacitance.", ""]
    head = ["Pin", "Direction"] + [f"C at {result.corner.name} (fF)" for result in cell_results]
    rows = [[pin.name, "input"] + [digits(result.inputs[index].capacitance * FF)
                                   for result in cell_results]
            for index, pin in enumerate(first.inputs)]
    rows.append([first.arcs[0].output, "output"] + ["n/a"] * len(cell_results))
    out += rst_table(head, rows)
    out += [f"The area of {cell} is {first.area:.2f} um2.", ""]

    # Timing, energy and leakage
    if pseudo:
        supply_text = (
            "Leakage is given with the input low. With the input high the load and the "
            "pull-down are both on, and the current drawn from the supply in that state is "
            "given as the static current. Both are the power drawn from the supply and the "
            "input source over the supply voltage, and the Liberty leakage when A holds the "
            "static current times the supply.")
        supply_head = ["Leakage !A (pW)", "Static current A (uA)"]
        fo4_note = (" For a pseudo-NMOS cell they are off at every corner, the rise slower and, "
                    "at 1.80 V and 1.60 V, the fall faster than in a chain of the extracted "
                    "cell.")
    else:
        supply_text = ("Leakage is given for each input state, named by its Liberty when "
                       "condition.")
        supply_head = [f"Leakage {state} (pW)" for state in states]
        fo4_note = ""
    out += heading("Timing, energy and leakage")
    out += [
        f"The timing, energy and leakage of {cell} at each corner are listed below. Times are "
        "given in the unit named in the Time unit column, which is ps when every time at that "
        "corner is under 1 ns and ns otherwise. The energy is the internal energy of an output "
        f"rise plus that of an output fall. {supply_text} The FO4 delays are interpolated from "
        f"the tables for a load of {FANOUT} times the input capacitance of the cell, driven by "
        f"an input edge as slow as the cell's own output transition into that load.{fo4_note}",
        "",
    ]
    head = (["Corner", "Supply (V)", "Temperature (C)", "Time unit", "Delay rise", "Delay fall",
             "Transition rise", "Transition fall", "Energy rise + fall (fJ)"]
            + supply_head + ["FO4 rise", "FO4 fall"])
    rows = []
    for result in cell_results:
        arc = result.arcs[0]
        times = [table.at(SLEW_INDEX, LOAD_INDEX) for table in
                 (arc.cell_rise, arc.cell_fall, arc.rise_transition, arc.fall_transition)]
        times += list(fo4(result))
        unit, scale = ("ps", PS) if max(times) < 1e-9 else ("ns", NS)
        energy = (arc.rise_energy.at(SLEW_INDEX, LOAD_INDEX)
                  + arc.fall_energy.at(SLEW_INDEX, LOAD_INDEX))
        if pseudo:
            supply = [digits(result.leakage["!A"] * PW),
                      digits(result.leakage["A"] / result.corner.vdd * UA)]
        else:
            supply = [digits(result.leakage[state] * PW) for state in states]
        rows.append([result.corner.name, _volts(result.corner.vdd), f"{result.corner.temp:g}",
                     unit, *(digits(value * scale) for value in times[:4]),
                     digits(energy * FJ), *supply,
                     *(digits(value * scale) for value in times[4:])])
    out += rst_table(head, rows)

    # Output levels
    if pseudo:
        out += heading("Output levels")
        out += [
            f"The output levels of {cell} at each corner are listed below, in volts and as a "
            "share of the supply. They are DC operating points of the cell with no load, the "
            "low level with the input high and the high level with the input low. Each level "
            f"lies within {_percent(SHARE)} of its rail at every corner listed.",
            "",
        ]
        head = ["Corner", "Supply (V)", "Temperature (C)", "Low level (V)", "Low level (%)",
                "High level (V)", "High level (%)"]
        rows = [[result.corner.name, _volts(result.corner.vdd), f"{result.corner.temp:g}",
                 digits(result.levels.low), digits(result.levels.low / result.corner.vdd * 100),
                 digits(result.levels.high),
                 digits(result.levels.high / result.corner.vdd * 100)]
                for result in cell_results]
        out += rst_table(head, rows)

    # Supply floor
    chain = (f"every output of a {STAGES}-stage chain of the schematic of {cell} lies within "
             f"{_percent(SHARE)} of its rail at both input states, at the model sections "
             "named, with no device mismatch")
    out += heading("Supply floor")
    if pseudo:
        out += [
            "The supply floor is the lowest supply at which both output levels hold, which is "
            f"the lowest at which {chain}. The floor at the temperature of each corner "
            f"characterised is listed below for the {_listed(list(SECTIONS))} sections.",
            "",
        ]
    else:
        out += [
            f"The supply floor is the lowest supply at which {chain}. The floor at the "
            "temperature of each corner is listed below for the "
            f"{_listed(list(SECTIONS))} sections.",
            "",
        ]
    head = ["Corner", "Temperature (C)"] + _floor_columns()
    rows = [[result.corner.name, f"{result.corner.temp:g}"]
            + [f"{result.floor[section]:.3f}" for section in SECTIONS]
            for result in cell_results]
    out += rst_table(head, rows)
    out += [f"The floors of the same chains at {_listed([f'{temp:g}' for temp in TEMPS])} C "
            "are listed below. No floor on this page holds device mismatch. With mismatch, "
            "31-stage chains of lekvane__inv_1 and lekvane__pninv_1 fail at 0.40 V at "
            "the fs section and 25 C, so a slice in an array can need a higher supply.", ""]
    rows = [[f"{temp:g}"] + [f"{first.study_floor[section, temp]:.3f}" for section in SECTIONS]
            for temp in TEMPS]
    out += rst_table(["Temperature (C)"] + _floor_columns(), rows)

    # Corners left out
    if left_out:
        out += heading("Corners not characterised")
        out += [
            f"{cell} is not characterised at the corners listed below, and the Liberty file of "
            "each holds no entry for it. The supply of each corner lies below a floor of the "
            "cell at the corner's temperature, and the highest such floor is given.",
            "",
        ]
        head = ["Corner", "Supply (V)", "Temperature (C)", "Section", "Floor (V)"]
        rows = [[item.corner.name, _volts(item.corner.vdd), f"{item.corner.temp:g}",
                 named(item.section), f"{item.floor:.3f}"] for item in left_out]
        out += rst_table(head, rows)

    if match_fanout is not None:
        out += _match_section(cell, cell_results, match_fanout, next(number))
    if gates:
        out += _gate_section(cell, gates, next(number))
    if kit_pairs:
        out += kit_page.section(cell, list(kit_pairs), next(number))
    return "\n".join(out).rstrip("\n") + "\n"


def _gate_section(cell: str, gates, number: int) -> list[str]:
    for stage in gates:
        if not (0 <= stage.nearest <= stage.farthest and math.isfinite(stage.farthest)):
            raise DatasheetError(f"{cell} stage {stage.index}: gate resistance "
                                 f"{stage.nearest!r} to {stage.farthest!r} ohm is not in order")
    out = rst_heading(f"{number}. Input resistance")
    out += [
        f"A stage of {cell} is split by an inner tap column. Each run of its fingers has its "
        "own input contact, and the runs' inputs are strapped in met1. The resistance from "
        "the driving point of each stage to its nearest and farthest gate is listed below. "
        "It is the effective resistance of the input net in a resistance extraction of the "
        "layout (signoff extract with parasitics rc), with the driving point at the input "
        "pin for the first stage and at the drains of the stage before for a later one.",
        "",
    ]
    head = ["Stage", "Input", "Gates", "Nearest gate (ohm)", "Farthest gate (ohm)"]
    rows = [[str(stage.index), stage.input, str(stage.gates), f"{stage.nearest:.0f}",
             f"{stage.farthest:.0f}"] for stage in gates]
    out += rst_table(head, rows)
    return out


def edge_match(result: Result, fanout: float) -> tuple[float, float, float]:
    """Rise and fall delay at the fanout, and their difference over their mean."""
    rise, fall = fo4(result, fanout)
    return rise, fall, (rise - fall) / ((rise + fall) / 2)


def _match_section(cell: str, cell_results: list[Result], fanout: float,
                   number: int = 4) -> list[str]:
    # The match is stated only at those of its corners that this sheet ran
    held = [name for name in MATCH_CORNERS
            if name in {result.corner.name for result in cell_results}]
    stated = (f"At {_listed(held)} they match within {_percent(MATCH_TOLERANCE)} of their "
              "mean, and the figures of every corner are listed below." if held else
              "The figures of every corner of this sheet are listed below.")
    out = rst_heading(f"{number}. Clock edge match")
    out += [
        f"The rise and fall delays of {cell} match where both of its stages drive the same "
        f"fanout, which is a load of {fanout:g} times its input capacitance. They are read from "
        "the tables at that load, driven by an input edge as slow as the cell's own output "
        f"transition into it, as a chain of {cell} would drive itself. {stated}",
        "",
    ]
    head = ["Corner", "Load (fF)", "Time unit", "Delay rise", "Delay fall", "Difference (%)"]
    rows = []
    for result in cell_results:
        rise, fall, difference = edge_match(result, fanout)
        if result.corner.name in MATCH_CORNERS and abs(difference) > MATCH_TOLERANCE:
            raise DatasheetError(
                f"{cell} at {result.corner.name}: rise and fall delays differ by "
                f"{difference:+.1%} at fanout {fanout:g}, beyond the stated "
                f"{_percent(MATCH_TOLERANCE)}")
        unit, scale = ("ps", PS) if max(rise, fall) < 1e-9 else ("ns", NS)
        load = _fanout_load(result, result.arcs[0], fanout)
        rows.append([result.corner.name, digits(load * FF), unit, digits(rise * scale),
                     digits(fall * scale), f"{difference * 100:+.1f}"])
    out += rst_table(head, rows)
    return out


def write(results: list[Result], run: str, folder: Path, match_fanout: float | None = None,
          left_out: list[LeftOut] | tuple = (), gates: list | tuple = (),
          kit_pairs: list | tuple = (), origin: str = "the Lekvane library") -> Path:
    folder = Path(folder)
    text = sheet(results, run, match_fanout, left_out, gates, kit_pairs, origin)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{results[0].cell}.rst"
    path.write_text(text)
    return path
