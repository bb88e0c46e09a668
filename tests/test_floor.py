# ----------------------------------------------------------------------------
# test_floor.py    Supply floor of the chains by bisection
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from lekvane import spice
from lekvane.characterise import floor
from lekvane.characterise.floor import FloorError

ROOT    = Path(__file__).resolve().parents[1]
CELL    = "lekvane__inv_1"
NETLIST = ROOT / "cells" / f"{CELL}.cdl"

GRID      = floor.grid()
LOW, HIGH = floor.levels("inv")
HEADER    = list(floor.COLUMNS) + floor.VECTORS

FAKE_NGSPICE = f"""#!{sys.executable}
import os, re, shutil, sys
deck = open(sys.argv[-1]).read()
temps = re.findall(r"^option temp=(\\S+)", deck, re.M)
names = list(dict.fromkeys(re.findall(r"^\\s*wrdata (\\S+)", deck, re.M)))
answer = os.environ["FAKE_PROBES"]
count = len(open(answer).read().split("\\n")) // 2 if answer else 1
for temp, name in zip(temps, names):
    for _ in range(count - int(os.environ["FAKE_SHORT"])):
        print(f"Doing analysis at TEMP = {{float(temp) + float(os.environ['FAKE_OFFSET']):f}} "
              "and TNOM = 27.000000")
    if answer:
        shutil.copy(answer, name)
"""


def chains(supply, holding=True):
    """Both chains at their rails, or at mid-rail where they do not hold."""
    if not holding:
        return [supply / 2] * 31, [supply / 2] * 31
    return ([supply if level else 0.0 for level in LOW],
            [supply if level else 0.0 for level in HIGH])


def profile(*failing):
    """Judge that fails inside the given stretches of supply, ends included."""
    def judge(supply):
        inside = any(first - 1e-9 <= supply <= last + 1e-9 for first, last in failing)
        return "failing" if inside else None
    return judge


def recorded(judge):
    """Judge that also keeps every supply it is asked about, in order."""
    asked = []

    def record(supply):
        asked.append(supply)
        return judge(supply)
    return record, asked


def sweep_floor(judge):
    """Lowest grid supply above which every grid supply holds, as a full sweep finds it."""
    holding = [judge(supply) is None for supply in GRID]
    failing = [index for index, value in enumerate(holding) if not value]
    return GRID[failing[-1] + 1]


def probe_rows(floor_at, supplies=GRID):
    """Operating points in the order the bisection takes them, for chains that hold from
    floor_at up."""
    rows = []

    def judge(supply):
        low, high = chains(supply, supply >= floor_at - 1e-9)
        rows.append([supply, supply, *low, *high])
        return floor.failure(supply, low, high, LOW, HIGH)

    try:
        floor.search(judge, supplies)
    except FloorError:
        pass
    return rows


def as_probes(rows):
    return [(row[1], row[2:33], row[33:]) for row in rows]


def write_probes(path, rows, header=HEADER):
    lines = []
    for row in rows:
        lines.append(" " + "".join(f"{name:<16}" for name in header))
        lines.append(" " + "".join(f"{value:.8e}  " for value in row))
    path.write_text("\n".join(lines) + "\n" if lines else "")
    return path


# ----------------------------------------------------------------------------
# Expected levels
# ----------------------------------------------------------------------------

def test_levels_of_inverter_chains():
    low, high = floor.levels("inv")
    assert len(low) == len(high) == 31
    assert low[:3] == [True, False, True] and low[30] is True
    assert high[:3] == [False, True, False] and high[30] is False


def test_levels_of_buffer_chains():
    low, high = floor.levels("buf")
    assert low == [False] * 31 and high == [True] * 31


def test_levels_refuse_unknown_logic():
    with pytest.raises(FloorError, match="nand"):
        floor.levels("nand")


def test_grid_of_the_bracket():
    assert len(GRID) == 111
    assert GRID[0] == 0.05 and GRID[1] == 0.055 and GRID[-1] == 0.6
    assert all(round(supply * 1000) % 5 == 0 for supply in GRID)


