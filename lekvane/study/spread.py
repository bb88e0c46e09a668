# ----------------------------------------------------------------------------
# spread.py    Chain floors of the extracted cells over sections
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from lekvane import spice
from lekvane.cells import library
from lekvane.characterise import floor, kit
from lekvane.characterise.floor import FloorError, NoFloor
from lekvane.characterise.merge import MergeError, merge_file
from lekvane.characterise.run import workers
from lekvane.views import banner, rst_heading, rst_table

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

SECTIONS  = ("tt", "ss", "ff", "sf", "fs")
TEMPS     = (-40.0, 27.0, 125.0)
KIT_CELL  = "sky130_fd_sc_hd__inv_1"
KIT_LOGIC = "inv"

# Sections of the schematic floors in the datasheets
SCHEMATIC = SECTIONS

ROOT       = Path(__file__).resolve().parents[2]
REPORT     = ROOT / "doc" / "reports" / "spread.rst"
EXTRACTED  = ROOT / "build" / "extracted"
DATASHEETS = ROOT / "doc" / "datasheets"
WORK       = ROOT / "build" / "study" / "spread"
COMMAND    = "python -m lekvane.study.spread"

MERGED  = "merged.spice"
WRAPPER = "_ports"

# Single stage of lekvane__inv_1 with and without its junction geometry
STAGE_CELL    = "lekvane__inv_1"
STAGE_SECTION = "tt"
STAGE_TEMP    = -40.0
STAGE_SUPPLY  = 0.100
JUNCTION      = re.compile(r"\s(?:ad|as|pd|ps)=\S+", re.I)
BARE          = "_bare"

# Cost of the two ways to the DC levels of lekvane__clkbuf_16 at tt, 27 C,
# as printed by `python -m lekvane.study.spread --measure` on commit 9a08d8b
# (one thread, core 2). Both chains gave a floor of 0.110 V. The sweeps run
# one stage's input from 0 V to each supply that the merged job probed in
# 1 mV steps, in one ngspice start.
COST_CELL    = "lekvane__clkbuf_16"
COST_SECTION = "tt"
COST_TEMP    = 27.0
SWEEP_STEP   = 0.001
COST_RUN     = "9a08d8b"
COST_FLOOR   = 0.110
COST_PROBES  = 9
COST = {
    "merged":         3.3,
    "unmerged":       61.5,
    "sweeps":         3.4,
    "merged sweeps":  1.2,
}


class SpreadError(ValueError):
    pass


FAILURES = (SpreadError, FloorError, MergeError, kit.KitError, spice.SpiceError, OSError)


@dataclass(frozen=True)
class Subject:
    name: str
    logic: str
    kit: bool = False


def subjects() -> list[Subject]:
    found = [Subject(cell.name, "inv" if cell.inverting else "buf") for cell in library()]
    return found + [Subject(KIT_CELL, KIT_LOGIC, kit=True)]


def _temp(temp: float) -> str:
    return f"{temp:g}"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def wrapper(netlist: kit.Netlist) -> tuple[str, str]:
    """A subcircuit with the ports A Y VDD VSS around a kit cell, and its name."""
    name = netlist.name + WRAPPER
    lines = [f".subckt {name} A Y VDD VSS",
             kit.instance("cell", netlist, "A", "Y", "VDD", "VSS"),
             f".ends {name}"]
    return name, "\n".join(lines) + "\n"


def prepare(subject: Subject, folder: Path, extracted: Path = EXTRACTED) -> tuple[str, Path]:
    """The merged netlist in the run folder, and the name of the subcircuit to chain."""
    source = Path(extracted) / f"{subject.name}.spice"
    target = Path(folder) / MERGED
    merge_file(source, target)
    if not subject.kit:
        return subject.name, target
    name, text = wrapper(kit.read_netlist(subject.name, Path(extracted)))
    with target.open("a") as stream:
        stream.write(text)
    return name, target


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def reason(error: NoFloor) -> str:
    return str(error).split(": ", 1)[-1]


def section_floors(subject: Subject, section: str, work: Path, extracted: Path = EXTRACTED,
                   pdk_root=None) -> tuple[dict, int]:
    """Floor at every temperature, or the reason there is none, and the ngspice starts. A
    section whose chains fail at the top of the bracket at one temperature is run again
    one temperature a start, because a job stops at its first failing temperature."""
    folder = Path(work) / f"{subject.name}_{section}"
    cell, netlist = prepare(subject, folder, extracted)
    try:
        return floor.job(cell, netlist, subject.logic, section, list(TEMPS), folder,
                         pdk_root), 1
    except NoFloor:
        pass

    found = {}
    for temp in TEMPS:
        try:
            found.update(floor.job(cell, netlist, subject.logic, section, [temp],
                                   folder / f"{_temp(temp)}C", pdk_root))
        except NoFloor as error:
            found[temp] = reason(error)
    return found, 1 + len(TEMPS)


