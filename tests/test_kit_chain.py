# ----------------------------------------------------------------------------
# test_kit_chain.py    FO4 chains of the inv_1 pair against the kit report
# ----------------------------------------------------------------------------

import math
from pathlib import Path
from time import monotonic

import numpy as np
import pytest

from lekvane import spice
from report_tables import section, sections, tables

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
REPORT    = ROOT / "doc" / "reports" / "kit_comparison.rst"

OURS = "lekvane__inv_1"
KIT  = "sky130_fd_sc_hd__inv_1"
TAGS = {OURS: "o", KIT: "k"}

# Report columns of each cell, rise then fall
COLUMNS = {OURS: ("FO4 rise", "FO4 fall"), KIT: ("Kit FO4 rise", "Kit FO4 fall")}
UNITS   = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}

BOUND   = 0.10    # agreement with the report
SETTLED = 0.02    # share of the supply off a rail when a level ends
FANOUT  = 4

# Two shapers, the driver, the stage measured and its load. The third to
# fifth stages gave delays within 0.3% of each other at both corners, so the
# stage measured sees edges shaped as its own.
STAGES   = 5
MEASURED = 3

# Each transient takes at most stop / POINTS a step. At 4000 steps every
# delay of the pair moved by under 0.2% at both corners.
POINTS = 1000

# Supply (V) of each corner, both at tt and 25 C
CORNERS = {"tt_025C_1v80": 1.8, "tt_025C_0v40": 0.4}

# Each input level is held this long (s), several times the settling of the
# whole chain. The kit cell is about thirty times slower than ours at 0.40 V,
# so each chain has its own transient.
HOLD = {
    ("tt_025C_1v80", OURS): 3e-9,  ("tt_025C_1v80", KIT): 3e-9,
    ("tt_025C_0v40", OURS): 30e-6, ("tt_025C_0v40", KIT): 900e-6,
}

# Port names of both libraries by the node they are tied to
ROLES = {
    "A": "input", "Y": "output",
    "VDD": "supply", "VPWR": "supply", "VPB": "supply",
    "VSS": "ground", "VGND": "ground", "VNB": "ground",
}


class ChainError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveforms and delays
# ----------------------------------------------------------------------------