# ----------------------------------------------------------------------------
# Levels at one supply
# ----------------------------------------------------------------------------

def test_ideal_chains_hold():
    assert floor.failure(0.2, *chains(0.2), LOW, HIGH) is None


# One stage of one chain at 0.20 V, just inside or just outside its 10% band
@pytest.mark.parametrize("chain", [0, 1])
@pytest.mark.parametrize("level, value, holds", [
    (False, 0.0199, True),
    (False, 0.0201, False),
    (True,  0.1801, True),
    (True,  0.1799, False),
])
def test_failure_at_the_ten_percent_line(chain, level, value, holds):
    outputs = list(chains(0.2))
    stage = [LOW, HIGH][chain].index(level)
    outputs[chain][stage] = value
    found = floor.failure(0.2, *outputs, LOW, HIGH)
    if holds:
        assert found is None
    else:
        name = ("low", "high")[chain]
        assert found == f"stage {stage + 1} of the {name}-input chain is outside 10% of its rail"


@pytest.mark.parametrize("first, second, named", [
    ((0, 14), (1, 3), "stage 15 of the low"),
    ((1, 3), (0, 14), "stage 15 of the low"),
    ((0, 20), (0, 6), "stage 7 of the low"),
    ((1, 20), (1, 6), "stage 7 of the high"),
])
def test_failure_names_the_first_stage(first, second, named):
    outputs = list(chains(0.2))
    for chain, stage in (first, second):
        outputs[chain][stage] = 0.1
    assert floor.failure(0.2, *outputs, LOW, HIGH).startswith(named)


def test_failure_of_buffer_chains():
    expected_low, expected_high = floor.levels("buf")
    low, high = [0.0] * 31, [0.2] * 31
    assert floor.failure(0.2, low, high, expected_low, expected_high) is None
    high[30] = 0.17
    assert floor.failure(0.2, low, high, expected_low, expected_high).startswith(
        "stage 31 of the high")


def test_share_sets_the_band():
    low, high = chains(0.2)
    low[1] = 0.025
    assert floor.failure(0.2, low, high, LOW, HIGH) is not None
    assert floor.failure(0.2, low, high, LOW, HIGH, share=0.2) is None


def _garbled_levels():
    low, high = chains(0.2)
    nan_low = list(low)
    nan_low[3] = math.nan
    return {
        "nan supply":    (math.nan, low, high, LOW, HIGH),
        "zero supply":   (0.0, low, high, LOW, HIGH),
        "below zero":    (-0.2, low, high, LOW, HIGH),
        "text supply":   ("0.2", low, high, LOW, HIGH),
        "flag supply":   (True, low, high, LOW, HIGH),
        "nan low":       (0.2, nan_low, high, LOW, HIGH),
        "infinite high": (0.2, low, high[:30] + [math.inf], LOW, HIGH),
        "short low":     (0.2, low[:30], high, LOW, HIGH),
        "long high":     (0.2, low, high + [0.0], LOW, HIGH),
        "table outputs": (0.2, [low, low], high, LOW, HIGH),
        "text outputs":  (0.2, low[:30] + ["x"], high, LOW, HIGH),
        "no stages":     (0.2, [], high, [], HIGH),
        "few levels":    (0.2, low, high, LOW[:30], HIGH),
        "number levels": (0.2, low, high, [int(level) for level in LOW], HIGH),
        "text levels":   (0.2, low, high, LOW, ["high"] * 31),
    }


@pytest.mark.parametrize("case", list(_garbled_levels()))
def test_failure_refuses_garbled_levels(case):
    with pytest.raises(FloorError):
        floor.failure(*_garbled_levels()[case])


@pytest.mark.parametrize("share", [0.0, 0.5, -0.1, math.nan, "0.1", True])
def test_failure_refuses_garbled_share(share):
    with pytest.raises(FloorError):
        floor.failure(0.2, *chains(0.2), LOW, HIGH, share=share)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def test_bisection_finds_every_floor_of_the_bracket():
    for index in range(1, len(GRID)):
        judge, asked = recorded(profile((GRID[0], GRID[index - 1])))
        assert floor.search(judge, GRID) == GRID[index]
        assert asked[:2] == [0.6, 0.05] and len(asked) <= 9


