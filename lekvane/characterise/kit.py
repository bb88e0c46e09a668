# ----------------------------------------------------------------------------
# kit.py    FO4 bench against the kit's cells of the same name
# ----------------------------------------------------------------------------

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lekvane import spice
from lekvane.extract import signoff_extract
from lekvane.cells import Cell, library
from lekvane.characterise.deck import SCALE_CAPACITANCE
from lekvane.characterise.measure import SETTLED, MeasureError, crossing, integral
from lekvane.characterise.model import DELAY_THRESHOLD, ROOT, Corner, corners

KIT       = "sky130_fd_sc_hd"
KIT_LEF   = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
CONFIG    = "signoff/lekvane.toml"
EXTRACTED = ROOT / "build" / "extracted"
WORK      = ROOT / "build" / "kit"

CORNERS = ("tt_025C_1v80", "tt_025C_0v40")

# Bench timing in multiples of a chain's own time scale, the time its weakest
# transistor takes to swing SCALE_CAPACITANCE over the supply
HALF   = 100.0      # each input level is held this long
RAMP   = 1.0        # source edge into the first stage
POINTS = 500        # most time step, as a share of the longest chain

# At 500 steps the FO4 delays moved by 0.41% at most from those at 2000
# (lekvane__clkbuf_16, sky130_fd_sc_hd__clkbuf_16 and lekvane__inv_1 at
# tt_025C_0v40, lekvane__clkbuf_16 at tt_025C_1v80), and the slowest chain
# ran 2.5 times faster.

# Share of each half, at its end, over which the leakage is averaged
QUIET = 0.1

# The default charge tolerance of 1e-14 C is more than a node holds at
# 0.40 V, so the truncation error never shortened a step there and a fast
# chain's edges were read from steps sized for the slow chain. At 1e-18 C
# the FO4 delays of the inv_1 pair lie within 0.5% of those at a step 50
# times finer (tt_025C_0v40).
CHGTOL = 1e-18

# ngspice puts a vector into a command with six significant digits, so the
# source times and the stop time are that much off the printed figures
ROUNDING = 1e-5

FANOUT    = 4
WAVEFORMS = "bench.txt"
TIMEOUT   = 1800.0     # s, all eight pairs at one corner took about 200 s

# Port names of both libraries by what the bench ties them to
ROLES = {
    "A": "input",
    "Y": "output", "X": "output",
    "VDD": "supply", "VPWR": "supply", "VPB": "supply",
    "VSS": "ground", "VGND": "ground", "VNB": "ground",
}

DEVICE = re.compile(r"\b(sky130_fd_pr__\w+)\b")
SIZE   = re.compile(r"\b([wl])\s*=\s*(\S+)", re.I)


class KitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Pairs and areas
# ----------------------------------------------------------------------------

def kit_name(cell: Cell) -> str:
    return f"{KIT}__{cell.name.removeprefix('lekvane__')}"


def kit_lef(pdk_root=None) -> Path:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set and no kit root was given")
    return Path(root) / KIT_LEF