def read_waves(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with one time scale and vector names."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ChainError(f"waveform file {path} cannot be read ({error})") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    wanted = ["time"] + names
    if not lines or [word.lower() for word in lines[0]] != wanted:
        head = " ".join(lines[0]) if lines else "nothing"
        raise ChainError(f"{path} starts with {head!r}, not {' '.join(wanted)!r}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ChainError(f"{path} line {number} holds a value that is not a number") \
                from None
        if len(row) != len(wanted) or not all(math.isfinite(value) for value in row):
            raise ChainError(f"{path} line {number} does not hold {len(wanted)} finite values")
        rows.append(row)
    table = np.array(rows)
    if len(rows) < 3 or np.any(np.diff(table[:, 0]) <= 0):
        raise ChainError(f"{path}: {len(rows)} rows whose time does not increase")
    return {name: table[:, column] for column, name in enumerate(wanted)}


def crossings(time: np.ndarray, values: np.ndarray, level: float) -> list[tuple[float, bool]]:
    """Every moment the values pass the level, and whether they rise through it."""
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        share = (level - values[index - 1]) / (values[index] - values[index - 1])
        moment = time[index - 1] + share * (time[index] - time[index - 1])
        found.append((float(moment), bool(above[index])))
    return found


def one_edge_each(time: np.ndarray, values: np.ndarray, level: float,
                  what: str) -> dict[bool, float]:
    edges = crossings(time, values, level)
    if sorted(rising for _, rising in edges) != [False, True]:
        raise ChainError(f"{what} passes {level:g} V {len(edges)} times, not once each way")
    return {rising: moment for moment, rising in edges}


def stage_delays(time: np.ndarray, input: np.ndarray, output: np.ndarray,
                 level: float) -> dict[str, float]:
    """Delays of an inverting stage from its input's crossing of the level to its output's,
    for the output rise and the output fall."""
    into = one_edge_each(time, input, level, "input")
    out = one_edge_each(time, output, level, "output")
    delays = {"rise": out[True] - into[False], "fall": out[False] - into[True]}
    for edge, delay in delays.items():
        if not delay > 0:
            raise ChainError(f"output {edge} passes {level:g} V {-delay:.4g} s before its input")
    return delays


def check_settled(time: np.ndarray, values: np.ndarray, moments: list[float], vdd: float,
                  what: str) -> None:
    """The values lie within SETTLED of a rail at every moment given."""
    for moment in moments:
        if not time[0] <= moment <= time[-1] * (1 + 1e-6):
            raise ChainError(f"{what}: {moment:.6g} s lies outside the transient, "
                             f"{time[0]:.6g} s to {time[-1]:.6g} s")
        level = float(np.interp(moment, time, values))
        if min(abs(level), abs(level - vdd)) > SETTLED * vdd:
            raise ChainError(f"{what} at {level:.4g} V at {moment:.6g} s, not within "
                             f"{SETTLED:.0%} of a rail")


def agrees(measured: float, reported: float) -> bool:
    return abs(measured / reported - 1) <= BOUND


def swap_shows(measured: dict[str, float], reported: dict[str, float]) -> bool:
    """The swapped comparison, rise against fall, fails the bound."""
    return not (agrees(measured["rise"], reported["fall"])
                and agrees(measured["fall"], reported["rise"]))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def positive(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise ChainError(f"{where}: {text!r} is not a positive number")
    return value


def report_delays(text: str, corner: str) -> dict[str, dict[str, float]]:
    """FO4 rise and fall (s) of the pair at one corner, by cell."""
    # The shared reader asserts on a missing section or a broken table, and
    # the swap test's listed miss must not take that for its own assertion
    try:
        report = sections(text)
        [areas] = tables(section(report, 1))
        found = tables(section(report, 2))
    except (AssertionError, IndexError, ValueError) as error:
        raise ChainError(f"the report cannot be read ({error})") from None

    names = [row.get("Kit cell") for row in areas if row.get("Cell") == OURS]
    if names != [KIT]:
        raise ChainError(f"the report pairs {OURS} with {names}, not with {KIT}")

    delays = [table for table in found
              if table and all(name in table[0] for pair in COLUMNS.values() for name in pair)]
    if len(delays) != 1:
        raise ChainError(f"section 2 holds {len(delays)} tables of FO4 rise and fall")
    rows = [row for row in delays[0] if row.get("Corner") == corner and row.get("Cell") == OURS]
    if len(rows) != 1:
        raise ChainError(f"section 2 holds {len(rows)} rows of {OURS} at {corner}")

    [row] = rows
    if row.get("Time unit") not in UNITS:
        raise ChainError(f"time unit {row.get('Time unit')!r} of {corner} is not one of "
                         f"{', '.join(UNITS)}")
    unit = UNITS[row["Time unit"]]
    where = f"{corner} {OURS}"
    return {cell: {"rise": positive(row[rise], f"{where} {rise}") * unit,
                   "fall": positive(row[fall], f"{where} {fall}") * unit}
            for cell, (rise, fall) in COLUMNS.items()}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def subckt_ports(path: Path, cell: str) -> list[str]:
    if not path.is_file():
        raise ChainError(f"{path} is missing: run make library first")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] == [cell]:
            ports = words[2:]
            roles = [ROLES.get(port.upper()) for port in ports]
            if None in roles or roles.count("input") != 1 or roles.count("output") != 1:
                raise ChainError(f"{path}: ports {' '.join(ports)} of {cell} are not one "
                                 "input, one output, supplies and grounds")
            return ports
    raise ChainError(f"{path} holds no .subckt {cell}")


def instance(name: str, cell: str, ports: list[str], input: str, output: str) -> str:
    nodes = {"input": input, "output": output, "supply": "vdd", "ground": "0"}
    return f"x{name} " + " ".join(nodes[ROLES[port.upper()]] for port in ports) + f" {cell}"


def vectors(tag: str) -> list[str]:
    return [f"v({tag}_in)"] + [f"v({tag}_n{stage})" for stage in range(STAGES)]


def timing(hold: float) -> dict[str, float]:
    """Source times of a chain, rounded as the deck prints them."""
    start, ramp = hold / 10, hold / 100
    times = {"start": start, "ramp": ramp, "back": start + hold, "stop": start + 2 * hold}
    return {name: float(f"{value:g}") for name, value in times.items()}


def chain_lines(cell: str, ports: list[str], tag: str, vdd: float, hold: float) -> list[str]:
    # The source rises, then falls one hold later. Every stage drives the next
    # and side copies up to four inputs, and every side copy drives four more,
    # so each load switches into a fanout of 4 as the stage before it does.
    times = timing(hold)
    start, back, ramp = times["start"], times["back"], times["ramp"]
    lines = [f"* {cell}",
             f"vin_{tag} {tag}_in 0 pwl(0 0 {start:g} 0 {start + ramp:g} {vdd:g} "
             f"{back:g} {vdd:g} {back + ramp:g} 0)"]

    node = f"{tag}_in"
    for stage in range(STAGES):
        output = f"{tag}_n{stage}"
        lines.append(instance(f"{tag}_m{stage}", cell, ports, node, output))
        sides = FANOUT - 1 if stage < STAGES - 1 else FANOUT
        for side in range(sides):
            side_output = f"{tag}_s{stage}_{side}"
            lines.append(instance(f"{tag}_s{stage}_{side}", cell, ports, output, side_output))
            for load in range(FANOUT):
                lines.append(instance(f"{tag}_l{stage}_{side}_{load}", cell, ports,
                                      side_output, f"{tag}_open{stage}_{side}_{load}"))
        node = output
    return lines


def chain_deck(corner: str, netlists: dict[str, Path]) -> str:
    vdd = CORNERS[corner]
    lines = [f"* FO4 chains of the inv_1 pair at {corner}", spice.header("tt", 25).rstrip()]
    lines += [f".include {path}" for path in netlists.values()]
    lines.append(f"vdd vdd 0 {vdd:g}")
    for cell, path in netlists.items():
        lines += chain_lines(cell, subckt_ports(path, cell), TAGS[cell], vdd,
                             HOLD[corner, cell])

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9"]
    for cell in netlists:
        tag = TAGS[cell]
        stop = timing(HOLD[corner, cell])["stop"]
        step = stop / POINTS
        lines += [f"tran {step:g} {stop:g} 0 {step:g}",
                  f"wrdata {tag}.txt " + " ".join(vectors(tag))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_delays(folder: Path, corner: str, cell: str) -> dict[str, float]:
    tag, vdd = TAGS[cell], CORNERS[corner]
    names = vectors(tag)
    waves = read_waves(folder / f"{tag}.txt", names)
    times = timing(HOLD[corner, cell])
    for name in names[1:]:
        check_settled(waves["time"], waves[name], [times["start"], times["back"],
                                                   times["stop"]], vdd, f"{cell} {name}")
    return stage_delays(waves["time"], waves[names[MEASURED]], waves[names[MEASURED + 1]],
                        vdd / 2)


def run_chains(corner: str, folder: Path,
               netlists: dict[str, Path]) -> tuple[dict[str, dict[str, float]], float]:
    """Rise and fall of the stage measured in each chain, and the ngspice run time (s)."""
    start = monotonic()
    spice.run(chain_deck(corner, netlists), folder)
    seconds = monotonic() - start
    return {cell: chain_delays(folder, corner, cell) for cell in netlists}, seconds


# ----------------------------------------------------------------------------
# Delays of hand waveforms
# ----------------------------------------------------------------------------

def hand_stage(input_rises_first: bool, rise: float, fall: float, span: float = 40.0):
    """A 1 V inverter whose input moves over 1 s from 10 s and from 25 s, and whose
    output moves over 1 s centred on each input mid point plus its delay."""
    time = np.round(np.arange(0.0, span + 1e-9, 0.01), 6)
    start, other = (0.0, 1.0) if input_rises_first else (1.0, 0.0)
    input = np.interp(time, [0, 10, 11, 25, 26, span], [start, start, other, other, start, start])

    first, second = (fall, rise) if input_rises_first else (rise, fall)
    early, late = 10.5 + first, 25.5 + second
    output = np.interp(time, [0, early - 0.5, early + 0.5, late - 0.5, late + 0.5, span],
                       [other, other, start, start, other, other])
    return time, input, output


@pytest.mark.parametrize("input_rises_first", [True, False])
@pytest.mark.parametrize("rise, fall", [(2.0, 4.5), (4.5, 2.0)])
def test_delays_of_a_hand_stage(input_rises_first, rise, fall):
    time, input, output = hand_stage(input_rises_first, rise, fall)
    delays = stage_delays(time, input, output, 0.5)
    assert delays["rise"] == pytest.approx(rise, rel=1e-9, abs=0)
    assert delays["fall"] == pytest.approx(fall, rel=1e-9, abs=0)


def test_crossing_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = crossings(time, np.array([0.0, 0.2, 1.0, 0.0]), 0.5)
    assert found[0][0] == pytest.approx(1.375, rel=1e-12, abs=0) and found[0][1]
    assert found[1][0] == pytest.approx(2.5, rel=1e-12, abs=0) and not found[1][1]


def test_output_that_never_moves():
    time, input, output = hand_stage(True, 2.0, 4.5)
    with pytest.raises(ChainError, match="0 times"):
        stage_delays(time, input, np.ones_like(output), 0.5)


def test_output_with_a_glitch():
    time, input, output = hand_stage(True, 2.0, 4.5)
    output = np.where((time > 5) & (time < 6), 0.0, output)
    with pytest.raises(ChainError, match="4 times"):
        stage_delays(time, input, output, 0.5)


def test_output_ahead_of_its_input():
    time, input, output = hand_stage(True, 2.0, -2.0)
    with pytest.raises(ChainError, match="before its input"):
        stage_delays(time, input, output, 0.5)


@pytest.mark.parametrize("rail", [0.0, 1.0])
def test_settling_limit(rail):
    time = np.array([0.0, 1.0, 2.0])
    inside, outside = (0.0199, 0.0201) if rail == 0.0 else (0.9801, 0.9799)
    check_settled(time, np.full(3, inside), [1.0, 2.0], 1.0, "node")
    with pytest.raises(ChainError, match="not within 2%"):
        check_settled(time, np.full(3, outside), [1.0, 2.0], 1.0, "node")


def test_settling_after_the_transient():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ChainError, match="outside the transient"):
        check_settled(time, np.zeros(3), [2.1], 1.0, "node")


@pytest.mark.parametrize("measured, agreed", [(1.0999, True), (1.1001, False),
                                              (0.9001, True), (0.8999, False)])
def test_agreement_bound(measured, agreed):
    assert agrees(measured, 1.0) is agreed


def test_swap_shows_only_when_rise_and_fall_lie_apart():
    apart = {"rise": 2.0, "fall": 1.0}
    close = {"rise": 1.05, "fall": 1.0}
    assert swap_shows(apart, apart)
    assert swap_shows({"rise": 1.0, "fall": 2.0}, apart) is False
    assert swap_shows(close, close) is False


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

NAMES = ["v(o_n2)", "v(o_n3)"]


def wave_file(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "o.txt"
    path.write_text(text)
    return path


def test_waveform_file(tmp_path):
    path = wave_file(tmp_path, " time v(o_n2) v(o_n3)\n 0 0 1\n 1e-9 0.5 0.5\n 2e-9 1 0\n")
    waves = read_waves(path, NAMES)
    assert list(waves) == ["time"] + NAMES
    assert waves["v(o_n3)"].tolist() == [1.0, 0.5, 0.0]


@pytest.mark.parametrize("text, match", [
    ("", "not 'time"),
    ("time v(o_n3) v(o_n2)\n0 0 1\n1 0 1\n2 0 1\n", "not 'time"),
    ("time v(o_n2) v(o_n3)\n0 0 1\n1 0 1x\n2 0 1\n", "not a number"),
    ("time v(o_n2) v(o_n3)\n0 0 1\n1 0\n2 0 1\n", "3 finite values"),
    ("time v(o_n2) v(o_n3)\n0 0 1\n1 0 nan\n2 0 1\n", "3 finite values"),
    ("time v(o_n2) v(o_n3)\n0 0 1\n1 0 1\n", "2 rows"),
    ("time v(o_n2) v(o_n3)\n0 0 1\n2 0 1\n1 0 1\n", "does not increase"),
])
def test_garbled_waveform_file(tmp_path, text, match):
    with pytest.raises(ChainError, match=match):
        read_waves(wave_file(tmp_path, text), NAMES)


def test_missing_waveform_file(tmp_path):
    with pytest.raises(ChainError, match="cannot be read"):
        read_waves(tmp_path / "o.txt", NAMES)


# ----------------------------------------------------------------------------
# Report rows
# ----------------------------------------------------------------------------

HAND_REPORT = """\\
1. Area
-------

==============  ======================  ==========
Cell            Kit cell                Area (um2)
==============  ======================  ==========
lekvane__inv_1  sky130_fd_sc_hd__inv_1  5.00
==============  ======================  ==========

2. FO4 delay and energy
-----------------------

============  ==============  =========  ========  ============  ========  ============
Corner        Cell            Time unit  FO4 rise  Kit FO4 rise  FO4 fall  Kit FO4 fall
============  ==============  =========  ========  ============  ========  ============
tt_025C_1v80  lekvane__inv_1  ps         198.0     121.3         45.40     84.88
tt_025C_0v40  lekvane__inv_1  us         0.7071    21.76         0.7993    22.58
============  ==============  =========  ========  ============  ========  ============
"""


def test_report_rows():
    fast = report_delays(HAND_REPORT, "tt_025C_1v80")
    slow = report_delays(HAND_REPORT, "tt_025C_0v40")
    assert fast[OURS]["rise"] == pytest.approx(198.0e-12, rel=1e-9, abs=0)
    assert fast[KIT]["fall"] == pytest.approx(84.88e-12, rel=1e-9, abs=0)
    assert slow[OURS]["fall"] == pytest.approx(0.7993e-6, rel=1e-9, abs=0)
    assert slow[KIT]["rise"] == pytest.approx(21.76e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, match", [
    ("tt_025C_1v80  lekvane__inv_1  ps ", "tt_025C_1v60  lekvane__inv_1  ps ", "0 rows"),
    ("tt_025C_1v80  lekvane__inv_1  ps ", "tt_025C_1v80  lekvane__inv_1  fs ", "time unit"),
    ("198.0     121.3", "198.0     x21.3", "not a positive number"),
    ("198.0     121.3", "0.0       121.3", "not a positive number"),
    ("sky130_fd_sc_hd__inv_1  5.00", "sky130_fd_sc_hd__inv_2  5.00", "not with"),
    ("2. FO4 delay and energy\n-----------------------", "2. FO4 delay\n", "cannot be read"),
    ("Kit FO4 fall\n", "Kit FO4 fan\n", "0 tables"),
])
def test_bad_report(old, new, match):
    assert old in HAND_REPORT
    with pytest.raises(ChainError, match=match):
        report_delays(HAND_REPORT.replace(old, new), "tt_025C_1v80")


# ----------------------------------------------------------------------------
# Netlists and deck
# ----------------------------------------------------------------------------

def test_ports_across_a_continuation(tmp_path):
    path = tmp_path / f"{KIT}.spice"
    path.write_text(f"* kit cell\n.subckt {KIT} A VGND VNB\n+ VPB VPWR Y\n.ends {KIT}\n")
    assert subckt_ports(path, KIT) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("text, match", [
    (f".subckt {KIT} A VGND VNB VPB VPWR Y EN\n.ends\n", "are not one input"),
    (f".subckt {KIT} A VGND VNB VPB VPWR\n.ends\n", "are not one input"),
    (f".subckt {OURS} A Y VDD VSS\n.ends\n", "no .subckt"),
])
def test_bad_ports(tmp_path, text, match):
    path = tmp_path / f"{KIT}.spice"
    path.write_text(text)
    with pytest.raises(ChainError, match=match):
        subckt_ports(path, KIT)


def test_missing_netlist(tmp_path):
    with pytest.raises(ChainError, match="is missing"):
        subckt_ports(tmp_path / f"{KIT}.spice", KIT)


def hand_netlists(tmp_path: Path) -> dict[str, Path]:
    ours, kit = tmp_path / f"{OURS}.spice", tmp_path / f"{KIT}.spice"
    ours.write_text(f".subckt {OURS} A Y VDD VSS\n.ends {OURS}\n")
    kit.write_text(f".subckt {KIT} A VGND VNB VPB VPWR Y\n.ends {KIT}\n")
    return {OURS: ours, KIT: kit}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_stage_drives_four(tmp_path, corner):
    text = chain_deck(corner, hand_netlists(tmp_path))
    spice.check_deck("deck.sp", text, tmp_path)

    for cell, tag in TAGS.items():
        ports = subckt_ports(hand_netlists(tmp_path)[cell], cell)
        input, output = ports.index("A"), ports.index("Y")
        instances = [line.split()[1:-1] for line in text.splitlines()
                     if line.startswith(f"x{tag}_")]
        fanout = {}
        for pins in instances:
            fanout[pins[input]] = fanout.get(pins[input], 0) + 1
        driven = [pins[output] for pins in instances]

        # Loads of the side copies drive nothing, every other cell four inputs
        loaded = [node for node in driven if "_open" not in node]
        assert len(instances) == 85 and len(loaded) == 5 + 4 * 3 + 4
        assert all(fanout.get(node) == FANOUT for node in loaded), cell
        assert not any(node in fanout for node in driven if "_open" in node), cell
        assert fanout[f"{tag}_in"] == 1

    # One transient a chain, each with its own stop
    assert text.count("\ntran ") == 2


def test_deck_that_writes_no_waveforms(tmp_path, tool):
    tool("ngspice", "#!/bin/sh\necho 'No. of Data Rows : 1'\n")
    with pytest.raises(ChainError, match="cannot be read"):
        run_chains("tt_025C_1v80", tmp_path / "run", hand_netlists(tmp_path))


def test_deck_that_fails(tmp_path, tool):
    tool("ngspice", "#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    with pytest.raises(spice.SpiceError):
        run_chains("tt_025C_1v80", tmp_path / "run", hand_netlists(tmp_path))


# ----------------------------------------------------------------------------
# The inv_1 pair against the report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def measured(corner, tmp_path_factory):
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in TAGS}
    found, seconds = run_chains(corner, tmp_path_factory.mktemp(corner), netlists)
    for cell, delays in found.items():
        print(f"{corner} {cell}: rise {delays['rise']:.4g} s, fall {delays['fall']:.4g} s")
    print(f"{corner}: ngspice took {seconds:.0f} s")
    return found


@pytest.fixture(scope="module")
def reported(corner):
    try:
        text = REPORT.read_text()
    except OSError as error:
        raise ChainError(f"{REPORT} cannot be read ({error})") from None
    return report_delays(text, corner)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", list(CORNERS), indirect=True, scope="module")
@pytest.mark.parametrize("cell", [OURS, KIT])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_agrees_with_the_report(corner, cell, edge, measured, reported):
    chain, report = measured[cell][edge], reported[cell][edge]
    assert agrees(chain, report), (f"{cell} {edge} at {corner}: chain {chain:.4g} s, "
                                   f"report {report:.4g} s ({chain / report - 1:+.1%})")


# Rise and fall further apart than (1 + BOUND) / (1 - BOUND) cannot both lie
# within the bound of the other, so the comparison above fails on a swap. At
# 0.40 V this chain gave 0.720 and 0.718 us for lekvane__inv_1 and 22.68 and
# 20.15 us for the kit cell, well inside that ratio, so a swap there can pass.
SWAP_UNSEEN = pytest.mark.xfail(strict=True, raises=AssertionError,
                                reason="rise and fall at 0.40 V lie too close for the "
                                       "10% bound to catch a swap")


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["tt_025C_1v80",
                                    pytest.param("tt_025C_0v40", marks=SWAP_UNSEEN)],
                         indirect=True, scope="module")
@pytest.mark.parametrize("cell", [OURS, KIT])
def test_swap_breaks_the_bound(corner, cell, measured, reported):
    report = reported[cell]
    apart = max(report.values()) / min(report.values())
    assert apart > (1 + BOUND) / (1 - BOUND), f"{cell} at {corner}: edges {apart:.3f} apart"
    assert swap_shows(measured[cell], report), f"{cell} at {corner}"