@pytest.mark.parametrize("failing, expected", [
    ((0.05, 0.050), 0.055),
    ((0.05, 0.595), 0.600),
])
def test_bisection_at_each_end_of_the_bracket(failing, expected):
    assert floor.search(profile(failing), GRID) == expected


def test_bracket_whose_top_fails():
    judge, asked = recorded(profile((0.05, 0.6)))
    with pytest.raises(floor.NoFloor, match=r"no floor up to 0\.600 V: failing there"):
        floor.search(judge, GRID)
    assert asked == [0.6]


def test_bracket_whose_bottom_holds():
    judge, asked = recorded(profile())
    with pytest.raises(FloorError, match=r"floor lies below the bracket: .* 0\.050 V already") \
            as error:
        floor.search(judge, GRID)
    assert asked == [0.6, 0.05]
    assert not isinstance(error.value, floor.NoFloor)


# Just past each end of the bracket, with the rest of the profile as it would be
@pytest.mark.parametrize("failing, match", [
    ([(0.05, 0.6)], "no floor up to"),
    ([(0.3, 0.6)], "no floor up to"),
    ([], "below the bracket"),
    ([(0.3, 0.4)], "below the bracket"),
])
def test_bracket_just_past_each_end(failing, match):
    with pytest.raises(FloorError, match=match):
        floor.search(profile(*failing), GRID)


@pytest.mark.parametrize("supplies", [[], [0.3], [0.05, 0.05], [0.05, 0.1, 0.075], GRID[::-1]])
def test_bisection_refuses_a_bracket_that_does_not_rise(supplies):
    with pytest.raises(FloorError, match="rising"):
        floor.search(profile((0.05, 0.05)), supplies)


# Pass, fail, pass, with the first probe (0.325 V) in the failing stretch
def test_bisection_finds_the_floor_above_a_failing_stretch_it_probes():
    judge = profile((0.05, 0.195), (0.305, 0.35))
    assert floor.search(judge, GRID) == sweep_floor(judge) == 0.355


def test_bisection_never_takes_a_holding_stretch_below_the_floor():
    judge = profile((0.05, 0.095), (0.155, 0.40))
    assert floor.search(judge, GRID) == sweep_floor(judge) == 0.405


# A failing stretch above the floor that no probe lands in is not seen, as
# the claim in floor.py states
@pytest.mark.xfail(strict=True, reason="bisection probes 9 of the 111 supplies and does not "
                   "see a failing stretch (0.400 V to 0.410 V) between its probes")
def test_bisection_sees_a_failing_stretch_between_its_probes():
    judge = profile((0.05, 0.195), (0.40, 0.41))
    assert floor.search(judge, GRID) == sweep_floor(judge) == 0.415


def test_bisection_keeps_its_claim_on_profiles_that_change_often():
    generator = np.random.default_rng(19)
    for _ in range(400):
        holding = generator.random(len(GRID)) < generator.uniform(0.2, 0.95)
        holding[0], holding[-1] = False, True
        judge, asked = recorded(lambda supply: None if holding[GRID.index(supply)] else "no")
        found = floor.search(judge, GRID)
        index = GRID.index(found)

        # Holds at the floor, fails one step below, and so for every probe
        assert holding[index] and not holding[index - 1]
        assert all(holding[GRID.index(supply)] == (supply >= found) for supply in asked)


def test_bisection_equals_a_sweep_where_the_profile_changes_once():
    for index in range(1, len(GRID)):
        judge = profile((GRID[0], GRID[index - 1]))
        assert floor.search(judge, GRID) == sweep_floor(judge)


# ----------------------------------------------------------------------------
# Probes read back
# ----------------------------------------------------------------------------