def lef_sizes(path: Path) -> dict[str, tuple[float, float]]:
    """Width and height (um) of every macro, from its SIZE line."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"kit LEF {path} cannot be read ({error})") from None

    sizes = {}
    macro = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif len(words) >= 2 and words[0] == "END" and words[1] == macro:
            macro = None
        elif words[:1] == ["SIZE"] and macro is not None:
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                width, height = float(words[1]), float(words[3])
            except ValueError:
                raise KitError(f"{path} line {number}: SIZE of {macro} is not "
                               f"'SIZE W BY H ;': {line.strip()!r}") from None
            if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
                raise KitError(f"{path} line {number}: SIZE of {macro} is not a positive area")
            if macro in sizes:
                raise KitError(f"{path} line {number}: a second SIZE for {macro}")
            sizes[macro] = (width, height)
    return sizes


def pairs(cells: list[Cell] | None = None,
          sizes: dict[str, tuple[float, float]] | None = None) -> list[tuple[Cell, str]]:
    """CMOS cells with a kit cell of the same function and drive, in the order given."""
    sizes = lef_sizes(kit_lef()) if sizes is None else sizes
    chosen = library() if cells is None else cells
    return [(cell, kit_name(cell)) for cell in chosen
            if cell.style == "cmos" and kit_name(cell) in sizes]


def kit_area(name: str, sizes: dict[str, tuple[float, float]]) -> float:
    if name not in sizes:
        raise KitError(f"the kit LEF has no MACRO {name}")
    width, height = sizes[name]
    return round(width * height, 6)


def our_area(cell: Cell) -> float:
    # Drawing pulls in gdsfactory, which a writer that only reads figures never needs
    from lekvane.characterise.run import area
    return area(cell)


# ----------------------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Netlist:
    name: str
    path: Path
    ports: tuple[str, ...]
    devices: tuple[tuple[str, float, float], ...]   # distinct model, w and l (um)


def read_netlist(name: str, folder: Path = EXTRACTED) -> Netlist:
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise KitError(f"{path} is missing: extract {name} with "
                       f"`signoff extract {CONFIG} {name}` (or run make library) first")
    text = path.read_text(errors="replace")

    ports = None
    inside = False
    devices = set()
    for number, line in spice.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and words[1] == name:
            ports, inside = tuple(words[2:]), True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and (model := DEVICE.search(line)):
            sizes = {key.lower(): spice.spice_number(value) for key, value in SIZE.findall(line)}
            if sizes.get("w") is None or sizes.get("l") is None:
                raise KitError(f"{path} line {number}: {model.group(1)} without a readable "
                               "w and l")
            devices.add((model.group(1), sizes["w"], sizes["l"]))

    if ports is None:
        raise KitError(f"{path} holds no .subckt {name}")
    unknown = [port for port in ports if port.upper() not in ROLES]
    if unknown:
        raise KitError(f"{path}: ports {', '.join(unknown)} of {name} have no place on the "
                       "bench")
    roles = [ROLES[port.upper()] for port in ports]
    for role in ("input", "output", "supply", "ground"):
        count = roles.count(role)
        if count == 0 or (role in ("input", "output") and count > 1):
            raise KitError(f"{path}: {name} has {count} {role} ports in {' '.join(ports)}")
    if not devices:
        raise KitError(f"{path}: {name} holds no kit transistors")
    return Netlist(name, path, ports, tuple(sorted(devices)))


# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Chain:
    """One FO4 chain of a cell, its nodes and vectors named by tag."""

    tag: str
    cell: str
    netlist: Netlist
    inverting: bool
    area: float                # um2

    @property
    def vectors(self) -> tuple[str, str, str, str]:
        """Input and output of the cell under test and its supply and ground leads."""
        tag = self.tag
        return f"v({tag}_a)", f"v({tag}_y)", f"i(vdd_{tag})", f"i(vss_{tag})"


def instance(name: str, netlist: Netlist, input: str, output: str, supply: str,
             ground: str = "0") -> str:
    nodes = {"input": input, "output": output, "supply": supply, "ground": ground}
    pins = " ".join(nodes[ROLES[port.upper()]] for port in netlist.ports)
    return f"x{name} {pins} {netlist.name}"


def chain_lines(chain: Chain, vdd: float) -> list[str]:
    """Source, shaper, driver, cell under test and their loads. The shaper, the driver and
    the cell under test each drive four copies, and every copy beside them drives four
    more, whose outputs are left open."""
    tag, netlist = chain.tag, chain.netlist

    # A current source into 1 ohm drives the first stage. A voltage source
    # whose lead carries no DC current, as an input source or an ammeter in the
    # output does, stopped ngspice on a small timestep in a bench of all eight
    # kit chains (tt_025C_1v80). The same deck ran at abstol 1e-12, so such a
    # branch current cannot converge to within 1e-16 A.
    lines = [
        f"* {chain.cell}",
        f"vdd_{tag} vdd_{tag} 0 {vdd:g}",
        f"vss_{tag} vss_{tag} 0 0",
        f"iin_{tag} 0 {tag}_s pwl(0 0 1 0)",
        f"rin_{tag} {tag}_s 0 1",
    ]

    # Shaper, driver and the cell under test on its own supply
    stages = (("shaper", f"{tag}_s", f"{tag}_d", "vdd", "0"),
              ("driver", f"{tag}_d", f"{tag}_a", "vdd", "0"),
              ("dut", f"{tag}_a", f"{tag}_y", f"vdd_{tag}", f"vss_{tag}"))
    for name, node, out, supply, ground in stages:
        lines.append(instance(f"{tag}_{name}", netlist, node, out, supply, ground))

    # Copies beside the driver and the cell under test, and the four the cell
    # under test drives, each loaded by four more. With the driver's side
    # copies unloaded, the FO4 rise of the inv_1 pair at tt_025C_0v40 came out
    # 6% short of a longer chain whose every stage sees a fanout of 4.
    sides = (("d", f"{tag}_d", FANOUT - 1),
             ("a", f"{tag}_a", FANOUT - 1),
             ("y", f"{tag}_y", FANOUT))
    for stem, node, count in sides:
        for copy in range(count):
            out = f"{tag}_{stem}{copy}"
            lines.append(instance(f"{tag}_side_{stem}{copy}", netlist, node, out, "vdd"))
            for load in range(FANOUT):
                lines.append(instance(f"{tag}_load_{stem}{copy}_{load}", netlist, out,
                                      f"{tag}_open_{stem}{copy}_{load}", "vdd"))
    return lines


def stage_count() -> int:
    """Cells in one chain."""
    return 3 + 2 * (FANOUT - 1) * (1 + FANOUT) + FANOUT * (1 + FANOUT)


def device_types(chains: list[Chain]) -> list[tuple[str, float, float]]:
    return sorted({device for chain in chains for device in chain.netlist.devices})


def probe_lines(index: int, device: tuple[str, float, float]) -> list[str]:
    """One finger with gate and drain at its on level, its current in vprobe."""
    model, width, length = device
    size = f"w={width:g} l={length:g}"
    if "nfet" in model:
        return [f"vprobe{index} probe{index} 0 0",
                f"xprobe{index} vdd vdd probe{index} 0 {model} {size}"]
    if "pfet" in model:
        return [f"vprobe{index} vdd probe{index} 0",
                f"xprobe{index} 0 0 probe{index} vdd {model} {size}"]
    raise KitError(f"device {model} is neither an nfet nor a pfet")


def fold(target: str, names: list[str], greatest: bool) -> list[str]:
    """Control lines that set a vector to the least or greatest of others, one pair at a
    time, because ngspice refuses a long nested expression."""
    if not names:
        raise KitError(f"no values to pick {target} from")
    sign = "+" if greatest else "-"
    lines = [f"let {target} = {names[0]}"]
    for name in names[1:]:
        lines.append(f"let {target} = ({target} + {name} {sign} abs({target} - {name})) / 2")
    return lines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bench_deck(corner: Corner, chains: list[Chain], pdk_root=None) -> str:
    vdd = corner.vdd
    devices = device_types(chains)
    index = {device: number for number, device in enumerate(devices)}

    lines = [f"* kit comparison bench at {corner.name}",
             spice.header(corner.process, corner.temp, pdk_root).rstrip()]
    for path in sorted({str(chain.netlist.path.resolve()) for chain in chains}):
        lines.append(f".include {path}")
    lines.append(f"vdd vdd 0 {vdd:g}")
    for device, number in index.items():
        lines += probe_lines(number, device)
    for chain in chains:
        lines += chain_lines(chain, vdd)

    # Trapezoidal steps rang at 1.3e-7 A in the supply lead of the
    # sky130_fd_sc_hd__inv_2 chain at tt_025C_1v80, which made its leakage
    # negative. Gear steps do not ring there, and its FO4 delays moved by 0.02%.
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"option chgtol={CHGTOL:g}", "option method=gear", "op"]
    for number in index.values():
        lines += [f"let on{number} = abs(i(vprobe{number}))", f"print on{number}"]

    # Each chain holds its input levels for its own time, so a fast chain's
    # leakage is never integrated over a slow chain's settling
    stops = []
    for chain in chains:
        tag = chain.tag
        lines += fold(f"weak_{tag}", [f"on{index[device]}" for device in chain.netlist.devices],
                      False)
        lines += [
            f"let scale_{tag} = {SCALE_CAPACITANCE:g} * {vdd:g} / weak_{tag}",
            f"let half_{tag} = {HALF:g} * scale_{tag}",
            f"let up_{tag} = half_{tag} + {RAMP:g} * scale_{tag}",
            f"let back_{tag} = 2 * half_{tag}",
            f"let down_{tag} = back_{tag} + {RAMP:g} * scale_{tag}",
            f"print weak_{tag}",
            f"print half_{tag}",
            f"alter @iin_{tag}[pwl] = [ 0 0 $&half_{tag} 0 $&up_{tag} {vdd:g} "
            f"$&back_{tag} {vdd:g} $&down_{tag} 0 ]",
        ]
        stops.append(f"half_{tag}")
    lines += fold("longest", stops, True)
    lines += ["let stop = 3 * longest",
              f"let step = stop / {POINTS}",
              "print stop",
              "tran $&step $&stop",
              f"wrdata {WAVEFORMS} " + " ".join(vector for chain in chains
                                                 for vector in chain.vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure_names(chains: list[Chain]) -> list[str]:
    devices = device_types(chains)
    return ([f"on{number}" for number in range(len(devices))]
            + [f"{kind}_{chain.tag}" for chain in chains for kind in ("weak", "half")]
            + ["stop"])


# ----------------------------------------------------------------------------
# Waveforms and figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    cell: str
    tag: str
    area: float                # um2
    rise: float                # s, FO4 delay of the output rise
    fall: float                # s, FO4 delay of the output fall
    energy: float              # J per transition, leakage removed
    half: float                # s, each input level held this long


@dataclass(frozen=True)
class Pair:
    corner: Corner
    ours: Figures
    kit: Figures


def read_waveforms(path: Path, chains: list[Chain]) -> dict[str, np.ndarray]:
    lines = spice.wrdata_lines(path, "bench waveform file", KitError)
    head = [word.lower() for word in lines[0]]
    wanted = ["time"] + [vector for chain in chains for vector in chain.vectors]
    if head != wanted:
        raise KitError(f"{path}: header {' '.join(lines[0])!r} is not {' '.join(wanted)!r}")
    rows = spice.wrdata_rows(path, lines, "bench waveform file", KitError)
    if len(rows) < 3 or np.any(np.diff(rows[:, 0]) <= 0):
        raise KitError(f"{path}: {len(rows)} rows whose time does not increase")
    return {name: rows[:, column] for column, name in enumerate(wanted)}


def _at(time: np.ndarray, values: np.ndarray, moment: float) -> float:
    return float(np.interp(moment, time, values))


def _mean(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise KitError(f"fewer than two time points from {start:.6g} to {stop:.6g} s")
    return integral(time[keep], values[keep]) / (time[keep][-1] - time[keep][0])


def _crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool,
              start: float, stop: float) -> float:
    keep = (time >= start) & (time <= stop)
    return crossing(time[keep], values[keep], level, rising)


def chain_figures(chain: Chain, waves: dict[str, np.ndarray], half: float,
                  vdd: float) -> Figures:
    """FO4 delays and energy per transition of the cell under test. The input of the cell
    under test is low in the first and third half and high in the second."""
    time = waves["time"]
    input, output, supply, _ = (waves[name] for name in chain.vectors)
    where = f"{chain.cell} ({chain.tag})"
    if not (math.isfinite(half) and half > 0):
        raise KitError(f"{where}: half period {half!r} s is not a time above 0")
    if time[-1] < 3 * half * (1 - ROUNDING):
        raise KitError(f"{where}: the transient stops at {time[-1]:.6g} s, before "
                       f"{3 * half:.6g} s")

    # Settled output at the end of every half
    high_first = chain.inverting
    for number, high in ((1, high_first), (2, not high_first), (3, high_first)):
        moment = min(number * half, float(time[-1]))
        level = _at(time, output, moment)
        rail = vdd if high else 0.0
        if abs(level - rail) > SETTLED * vdd:
            raise KitError(f"{where}: output at {level:.4g} V at {moment:.6g} s, not within "
                           f"{SETTLED:.0%} of {rail:g} V, so the bench's half period of "
                           f"{half:.6g} s is too short")

    # Leakage at the end of each input level
    leakage_low = _mean(time, -supply, (1 - QUIET) * half, half)
    leakage_high = _mean(time, -supply, (2 - QUIET) * half, 2 * half)
    if leakage_low <= 0 or leakage_high <= 0:
        raise KitError(f"{where}: leakage {leakage_low:g} A, {leakage_high:g} A is not drawn "
                       "from the supply")

    # Delays from the input's mid point to the output's, the input rising first
    middle = DELAY_THRESHOLD * vdd
    try:
        input_first = _crossing(time, input, middle, True, half, 2 * half)
        output_first = _crossing(time, output, middle, not chain.inverting, half, 2 * half)
        input_second = _crossing(time, input, middle, False, 2 * half, 3 * half)
        output_second = _crossing(time, output, middle, chain.inverting, 2 * half, 3 * half)
    except MeasureError as error:
        raise KitError(f"{where}: {error}") from None
    first, second = output_first - input_first, output_second - input_second
    rise, fall = (second, first) if chain.inverting else (first, second)

    # One full input cycle, less the leakage of the input state in force
    keep = (time >= half) & (time <= 3 * half)
    drawn = integral(time[keep], -supply[keep]) * vdd
    span_start, span_stop = float(time[keep][0]), float(time[keep][-1])
    leakage = vdd * (leakage_low * (input_first - span_start)
                     + leakage_high * (input_second - input_first)
                     + leakage_low * (span_stop - input_second))
    energy = float(drawn - leakage) / 2
    if not energy > 0:
        raise KitError(f"{where}: energy per transition {energy:g} J is not drawn from the "
                       "supply")
    return Figures(chain.cell, chain.tag, chain.area, float(rise), float(fall), energy,
                   float(half))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def chains_of(cells: list[Cell] | None = None, netlists: Path = EXTRACTED,
              pdk_root=None) -> list[tuple[Chain, Chain]]:
    """Our chain and the kit's for every cell that has a namesake, netlists read and areas
    taken."""
    sizes = lef_sizes(kit_lef(pdk_root))
    found = pairs(cells, sizes)
    if not found:
        raise KitError(f"no CMOS cell of {[cell.name for cell in cells or library()]} has a "
                       f"namesake in {KIT}")
    return [(Chain(f"o{number}", cell.name, read_netlist(cell.name, netlists),
                   cell.inverting, our_area(cell)),
             Chain(f"k{number}", name, read_netlist(name, netlists), cell.inverting,
                   kit_area(name, sizes)))
            for number, (cell, name) in enumerate(found)]


def run_chain(corner: Corner, chain: Chain, folder: Path, pdk_root=None) -> Figures:
    """One chain at one corner, in one ngspice start of its own, so that its time step
    follows its own speed."""
    folder = Path(folder)
    (folder / WAVEFORMS).unlink(missing_ok=True)
    figures = spice.run(bench_deck(corner, [chain], pdk_root), folder, figure_names([chain]),
                        TIMEOUT)
    for name, value in figures.items():
        if name.startswith("on") and not value > 0:
            raise KitError(f"{corner.name}: {name} current {value:g} A is not above 0")
    waves = read_waveforms(folder / WAVEFORMS, [chain])
    return chain_figures(chain, waves, figures[f"half_{chain.tag}"], corner.vdd)


def run_bench(corner: Corner, chain_pairs: list[tuple[Chain, Chain]], folder: Path,
              pdk_root=None, jobs: int | None = None) -> list[Pair]:
    """Every pair at one corner, each chain in a folder and an ngspice start of its own."""
    return run_corners([corner], chain_pairs, {corner.name: Path(folder)}, pdk_root,
                       jobs)[corner.name]


def run_corners(chosen: list[Corner], chain_pairs: list[tuple[Chain, Chain]],
                folders: dict[str, Path], pdk_root=None,
                jobs: int | None = None) -> dict[str, list[Pair]]:
    """Every chain at every corner on a pool of one ngspice start a core."""
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as pool:
        futures = {(item.name, chain.tag): pool.submit(run_chain, item, chain,
                                                       folders[item.name] / chain.tag,
                                                       pdk_root)
                   for item in chosen for pair in chain_pairs for chain in pair}
        found = {key: future.result() for key, future in futures.items()}
    return {item.name: [Pair(item, found[item.name, ours.tag], found[item.name, kit.tag])
                        for ours, kit in chain_pairs]
            for item in chosen}


def find_corner(name: str) -> Corner:
    known = {item.name: item for item in corners()}
    if name not in known:
        raise KitError(f"corner {name} is not one of {', '.join(known)}")
    return known[name]


def compare(corner_name: str, folder: Path, cells: list[Cell] | None = None,
            netlists: Path = EXTRACTED, pdk_root=None) -> list[Pair]:
    return run_bench(find_corner(corner_name), chains_of(cells, netlists, pdk_root), folder,
                     pdk_root)


def compare_corners(work: Path = WORK, cells: list[Cell] | None = None,
                    netlists: Path = EXTRACTED, pdk_root=None,
                    names: tuple[str, ...] = CORNERS,
                    jobs: int | None = None) -> dict[str, list[Pair]]:
    """Every pair at every corner named, one ngspice start a chain and corner."""
    chain_pairs = chains_of(cells, netlists, pdk_root)
    chosen = [find_corner(name) for name in names]
    return run_corners(chosen, chain_pairs, {item.name: Path(work) / item.name
                                             for item in chosen}, pdk_root, jobs)


def for_cell(results: dict[str, list[Pair]], cell: str) -> list[Pair]:
    """The pairs of one of our cells, one a corner."""
    return [pair for corner_pairs in results.values() for pair in corner_pairs
            if pair.ours.cell == cell]


def extract(cells: list[Cell] | None = None, folder: Path = EXTRACTED,
            pdk_root=None) -> list[Path]:
    """The kit namesakes through signoff extract, into the folder of our netlists."""
    names = [name for _, name in pairs(cells, lef_sizes(kit_lef(pdk_root)))]
    return list(signoff_extract(CONFIG, names, folder, WORK / "signoff", KitError).values())
