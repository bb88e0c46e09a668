# ----------------------------------------------------------------------------
# kit.py    Comparison page and datasheet section against the kit
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import time
from pathlib import Path

from lekvane import spice
from lekvane.characterise import kit as bench
from lekvane.characterise.kit import FANOUT, KIT, Figures, KitError, Pair
from lekvane.views import banner, digits, rst_heading, rst_table

PAGE = "kit_comparison.rst"

# Scale from SI to page units
PS = 1e12
NS = 1e9
US = 1e6
FJ = 1e15


class KitPageError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _check_figures(figures: Figures, where: str) -> None:
    values = (figures.area, figures.rise, figures.fall, figures.energy)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
               for value in values):
        raise KitPageError(f"{where}: area, FO4 delays and energy {values} are not all finite "
                           "and above 0")


def _check(results: dict[str, list[Pair]]) -> None:
    """Every corner must list the same pairs in the same order."""
    if not results:
        raise KitPageError("a comparison needs at least one corner")
    order = None
    areas: dict[str, float] = {}
    for name, corner_pairs in results.items():
        if not corner_pairs:
            raise KitPageError(f"{name}: no pairs")
        names = [(pair.ours.cell, pair.kit.cell) for pair in corner_pairs]
        if len(set(names)) != len(names):
            raise KitPageError(f"{name}: a pair is listed twice")
        if order is None:
            order = names
        elif names != order:
            raise KitPageError(f"{name}: pairs {names} differ from {order}")
        for pair in corner_pairs:
            if pair.corner.name != name:
                raise KitPageError(f"{name}: a pair of corner {pair.corner.name}")
            for figures in (pair.ours, pair.kit):
                where = f"{figures.cell} at {name}"
                _check_figures(figures, where)
                if abs(areas.setdefault(figures.cell, figures.area) - figures.area) > 1e-9:
                    raise KitPageError(f"{where}: area differs between corners")


def _time_unit(values: list[float]) -> tuple[str, float]:
    longest = max(values)
    if longest < 1e-9:
        return "ps", PS
    return ("ns", NS) if longest < 1e-6 else ("us", US)


def _ratio(ours: float, kit: float) -> str:
    return f"{ours / kit:.2f}"


# ----------------------------------------------------------------------------
# Comparison page
# ----------------------------------------------------------------------------

def _bench_text() -> str:
    return (
        "Each cell of a pair is measured in a chain of its own copies, each chain in its "
        "own ngspice transient. A shaping copy drives the driver and "
        f"{FANOUT - 1} more copies, the driver drives the cell under test and {FANOUT - 1} "
        f"more, and the cell under test drives {FANOUT}. Every copy on those nodes drives "
        f"{FANOUT} more, so the driver, the cell under test and each cell it drives see a "
        f"fanout of {FANOUT}, with input edges shaped by the same fanout. Delays run from "
        "the input's mid point to the output's. The "
        "energy per transition is the supply energy of the cell under test over one full "
        "input cycle, less its leakage, halved, and it includes the charging of the load.")