def test_floor_from_probes_of_each_chain():
    for floor_at in (0.055, 0.11, 0.33, 0.6):
        assert floor.floor_from_probes(as_probes(probe_rows(floor_at)), LOW, HIGH) == floor_at


def test_floor_from_probes_without_a_floor_in_the_bracket():
    with pytest.raises(FloorError, match="no floor up to 0.600 V"):
        floor.floor_from_probes(as_probes(probe_rows(0.605)), LOW, HIGH)
    with pytest.raises(FloorError, match="below the bracket"):
        floor.floor_from_probes(as_probes(probe_rows(0.05)), LOW, HIGH)


def test_floor_from_probes_refuses_a_supply_off_its_place():
    rows = probe_rows(0.33)
    rows[3][1] += 0.005
    with pytest.raises(FloorError, match=r"supply 4 that ngspice probed is .* where the "
                       r"bisection probes"):
        floor.floor_from_probes(as_probes(rows), LOW, HIGH)


def test_floor_from_probes_refuses_a_probe_judged_otherwise():
    # The third probe (0.325 V) holds in ngspice's rows. A stage just outside
    # its band there sends the bisection up, where ngspice went down.
    rows = probe_rows(0.28)
    assert rows[2][1] == 0.325
    rows[2][2] = 0.9 * 0.325 - 1e-6
    with pytest.raises(FloorError, match="supply 4 that ngspice probed is 0.1850 V, "
                       "where the bisection probes 0.460 V"):
        floor.floor_from_probes(as_probes(rows), LOW, HIGH)


def test_floor_from_probes_refuses_a_probe_too_few_or_too_many():
    rows = probe_rows(0.33)
    with pytest.raises(FloorError, match=f"stopped after {len(rows) - 1} supplies"):
        floor.floor_from_probes(as_probes(rows[:-1]), LOW, HIGH)
    with pytest.raises(FloorError, match=f"probed {len(rows) + 1} supplies, the bisection "
                       f"{len(rows)}"):
        floor.floor_from_probes(as_probes(rows + rows[-1:]), LOW, HIGH)
    with pytest.raises(FloorError, match="stopped after 0 supplies"):
        floor.floor_from_probes([], LOW, HIGH)


@pytest.mark.parametrize("column", [1, 5, 40])
def test_floor_from_probes_refuses_a_value_that_is_not_finite(column):
    rows = probe_rows(0.33)
    rows[4][column] = math.nan
    with pytest.raises(FloorError):
        floor.floor_from_probes(as_probes(rows), LOW, HIGH)


# ----------------------------------------------------------------------------
# Probe files
# ----------------------------------------------------------------------------

def test_read_probes_by_name(tmp_path):
    rows = probe_rows(0.33)
    rows[2][7] = 0.0123
    rows[2][2 + 31 + 4] = 0.0456
    probes = floor.read_probes(write_probes(tmp_path / "probes.txt", rows))

    assert [supply for supply, _, _ in probes] == [row[1] for row in rows]
    assert all(low.shape == high.shape == (31,) for _, low, high in probes)
    supply, low, high = probes[2]
    assert supply == 0.325 and low[5] == 0.0123 and high[4] == 0.0456