def strip_junctions(text: str, name: str) -> str:
    """The netlist of a cell without drain and source areas and perimeters, renamed."""
    out = []
    for _, line in spice.logical_lines(text):
        words = line.split()
        if words[0].lower() in (".subckt", ".ends") and len(words) > 1 and words[1] == name:
            words[1] = name + BARE
            line = " ".join(words)
        out.append(JUNCTION.sub("", line))
    return "\n".join(out) + "\n"


def stage_levels(work: Path, extracted: Path = EXTRACTED, pdk_root=None) -> dict[str, float]:
    """Output of one stage with its input low, with and without its junction geometry."""
    folder = Path(work) / "stage"
    source = Path(extracted) / f"{STAGE_CELL}.spice"
    text = source.read_text(errors="replace")
    bare = "bare.spice"
    deck = "\n".join([
        f"* {STAGE_CELL} stage with and without junction geometry",
        spice.header(STAGE_SECTION, STAGE_TEMP, pdk_root).rstrip(),
        f".include {source.resolve()}",
        f".include {bare}",
        "",
        f"vdd vdd 0 {STAGE_SUPPLY:g}",
        f"xfull 0 yfull vdd 0 {STAGE_CELL}",
        f"xbare 0 ybare vdd 0 {STAGE_CELL}{BARE}",
        ".control", "set num_threads=1", "set numdgt=10", "op",
        "print v(yfull) v(ybare)", ".endc", ".end",
    ]) + "\n"
    figures = spice.run(deck, folder, ["v(yfull)", "v(ybare)"],
                        files={bare: strip_junctions(text, STAGE_CELL)})
    found = spice.analysis_temperatures((folder / spice.OUTPUT).read_text(errors="replace"),
                                        folder, SpreadError)
    if len(found) != 1 or abs(found[0] - STAGE_TEMP) > 1e-3:
        raise SpreadError(f"ngspice in {folder} ran its analyses at {found} C, not "
                          f"{_temp(STAGE_TEMP)} C")
    return {"full": figures["v(yfull)"], "bare": figures["v(ybare)"]}


def _timed(function, *args):
    start = time.monotonic()
    return function(*args), time.monotonic() - start


@dataclass
class Runs:
    floors: dict            # cell -> (section, temp) -> floor (V) or reason
    stage: dict[str, float]
    starts: int
    seconds: float


def simulate(work: Path, extracted: Path = EXTRACTED, pdk_root=None,
             jobs: int | None = None) -> Runs:
    chosen = subjects()
    floors = {subject.name: {} for subject in chosen}
    starts, seconds = 1, 0.0
    total = len(chosen) * len(SECTIONS) + 1
    done = 0
    with ProcessPoolExecutor(jobs or workers()) as pool:
        pending = {pool.submit(_timed, section_floors, subject, section, work, extracted,
                               pdk_root): (subject.name, section)
                   for subject in chosen for section in SECTIONS}
        stage = pool.submit(_timed, stage_levels, work, extracted, pdk_root)
        for future in as_completed(pending):
            name, section = pending[future]
            (found, count), took = future.result()
            for temp, value in found.items():
                floors[name][section, temp] = value
            starts += count
            seconds += took
            done += 1
            print(f"[{done}/{total}] {name} {section} ({took:.0f} s)", flush=True)
        levels, took = stage.result()
        seconds += took
        print(f"[{total}/{total}] {STAGE_CELL} stage ({took:.0f} s)", flush=True)
    return Runs(floors, levels, starts, seconds)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def points() -> list[tuple[str, float]]:
    return [(section, temp) for section in SECTIONS for temp in TEMPS]


def check_floors(name: str, floors: dict) -> None:
    for key in points():
        if key not in floors:
            raise SpreadError(f"{name}: no figure at {key[0]}, {_temp(key[1])} C")
        value = floors[key]
        if isinstance(value, str):
            continue
        if isinstance(value, bool) or not (isinstance(value, (int, float))
                                           and floor.BOTTOM <= value <= floor.TOP):
            raise SpreadError(f"{name} at {key[0]}, {_temp(key[1])} C: floor {value!r} is not "
                              f"a supply from {floor.BOTTOM:.3f} to {floor.TOP:.3f} V")