def page(results: dict[str, list[Pair]], run: str) -> str:
    """Comparison of every pair at every corner in reStructuredText."""
    _check(results)
    if not run.strip() or "``" in run or "\n" in run:
        raise KitPageError(f"run {run!r} is not one line of plain text")
    first = next(iter(results.values()))
    title = "Comparison with the kit"

    out = [banner(PAGE, "Lekvane cells against their kit namesakes",
                  "lekvane.views.kit from the kit comparison bench", "..").rstrip("\n"), ""]
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += [
        f"Every CMOS cell of the Lekvane library that has a namesake in {KIT} is compared "
        "with it on one FO4 testbench. Both cells of a pair are extracted by "
        "``signoff extract`` and simulated with the kit's models from libs.tech/combined. "
        f"The figures on this page were produced by ``{run}``.",
        "",
    ]

    # Area
    out += rst_heading("1. Area")
    out += [
        "The areas of the pairs are listed below. A Lekvane cell's area is its drawn width "
        "times its pitch and includes its own tap column, and a kit cell's is taken from "
        "the SIZE line of the kit's LEF.",
        "",
    ]
    rows = [[pair.ours.cell, pair.kit.cell, f"{pair.ours.area:.2f}", f"{pair.kit.area:.2f}",
             _ratio(pair.ours.area, pair.kit.area)] for pair in first]
    out += rst_table(["Cell", "Kit cell", "Area (um2)", "Kit area (um2)", "Area ratio"], rows)

    # Delay and energy
    out += rst_heading("2. FO4 delay and energy")
    out += [
        f"The FO4 delays and energy of each pair at each corner are listed below. "
        f"{_bench_text()} Times are given in the unit named in the Time unit column, which "
        "is ps when every time in the row is under 1 ns, ns when every time is under 1 us "
        "and us otherwise.",
        "",
    ]
    head = ["Corner", "Cell", "Time unit", "FO4 rise", "Kit FO4 rise", "FO4 fall",
            "Kit FO4 fall", "Energy (fJ)", "Kit energy (fJ)"]
    rows = []
    for name, corner_pairs in results.items():
        for pair in corner_pairs:
            rows.append([name, pair.ours.cell, *_delay_energy(pair)])
    out += rst_table(head, rows)
    return "\n".join(out).rstrip("\n") + "\n"


def _delay_energy(pair: Pair) -> list[str]:
    times = [pair.ours.rise, pair.kit.rise, pair.ours.fall, pair.kit.fall]
    unit, scale = _time_unit(times)
    return [unit, *(digits(value * scale) for value in times),
            digits(pair.ours.energy * FJ), digits(pair.kit.energy * FJ)]


def write(results: dict[str, list[Pair]], run: str, path: Path) -> Path:
    text = page(results, run)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Datasheet section
# ----------------------------------------------------------------------------

def section(cell: str, cell_pairs: list[Pair], number: int) -> list[str]:
    """Datasheet section of one cell against its kit namesake, one row a corner."""
    if not cell_pairs:
        raise KitPageError(f"{cell}: no kit comparison to show")
    ours = {pair.ours.cell for pair in cell_pairs}
    kits = {pair.kit.cell for pair in cell_pairs}
    corners = [pair.corner.name for pair in cell_pairs]
    if ours != {cell} or len(kits) != 1:
        raise KitPageError(f"{cell}: pairs of {sorted(ours)} against {sorted(kits)}")
    if len(set(corners)) != len(corners):
        raise KitPageError(f"{cell}: a corner is listed twice in {corners}")
    for pair in cell_pairs:
        for figures in (pair.ours, pair.kit):
            _check_figures(figures, f"{figures.cell} at {pair.corner.name}")
    first = cell_pairs[0]
    kit = first.kit.cell

    out = rst_heading(f"{number}. Comparison with {kit}")
    out += [
        f"{cell} is compared below with {kit}, the cell of the same function and drive in "
        f"{KIT}. Its area is {first.ours.area:.2f} um2 against {first.kit.area:.2f} um2. "
        f"{_bench_text()} These FO4 delays come from a chain of extracted cells, so they "
        "differ a little from those interpolated from the tables.",
        "",
    ]
    head = ["Corner", "Time unit", "FO4 rise", "Kit FO4 rise", "FO4 fall", "Kit FO4 fall",
            "Energy (fJ)", "Kit energy (fJ)"]
    out += rst_table(head, [[pair.corner.name, *_delay_energy(pair)] for pair in cell_pairs])
    return out


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lekvane.views.kit")
    parser.add_argument("--extract", action="store_true",
                        help="extract the kit cells with signoff first")
    parser.add_argument("--out", default=str(bench.WORK), help="run folders and the page")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        if args.extract:
            bench.extract()
        start = time.monotonic()
        results = bench.compare_corners(out)
        seconds = time.monotonic() - start
        path = write(results, "python -m lekvane.views.kit", out / PAGE)
    except (KitError, spice.SpiceError, KitPageError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    pairs = next(iter(results.values()))
    print(f"compared {len(pairs)} pairs at {len(results)} corners: "
          f"{2 * len(pairs) * len(results)} ngspice starts, {seconds:.0f} s")
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