def test_read_probes_missing(tmp_path):
    with pytest.raises(FloorError, match="cannot be read"):
        floor.read_probes(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_read_probes_empty(tmp_path, text):
    path = tmp_path / "probes.txt"
    path.write_text(text)
    with pytest.raises(FloorError, match="empty"):
        floor.read_probes(path)


def test_read_probes_header_without_a_row(tmp_path):
    path = write_probes(tmp_path / "probes.txt", probe_rows(0.33))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(FloorError, match="not a header and a row"):
        floor.read_probes(path)


@pytest.mark.parametrize("header", [
    ["v-sweep"] + HEADER[1:],
    HEADER[1:] + ["hi31"],
    HEADER[:2] + floor.VECTORS[1:] + floor.VECTORS[:1],
    HEADER[:2] + [f"v({name})" for name in floor.VECTORS],
    ["vdd", "vdd"] + floor.VECTORS,
])
def test_read_probes_wrong_header(tmp_path, header):
    path = write_probes(tmp_path / "probes.txt", probe_rows(0.33), header)
    with pytest.raises(FloorError, match="probe 1 of .* does not name"):
        floor.read_probes(path)


def test_read_probes_wrong_header_of_a_later_probe(tmp_path):
    path = write_probes(tmp_path / "probes.txt", probe_rows(0.33))
    lines = path.read_text().splitlines()
    lines[6] = lines[6].replace("hi7 ", "hi8 ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FloorError, match="probe 4 of .* does not name"):
        floor.read_probes(path)


@pytest.mark.parametrize("row, match", [
    (lambda row: row[:-1], "holds 63 values"),
    (lambda row: row + [0.1], "holds 65 values"),
])
def test_read_probes_rows_of_wrong_length(tmp_path, row, match):
    rows = probe_rows(0.33)
    rows[3] = row(rows[3])
    path = write_probes(tmp_path / "probes.txt", rows)
    lines = path.read_text().splitlines()
    lines[6] = " " + "".join(f"{name:<16}" for name in HEADER)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FloorError, match=match):
        floor.read_probes(path)


@pytest.mark.parametrize("word, match", [
    ("1.0e-02x", "not a number"),
    ("-", "not a number"),
    ("nan", "not finite"),
    ("inf", "not finite"),
])
def test_read_probes_garbled_value(tmp_path, word, match):
    path = write_probes(tmp_path / "probes.txt", probe_rows(0.33))
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[20] = word
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FloorError, match=f"probe 3 of .* holds a value that is {match}"):
        floor.read_probes(path)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _control(deck):
    lines = [line.strip() for line in deck.splitlines()]
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def _terms(lines):
    """Nodes and tests of the fails count that follows the first operating point."""
    start = lines.index("op") + 2
    text = ""
    for line in lines[start:]:
        if not line.startswith("let fails ="):
            break
        text += line
    return re.findall(r"\((\w+) (lt|gt) ([\d.]+) \* v\(vdd\)\)", text)


def test_deck_chains_and_searches(kit, tmp_path):
    deck, names = floor.chain_deck(CELL, NETLIST, "inv", "sf", [25, -40], kit)
    spice.check_deck(spice.DECK, deck, tmp_path)
    lines = deck.splitlines()

    assert lines[0].startswith("*")
    assert f"* section sf of {kit / 'sky130A' / spice.MODELS}" in lines
    assert f".include {NETLIST}" in lines
    assert [line.split()[:3] for line in lines if line[:1].lower() == "v"] == [["vdd", "vdd", "0"]]

    # Each chain is 31 stages, each stage driving the next from its tie
    stages = [line.split() for line in lines if line[:1].lower() == "x"]
    assert len(stages) == 62
    assert all(words[3:] == ["vdd", "0", CELL] for words in stages)
    driven = {}
    for words in stages:
        driven.setdefault(words[1], []).append(words[2])
    for tie, chain in (("0", "lo"), ("vdd", "hi")):
        outputs, node = [], tie
        while node in driven:
            (node,) = driven.pop(node)
            outputs.append(node)
        assert outputs == floor.nodes(chain) == [f"{chain}{stage}" for stage in range(1, 32)]
    assert not driven
    assert lines[-1] == ".end"

    # One search and one probe file per temperature
    assert names == ["floor_sf_25C.txt", "floor_sf_-40C.txt"]
    control = _control(deck)
    assert control[:5] == ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                           "set appendwrite", "save vdd " + " ".join(floor.VECTORS)]
    assert [line for line in control if line.startswith("option")] == \
        ["option temp=25", "option temp=-40"]
    second = control.index("option temp=-40")
    vectors = " ".join(floor.VECTORS)
    for part, name in ((control[:second], names[0]), (control[second:], names[1])):
        assert [line for line in part if line.startswith("alter")] == \
            ["alter vdd dc 0.6", "alter vdd dc 0.05", "alter vdd dc $&supply"]
        assert [line for line in part if line.startswith("wrdata")] == \
            [f"wrdata {name} v(vdd) {vectors}"] * 3
        assert part.count("op") == 3
        assert "set holding = 110" in part and "set failing = 0" in part
        assert "let supply = 0.05 + 0.005 * $middle" in part
        assert "while $holding - $failing gt 1" in part
    assert len(set(floor.VECTORS)) == 62