def worst(floors: dict) -> tuple[str, float]:
    """Section and temperature of the greatest floor, the first in section and temperature
    order on a tie. A point with no floor is worse than any floor."""
    check_floors("worst floor", floors)
    missing = [key for key in points() if isinstance(floors[key], str)]
    if missing:
        return missing[0]
    chosen = points()[0]
    for key in points()[1:]:
        if floors[key] > floors[chosen]:
            chosen = key
    return chosen


HEAD = re.compile(r"Floor (\w+)\b.*\(V\)$")


def datasheet_floors(path: Path) -> dict[tuple[str, float], float]:
    """Schematic floors of the datasheet's table at the study temperatures."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise SpreadError(f"datasheet {path} cannot be read ({error})") from None

    def rule(index: int) -> bool:
        return 0 <= index < len(lines) and re.fullmatch(r"=+(?:  +=+)*", lines[index]) is not None

    starts = [index for index, line in enumerate(lines)
              if line.startswith("Temperature (C) ") and rule(index - 1) and rule(index + 1)]
    if len(starts) != 1:
        raise SpreadError(f"{path} holds {len(starts)} tables headed Temperature (C), not one")
    head = starts[0]
    spans = [match.span() for match in re.finditer(r"=+", lines[head - 1])]

    def cells(line: str) -> list[str]:
        found = []
        for number, (first, last) in enumerate(spans):
            end = spans[number + 1][0] if number + 1 < len(spans) else len(line)
            found.append(line[first:end].strip())
        return found

    names = cells(lines[head])
    sections = []
    for name in names[1:]:
        match = HEAD.fullmatch(name)
        if not match:
            raise SpreadError(f"{path}: column {name!r} of the floor table names no section")
        sections.append(match.group(1))

    found = {}
    index = head + 2
    while not rule(index):
        if index >= len(lines):
            raise SpreadError(f"{path}: the floor table has no closing rule")
        row = cells(lines[index])
        try:
            temp, values = float(row[0]), [float(cell) for cell in row[1:]]
        except ValueError:
            raise SpreadError(f"{path} line {index + 1}: floor row {lines[index]!r} is not "
                              "numbers") from None
        for section, value in zip(sections, values):
            found[section, temp] = value
        index += 1

    wanted = [(section, temp) for section in SCHEMATIC for temp in TEMPS]
    if missing := [key for key in wanted if key not in found]:
        raise SpreadError(f"{path}: the floor table lacks " + ", ".join(
            f"{section} {_temp(temp)} C" for section, temp in missing))
    return {key: found[key] for key in wanted}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _figure(value) -> str:
    return "none" if isinstance(value, str) else f"{value:.3f}"


def _listed(items) -> str:
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _floor_table(floors: dict) -> list[str]:
    return rst_table(["Section"] + [f"{_temp(temp)} C (V)" for temp in TEMPS],
                     [[section] + [_figure(floors[section, temp]) for temp in TEMPS]
                      for section in SECTIONS])


def _missing(name: str, floors: dict) -> list[str]:
    out = []
    for section, temp in points():
        value = floors[section, temp]
        if isinstance(value, str):
            out.append(f"{name} has no floor at {section}, {_temp(temp)} C ({value}).")
    return out + [""] if out else []


def report(runs: Runs, schematic: dict) -> str:
    chosen = subjects()
    ours = [subject for subject in chosen if not subject.kit]
    for subject in chosen:
        check_floors(subject.name, runs.floors[subject.name])
    title = "Supply floor spread"
    temps = _listed([_temp(temp) for temp in TEMPS])
    out = [banner("spread.rst", "Chain floors of the extracted cells",
                  f"lekvane.study.spread ({COMMAND})", "..").rstrip("\n"), ""]
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += [
        f"The supply floor of a cell is the lowest supply at which a {floor.STAGES}-stage "
        "chain of its extracted netlist holds full swing at DC. This study gives the floor of "
        f"every cell of the library, with {KIT_CELL} for reference, in the model sections "
        f"{_listed(SECTIONS)} at {temps} C. No floor here holds device mismatch. Every "
        f"figure below was made by ``{COMMAND}``, apart from the costs of section 1.",
        "",
    ]

    # Method
    out += rst_heading("1. Method")
    out += [
        f"A chain holds full swing when, with its first input low and with it high, each of "
        f"its {floor.STAGES} outputs lies within {floor.SHARE:.0%} of its rail. One output "
        "outside fails the chain. The floor is found by bisection on a grid of "
        f"{floor.STEP * 1000:g} mV from {floor.BOTTOM:.3f} V to {floor.TOP:.3f} V, after the "
        "chains are checked to fail at the bottom and hold at the top. A section with no "
        f"floor up to {floor.TOP:.3f} V is listed with the stage that failed there. The "
        "chains are those of the library build, one ngspice start for each cell and "
        "section with the three temperatures in turn.",
        "",
        "The chains are built from the netlists that Magic extracted from the layout, with "
        "their junction areas and perimeters. Magic writes every finger as its own "
        "transistor, so transistors alike in their four nets and every parameter (drain and "
        "source may be swapped, with their areas and perimeters) are merged into one with a "
        f"multiplier. That is exact at DC without mismatch. {COST_CELL} falls from 60 "
        f"transistors to 8. {KIT_CELL} is chained through a subcircuit that ties VPWR and VPB "
        "to VDD and VGND and VNB to VSS.",
        "",
        f"The DC levels of a chain could also be composed from the transfer curve of one "
        f"stage. The cost of both ways for {COST_CELL} at {COST_SECTION}, {_temp(COST_TEMP)} C "
        f"is given below, from run {COST_RUN} on one thread. The sweeps run the input of "
        f"one stage from 0 V to each of the {COST_PROBES} supplies that the bisection probed, "
        f"in {SWEEP_STEP * 1000:g} mV steps, in one ngspice start.",
        "",
    ]
    out += rst_table(["Way to the DC levels", "Time (s)"], [
        ["Chain of the merged netlist", f"{COST['merged']:.1f}"],
        ["Chain of the netlist as extracted", f"{COST['unmerged']:.1f}"],
        ["Stage sweeps, netlist as extracted", f"{COST['sweeps']:.1f}"],
        ["Stage sweeps, merged netlist", f"{COST['merged sweeps']:.1f}"],
    ])
    out += [
        f"Both chains gave a floor of {COST_FLOOR:.3f} V. The study runs the chains of the "
        "merged netlists. A merged chain costs about as much as the sweeps of the netlist "
        "as extracted, and about 2 s more than the sweeps of the merged netlist, which is "
        "small beside the whole study. It gives the levels of the chain itself with no "
        "interpolation between swept points, and it is the chain code that the library "
        "build runs on the schematics, so composition is not built.",
        "",
    ]

    # Floors
    out += rst_heading("2. Floors of the library cells")
    out += ["The floors of each cell are listed below by section and temperature.", ""]
    for subject in ours:
        floors = runs.floors[subject.name]
        out += [f"**{subject.name}**", ""]
        out += _floor_table(floors)
        out += _missing(subject.name, floors)

    # Worst floors
    out += rst_heading("3. Worst floors")
    out += ["The greatest floor of each cell over every section and temperature is listed "
            "below with the point where it lies. On a tie the first point in the order of "
            "the tables is named.", ""]
    rows = []
    for subject in chosen:
        floors = runs.floors[subject.name]
        section, temp = worst(floors)
        rows.append([subject.name, _figure(floors[section, temp]), section, _temp(temp)])
    out += rst_table(["Cell", "Worst floor (V)", "Section", "Temperature (C)"], rows)

    # Kit cell
    reference = "lekvane__inv_1"
    out += rst_heading(f"4. Comparison with {KIT_CELL}")
    out += [f"The floors of {KIT_CELL} are listed below beside those of {reference}. Both "
            "are chained from netlists that Magic extracted.", ""]
    rows = []
    for section in SECTIONS:
        row = [section]
        for name in (reference, KIT_CELL):
            row += [_figure(runs.floors[name][section, temp]) for temp in TEMPS]
        rows.append(row)
    out += rst_table(["Section"] + [f"{name} {_temp(temp)} C (V)"
                                    for name in ("Ours", "Kit") for temp in TEMPS], rows)
    out += _missing(KIT_CELL, runs.floors[KIT_CELL])

    # Schematic against extracted
    out += rst_heading("5. Extracted against schematic floors")
    out += [f"The extracted floors at {_listed(SCHEMATIC)} are listed below beside the "
            "schematic floors of each cell's datasheet, with the difference, extracted less "
            "schematic.", ""]
    rows = []
    for subject in ours:
        for section in SCHEMATIC:
            for temp in TEMPS:
                drawn = schematic[subject.name][section, temp]
                found = runs.floors[subject.name][section, temp]
                change = "" if isinstance(found, str) else f"{(found - drawn) * 1000:+.0f}"
                rows.append([subject.name, section, _temp(temp), f"{drawn:.3f}",
                             _figure(found), change])
    out += rst_table(["Cell", "Section", "Temperature (C)", "Schematic (V)", "Extracted (V)",
                      "Difference (mV)"], rows)
    key = (STAGE_SECTION, STAGE_TEMP)
    drawn = schematic[STAGE_CELL][key]
    found = runs.floors[STAGE_CELL][key]
    out += [
        f"The extracted floor can lie well below the schematic one. For {STAGE_CELL} at "
        f"{STAGE_SECTION}, {_temp(STAGE_TEMP)} C it is {_figure(found)} V against "
        f"{drawn:.3f} V. One stage of the extracted netlist at {STAGE_SUPPLY:.3f} V with its "
        f"input low gives {runs.stage['full']:.4f} V at its output, and "
        f"{runs.stage['bare']:.4f} V with its drain and source areas and perimeters removed. "
        "The schematic carries no junction geometry, so its floors are pessimistic there.",
        "",
    ]

    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


def schematic_floors(folder: Path = DATASHEETS) -> dict:
    return {subject.name: datasheet_floors(Path(folder) / f"{subject.name}.rst")
            for subject in subjects() if not subject.kit}


# ----------------------------------------------------------------------------
# Cost of the chains against the sweeps
# ----------------------------------------------------------------------------

def sweep_deck(cell: str, netlist: Path, supplies: list[float], pdk_root=None) -> str:
    lines = [f"* {cell} stage transfer curves",
             spice.header(COST_SECTION, COST_TEMP, pdk_root).rstrip(),
             f".include {Path(netlist).resolve()}", "",
             f"vdd vdd 0 {supplies[-1]:g}", "vin a 0 0", f"xstage a y vdd 0 {cell}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, supply in enumerate(supplies):
        lines += [f"alter vdd dc {supply:g}", f"dc vin 0 {supply:g} {SWEEP_STEP:g}",
                  f"wrdata sweep_{index}.txt v(y)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def measure(work: Path, extracted: Path = EXTRACTED, pdk_root=None) -> dict[str, float]:
    subject = next(subject for subject in subjects() if subject.name == COST_CELL)
    folder = Path(work) / "cost"
    cell, merged = prepare(subject, folder / "merged", extracted)
    source = Path(extracted) / f"{COST_CELL}.spice"
    temps = [COST_TEMP]

    found = {}
    _, found["merged"] = _timed(floor.job, cell, merged, subject.logic, COST_SECTION, temps,
                                folder / "merged", pdk_root)
    _, found["unmerged"] = _timed(floor.job, cell, source, subject.logic, COST_SECTION, temps,
                                  folder / "unmerged", pdk_root)
    probes = floor.read_probes(folder / "merged" / floor.file_name(COST_SECTION, COST_TEMP))
    supplies = sorted(probe[0] for probe in probes)
    for key, netlist in (("sweeps", source), ("merged sweeps", merged)):
        deck = sweep_deck(cell, netlist, supplies, pdk_root)
        _, found[key] = _timed(spice.run, deck, folder / key.replace(" ", "_"))
    found["probes"] = len(supplies)
    return found


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Supply floor spread study")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--measure", action="store_true",
                        help="time the chains and sweeps of section 1 and write no report")
    arguments = parser.parse_args(argv)

    if arguments.measure:
        try:
            found = measure(arguments.work, arguments.extracted, arguments.pdk_root)
        except FAILURES as error:
            print(f"spread: {error}", file=sys.stderr)
            return 1
        for key, value in found.items():
            print(f"  {key}: {value:.1f}" if key != "probes" else f"  probes: {value}")
        return 0

    start = time.monotonic()
    cores = workers()
    try:
        schematic = schematic_floors()
        runs = simulate(arguments.work, arguments.extracted, arguments.pdk_root, cores)
        text = report(runs, schematic)
    except FAILURES as error:
        print(f"spread: {error}, no report written", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    elapsed = time.monotonic() - start

    for subject in subjects():
        floors = runs.floors[subject.name]
        section, temp = worst(floors)
        print(f"  {subject.name}: worst floor {_figure(floors[section, temp])} V at "
              f"{section}, {_temp(temp)} C")
    print(f"{runs.starts} ngspice starts, {runs.seconds:.0f} core-seconds on {cores} cores, "
          f"{elapsed:.1f} s")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