@pytest.mark.parametrize("logic", ["inv", "buf"])
def test_deck_counts_each_stage_against_its_level(kit, logic):
    deck, _ = floor.chain_deck(CELL, NETLIST, logic, "tt", [25.0], kit)
    terms = _terms(_control(deck))
    levels = sum(floor.levels(logic), [])
    assert [node for node, _, _ in terms] == floor.VECTORS
    assert [(test, share) for _, test, share in terms] == \
        [("lt", "0.9") if high else ("gt", "0.1") for high in levels]


# Newton starts every stage output at its expected rail, the upper one at the
# middle of the bracket
@pytest.mark.parametrize("logic", ["inv", "buf"])
def test_deck_starts_each_stage_at_its_level(kit, logic):
    deck, _ = floor.chain_deck(CELL, NETLIST, logic, "tt", [25.0], kit)
    starts = {}
    for line in deck.splitlines():
        if line.startswith(".nodeset "):
            starts.update(re.findall(r"v\((\w+)\)=(\S+)", line))
    assert floor.GUESS == 0.325
    assert list(starts) == floor.VECTORS
    assert [starts[node] for node in floor.VECTORS] == \
        ["0.325" if high else "0" for high in sum(floor.levels(logic), [])]


def test_deck_takes_a_continued_subckt_line(kit, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f"* extracted\n.subckt {CELL} A Y\n+ VDD VSS\nX0 Y A VSS VSS n\n.ends\n")
    deck, _ = floor.chain_deck(CELL, netlist, "buf", "tt", [25.0], kit)
    assert f".include {netlist}" in deck.splitlines()


@pytest.mark.parametrize("text", [
    f".subckt {CELL} Y A VDD VSS\n.ends\n",
    f".subckt {CELL} A Y VDD\n.ends\n",
    ".subckt lekvane__inv_4 A Y VDD VSS\n.ends\n",
    f"* .subckt {CELL} A Y VDD VSS\n",
    "",
])
def test_deck_refuses_netlist_without_the_cell_ports(kit, tmp_path, text):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(FloorError, match=str(netlist)):
        floor.chain_deck(CELL, netlist, "inv", "tt", [25.0], kit)


@pytest.mark.parametrize("arguments", [
    dict(netlist=Path("/no/such/cell.cdl")),
    dict(logic="nand"),
    dict(temps=[]),
    dict(temps=[25.0, 25]),
    dict(temps=[25.0, math.nan]),
    dict(temps=["hot"]),
    dict(cell="inv 1"),
    dict(section="xx"),
])
def test_deck_refuses_bad_arguments(kit, arguments):
    given = dict(cell=CELL, netlist=NETLIST, logic="inv", section="tt", temps=[25.0])
    given.update(arguments)
    with pytest.raises(ValueError):
        floor.chain_deck(pdk_root=kit, **given)


# ----------------------------------------------------------------------------
# Job with a fake ngspice
# ----------------------------------------------------------------------------

@pytest.fixture
def fake(tmp_path, monkeypatch, tool):
    tool("ngspice", FAKE_NGSPICE)

    def answer(rows=None, offset=0.0, short=0):
        path = ""
        if rows is not None:
            path = str(write_probes(tmp_path / "answer.txt", rows))
        monkeypatch.setenv("FAKE_PROBES", path)
        monkeypatch.setenv("FAKE_OFFSET", str(offset))
        monkeypatch.setenv("FAKE_SHORT", str(short))

    return answer


def test_job_reads_each_temperature(kit, tmp_path, fake):
    fake(probe_rows(0.305))
    floors = floor.job(CELL, NETLIST, "inv", "tt", [25.0, 125.0], tmp_path / "run", kit)
    assert floors == {25.0: 0.305, 125.0: 0.305}

    fake(probe_rows(0.11))
    assert floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit) == {25.0: 0.11}


def test_job_never_reads_an_earlier_probe_file(kit, tmp_path, fake):
    fake(probe_rows(0.2))
    folder = tmp_path / "run"
    floor.job(CELL, NETLIST, "inv", "tt", [25.0], folder, kit)
    assert (folder / "floor_tt_25C.txt").is_file()

    fake(None)
    with pytest.raises(FloorError, match="cannot be read"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], folder, kit)


def test_job_refuses_a_probe_off_the_grid(kit, tmp_path, fake):
    rows = probe_rows(0.2)
    rows[5][1] += 0.002
    fake(rows)
    with pytest.raises(FloorError, match="supply 6 that ngspice probed"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit)


def test_job_refuses_an_analysis_at_another_temperature(kit, tmp_path, fake):
    fake(probe_rows(0.2), offset=2.0)
    with pytest.raises(FloorError, match="27.0"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit)


def test_job_refuses_a_probe_without_its_analysis(kit, tmp_path, fake):
    fake(probe_rows(0.2), short=1)
    with pytest.raises(FloorError, match="ran its analyses at"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0, 125.0], tmp_path / "run", kit)


def test_job_names_the_cell_without_a_floor(kit, tmp_path, fake):
    fake(probe_rows(0.65))
    with pytest.raises(floor.NoFloor, match=f"{CELL} at tt, 25 C: no floor"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit)


def test_job_below_the_bracket_is_no_missing_floor(kit, tmp_path, fake):
    fake(probe_rows(0.05))
    with pytest.raises(FloorError, match=f"{CELL} at tt, 25 C: floor lies below") as error:
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit)
    assert not isinstance(error.value, floor.NoFloor)


# ----------------------------------------------------------------------------
# Supply check
# ----------------------------------------------------------------------------

FLOORS = {("tt", 25.0): 0.110, ("ss", 25.0): 0.105, ("ff", 25.0): 0.115, ("sf", 25.0): 0.240,
          ("fs", 25.0): 0.330, ("tt", -40.0): 0.065, ("ss", -40.0): 0.200, ("ff", -40.0): 0.080,
          ("sf", -40.0): 0.285, ("fs", -40.0): 0.290}


@pytest.mark.parametrize("temp, vdd", [(25.0, 0.330), (25, 0.40), (-40.0, 0.290), (25.0, 1.8)])
def test_supply_above_every_floor(temp, vdd):
    floor.check_supply(FLOORS, vdd, temp, cell=CELL)


def test_supply_just_below_the_floor():
    with pytest.raises(FloorError) as error:
        floor.check_supply(FLOORS, 0.329, 25.0, cell=CELL)
    message = str(error.value)
    assert all(part in message for part in (CELL, "fs", "0.330 V", "0.329 V", "25 C"))
    assert not any(f"{section} " in message for section in ("tt", "ss", "ff", "sf"))


def test_supply_check_without_a_cell_name():
    floor.check_supply(FLOORS, 0.330, 25.0)
    with pytest.raises(FloorError) as error:
        floor.check_supply(FLOORS, 0.329, 25.0)
    assert str(error.value) == "supply 0.329 V at 25 C is below the floor (fs 0.330 V)"


@pytest.mark.parametrize("higher, lower", [("sf", "fs"), ("fs", "sf"), ("tt", "sf"), ("tt", "fs")])
def test_supply_check_names_the_section_above_it(higher, lower):
    floors = {(section, 25.0): 0.15 for section in floor.SECTIONS}
    floors[(higher, 25.0)] = 0.30
    floors[(lower, 25.0)] = 0.20
    with pytest.raises(FloorError) as error:
        floor.check_supply(floors, 0.25, 25.0, cell=CELL)
    assert f"{higher} 0.300 V" in str(error.value) and lower not in str(error.value)


def test_supply_check_lists_every_section_above_it_worst_first():
    floors = {("tt", 25.0): 0.20, ("ss", 25.0): 0.18, ("ff", 25.0): 0.10, ("sf", 25.0): 0.35,
              ("fs", 25.0): 0.30}
    with pytest.raises(FloorError,
                       match=r"\(sf 0.350 V, fs 0.300 V, tt 0.200 V, ss 0.180 V\)"):
        floor.check_supply(floors, 0.15, 25.0, cell=CELL)


# sf and fs above 0.25 V in either order, tt below it
@pytest.mark.parametrize("sf, fs, expected", [
    (0.30, 0.28, [("sf", 0.30), ("fs", 0.28)]),
    (0.28, 0.30, [("fs", 0.30), ("sf", 0.28)]),
    (0.25, 0.251, [("fs", 0.251)]),
    (0.25, 0.25, []),
])
def test_floors_above_the_supply_highest_first(sf, fs, expected):
    floors = {("tt", 25.0): 0.2, ("ss", 25.0): 0.2, ("ff", 25.0): 0.2, ("sf", 25.0): sf,
              ("fs", 25.0): fs}
    assert floor.floors_above(floors, 0.25, 25.0, cell=CELL) == expected


@pytest.mark.parametrize("section", floor.SECTIONS)
def test_supply_check_refuses_a_missing_section(section):
    floors = {key: value for key, value in FLOORS.items() if key != (section, 25.0)}
    with pytest.raises(FloorError, match=f"no {section} floor at 25 C"):
        floor.check_supply(floors, 1.8, 25.0, cell=CELL)


def test_supply_check_refuses_a_temperature_without_floors():
    with pytest.raises(FloorError, match="no tt, ss, ff, sf, fs floor at 85 C"):
        floor.check_supply(FLOORS, 1.8, 85.0, cell=CELL)


@pytest.mark.parametrize("vdd, value", [
    (math.nan, 0.11), (0.0, 0.11), (-0.4, 0.11), ("0.4", 0.11), (True, 0.11),
    (0.4, math.nan), (0.4, 0.0), (0.4, None), (0.4, "0.11"),
])
def test_supply_check_refuses_garbled_values(vdd, value):
    floors = dict(FLOORS)
    floors[("tt", 25.0)] = value
    with pytest.raises(FloorError):
        floor.check_supply(floors, vdd, 25.0, cell=CELL)


# ----------------------------------------------------------------------------
# lekvane__inv_1 against a sweep of its own deck
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_inv_1_floor_against_a_sweep(tmp_path):
    found = floor.job(CELL, NETLIST, "inv", "fs", [25.0], tmp_path / "job")[25.0]
    assert 0.05 < found < 0.6
    assert round(found * 1000) % 5 == 0

    # Both chains of 31 stages, swept over the whole grid in one DC run
    lines = ["* lekvane__inv_1 chains swept", spice.header("fs", 25).rstrip(),
             f".include {NETLIST}", "vrail rail 0 0.6"]
    expected = {}
    for state, tie in (("l", "0"), ("h", "rail")):
        previous = tie
        for stage in range(1, 32):
            node = f"{state}{stage}"
            lines.append(f"x{node} {previous} {node} rail 0 {CELL}")
            expected[node] = (stage % 2 == 1) == (state == "l")
            previous = node
    names = list(expected)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc vrail 0.05 0.6 0.005", f"wrdata sweep.txt {' '.join(names)}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path / "sweep")

    table = np.loadtxt(tmp_path / "sweep" / "sweep.txt", skiprows=1)
    supplies, outputs = table[:, 0], table[:, 1:]
    assert supplies.size == 111
    high = np.array([expected[node] for node in names])
    holding = np.where(high, outputs >= 0.9 * supplies[:, None],
                       outputs <= 0.1 * supplies[:, None]).all(axis=1)

    # One change from failing to holding, at the floor of the bisection
    assert np.count_nonzero(holding[1:] != holding[:-1]) == 1
    assert supplies[np.argmax(holding)] == pytest.approx(found, abs=1e-6)
