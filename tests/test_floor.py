# ----------------------------------------------------------------------------
# test_floor.py    Supply floor of the chain sweeps
# ----------------------------------------------------------------------------

import math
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

SUPPLIES = [0.10, 0.15, 0.20, 0.25, 0.30]
LOW, HIGH = floor.levels("inv")

FAKE_NGSPICE = f"""#!{sys.executable}
import os, re, shutil, sys
deck = open(sys.argv[-1]).read()
temps = re.findall(r"^option temp=(\\S+)", deck, re.M)
names = re.findall(r"^wrdata (\\S+)", deck, re.M)
for temp, name in zip(temps, names):
    print(f"Doing analysis at TEMP = {{float(temp) + float(os.environ['FAKE_OFFSET']):f}} "
          "and TNOM = 27.000000")
    if os.environ["FAKE_SWEEP"]:
        shutil.copy(os.environ["FAKE_SWEEP"], name)
"""


def chains(supplies=SUPPLIES, through=(None, None)):
    """Ideal rails, with both chains at mid-rail up to the given supplies."""
    column = np.array(supplies)[:, None]
    low = np.where(LOW, column, 0.0)
    high = np.where(HIGH, column, 0.0)
    for outputs, last in zip((low, high), through):
        if last is not None:
            rows = column[:, 0] <= last + 1e-9
            outputs[rows] = column[rows] / 2
    return low, high


def floor_of(low, high, supplies=SUPPLIES):
    return floor.floor_from_sweep(supplies, low, high, LOW, HIGH)


def write_sweep(path, header, rows):
    lines = [" " + "".join(f"{name:<16}" for name in header)]
    lines += [" " + "".join(f"{value:.8e}  " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows(supplies=SUPPLIES):
    low, high = chains(supplies, (supplies[0], None))
    return [[supply, *low[index], *high[index]] for index, supply in enumerate(supplies)]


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


# ----------------------------------------------------------------------------
# Floor of a made-up sweep
# ----------------------------------------------------------------------------

def test_floor_of_ideal_chains():
    assert floor_of(*chains(through=(0.10, 0.10))) == 0.15


# One stage of one chain at 0.20 V, just inside or just outside its 10% band
@pytest.mark.parametrize("chain", [0, 1])
@pytest.mark.parametrize("level, value, expected", [
    (False, 0.0199, 0.20),
    (False, 0.0201, 0.25),
    (True,  0.1801, 0.20),
    (True,  0.1799, 0.25),
])
def test_floor_at_the_ten_percent_line(chain, level, value, expected):
    outputs = list(chains(through=(0.15, 0.15)))
    stage = [LOW, HIGH][chain].index(level)
    outputs[chain][2, stage] = value
    assert floor_of(*outputs) == expected


def test_floor_lies_above_a_single_inner_failure():
    low, high = chains(through=(0.10, 0.10))
    low[3, 14] = 0.125
    assert floor_of(low, high) == 0.30


@pytest.mark.parametrize("through, expected", [
    ((0.15, 0.20), 0.25),
    ((0.20, 0.15), 0.25),
    ((0.10, 0.25), 0.30),
    ((0.25, 0.10), 0.30),
])
def test_floor_takes_the_later_chain(through, expected):
    assert floor_of(*chains(through=through)) == expected


def test_floor_of_buffer_chains():
    supplies = [0.1, 0.2, 0.3]
    low = np.array([[0.05] * 31, [0.0] * 31, [0.0] * 31])
    high = np.array([[0.05] * 31, [0.2] * 31, [0.3] * 31])
    high[1, 30] = 0.17
    expected_low, expected_high = floor.levels("buf")
    assert floor.floor_from_sweep(supplies, low, high, expected_low, expected_high) == 0.3


def test_share_sets_the_band():
    low, high = chains(through=(0.10, 0.10))
    low[1, 1] = 0.025
    assert floor_of(low, high) == 0.20
    assert floor.floor_from_sweep(SUPPLIES, low, high, LOW, HIGH, share=0.2) == 0.15


def test_no_floor_in_range():
    with pytest.raises(FloorError, match="no floor up to 0.300 V"):
        floor_of(*chains(through=(None, 0.30)))


def test_floor_below_range_is_not_a_measurement():
    with pytest.raises(FloorError, match="below the sweep"):
        floor_of(*chains())


def test_pass_at_lowest_supply_raises_despite_a_later_failure():
    low, high = chains()
    low[2, 5] = 0.1
    with pytest.raises(FloorError, match="below the sweep"):
        floor_of(low, high)


def _garbled_cases():
    low, high = chains(through=(0.10, 0.10))
    nan_low = low.copy()
    nan_low[2, 3] = math.nan
    nan_high = high.copy()
    nan_high[4, 30] = math.nan
    return {
        "empty":         ([], np.zeros((0, 31)), np.zeros((0, 31)), LOW, HIGH),
        "unsorted":      ([0.10, 0.20, 0.15, 0.25, 0.30], low, high, LOW, HIGH),
        "falling":       (SUPPLIES[::-1], low, high, LOW, HIGH),
        "duplicate":     ([0.10, 0.15, 0.15, 0.25, 0.30], low, high, LOW, HIGH),
        "nan supply":    ([0.10, math.nan, 0.20, 0.25, 0.30], low, high, LOW, HIGH),
        "zero supply":   ([0.0, 0.15, 0.20, 0.25, 0.30], low, high, LOW, HIGH),
        "text supply":   (["0.1", "x", 0.2, 0.25, 0.3], low, high, LOW, HIGH),
        "nan low":       (SUPPLIES, nan_low, high, LOW, HIGH),
        "nan high":      (SUPPLIES, low, nan_high, LOW, HIGH),
        "short low":     (SUPPLIES, low[:4], high, LOW, HIGH),
        "short high":    (SUPPLIES, low, high[:4], LOW, HIGH),
        "flat outputs":  (SUPPLIES, low[:, 0], high, LOW, HIGH),
        "no stages":     (SUPPLIES, np.zeros((5, 0)), high, [], HIGH),
        "few levels":    (SUPPLIES, low, high, LOW[:30], HIGH),
        "many levels":   (SUPPLIES, low, high, LOW, HIGH + [True]),
        "number levels": (SUPPLIES, low, high, [int(level) for level in LOW], HIGH),
        "text levels":   (SUPPLIES, low, high, LOW, ["high"] * 31),
        "text outputs":  (SUPPLIES, low.astype(str).tolist()[:4] + [["x"] * 31], high, LOW, HIGH),
    }


@pytest.mark.parametrize("case", list(_garbled_cases()))
def test_floor_refuses_garbled_sweeps(case):
    with pytest.raises(FloorError):
        floor.floor_from_sweep(*_garbled_cases()[case])


@pytest.mark.parametrize("share", [0.0, 0.5, -0.1, math.nan, "0.1"])
def test_floor_refuses_garbled_share(share):
    with pytest.raises(FloorError):
        floor.floor_from_sweep(SUPPLIES, *chains(through=(0.1, 0.1)), LOW, HIGH, share=share)


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

HEADER = [floor.SCALE] + floor.VECTORS


def test_read_sweep_by_name(tmp_path):
    rows = good_rows()
    rows[2][7] = 0.0123
    rows[2][32 + 4] = 0.0456
    supplies, columns = floor.read_sweep(write_sweep(tmp_path / "sweep.txt", HEADER, rows))

    assert supplies.tolist() == SUPPLIES
    assert list(columns) == floor.VECTORS
    assert columns["lo7"][2] == 0.0123
    assert columns["hi5"][2] == 0.0456
    assert columns["lo1"].tolist() == [0.05, 0.15, 0.20, 0.25, 0.30]


def test_read_sweep_missing(tmp_path):
    with pytest.raises(FloorError, match="cannot be read"):
        floor.read_sweep(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_read_sweep_empty(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(FloorError, match="empty"):
        floor.read_sweep(path)


def test_read_sweep_header_without_data(tmp_path):
    with pytest.raises(FloorError, match="no data"):
        floor.read_sweep(write_sweep(tmp_path / "sweep.txt", HEADER, []))


@pytest.mark.parametrize("header", [
    ["time"] + floor.VECTORS,
    HEADER[:-1],
    HEADER + ["hi32"],
    [floor.SCALE] + floor.VECTORS[1:] + floor.VECTORS[:1],
    [floor.SCALE] + [f"v({name})" for name in floor.VECTORS],
    floor.VECTORS,
])
def test_read_sweep_wrong_header(tmp_path, header):
    rows = [row[:len(header)] + [0.0] * (len(header) - len(row)) for row in good_rows()]
    with pytest.raises(FloorError, match="does not name"):
        floor.read_sweep(write_sweep(tmp_path / "sweep.txt", header, rows))


@pytest.mark.parametrize("row, match", [
    (lambda row: row[:-1], "holds 62 values"),
    (lambda row: row + [0.1], "holds 64 values"),
])
def test_read_sweep_rows_of_wrong_length(tmp_path, row, match):
    rows = good_rows()
    rows[3] = row(rows[3])
    with pytest.raises(FloorError, match=match):
        floor.read_sweep(write_sweep(tmp_path / "sweep.txt", HEADER, rows))


@pytest.mark.parametrize("word, match", [
    ("1.0e-02x", "not a number"),
    ("-", "not a number"),
    ("nan", "not finite"),
    ("inf", "not finite"),
])
def test_read_sweep_garbled_value(tmp_path, word, match):
    path = write_sweep(tmp_path / "sweep.txt", HEADER, good_rows())
    lines = path.read_text().splitlines()
    words = lines[3].split()
    words[20] = word
    lines[3] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FloorError, match=f"row 4 holds a value that is {match}"):
        floor.read_sweep(path)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_chains_and_sweeps(kit, tmp_path):
    deck, names = floor.chain_deck(CELL, NETLIST, "inv", "sf", [25, -40], kit)
    spice.check_deck(spice.DECK, deck, tmp_path)
    lines = deck.splitlines()

    assert lines[0].startswith("*")
    assert f".lib {kit / 'sky130A' / spice.MODELS} sf" in lines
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

    # One sweep and one file per temperature
    assert names == ["floor_sf_25C.txt", "floor_sf_-40C.txt"]
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[:3] == ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(floor.VECTORS)
    assert control[3:] == [
        "option temp=25", "dc vdd 0.05 0.6 0.005", f"wrdata floor_sf_25C.txt {vectors}",
        "option temp=-40", "dc vdd 0.05 0.6 0.005", f"wrdata floor_sf_-40C.txt {vectors}",
    ]
    assert len(set(floor.VECTORS)) == 62
    assert lines[-1] == ".end"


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

    def answer(rows=None, offset=0.0):
        path = ""
        if rows is not None:
            path = str(write_sweep(tmp_path / "answer.txt", HEADER, rows))
        monkeypatch.setenv("FAKE_SWEEP", path)
        monkeypatch.setenv("FAKE_OFFSET", str(offset))

    return answer


def sweep_rows(through_low, through_high):
    supplies = floor.sweep_points().tolist()
    low, high = chains(supplies, (through_low, through_high))
    return [[supply, *low[index], *high[index]] for index, supply in enumerate(supplies)]


def test_job_reads_each_chain(kit, tmp_path, fake):
    fake(sweep_rows(0.2, 0.3))
    floors = floor.job(CELL, NETLIST, "inv", "tt", [25.0, 125.0], tmp_path / "run", kit)
    assert floors == {25.0: pytest.approx(0.305, rel=1e-6, abs=0), 125.0: pytest.approx(0.305, rel=1e-6, abs=0)}

    fake(sweep_rows(0.3, 0.2))
    assert floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit) \
        == {25.0: pytest.approx(0.305, rel=1e-6, abs=0)}


def test_job_never_reads_an_earlier_sweep(kit, tmp_path, fake):
    fake(sweep_rows(0.2, 0.2))
    folder = tmp_path / "run"
    floor.job(CELL, NETLIST, "inv", "tt", [25.0], folder, kit)
    assert (folder / "floor_tt_25C.txt").is_file()

    fake(None)
    with pytest.raises(FloorError, match="cannot be read"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], folder, kit)


def test_job_refuses_a_sweep_off_the_grid(kit, tmp_path, fake):
    fake(sweep_rows(0.2, 0.2)[:-1])
    with pytest.raises(FloorError, match="does not sweep"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit)


def test_job_refuses_an_analysis_at_another_temperature(kit, tmp_path, fake):
    fake(sweep_rows(0.2, 0.2), offset=2.0)
    with pytest.raises(FloorError, match="27.0"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit)


def test_job_names_the_cell_without_a_floor(kit, tmp_path, fake):
    fake(sweep_rows(0.6, 0.2))
    with pytest.raises(FloorError, match=f"{CELL} at tt, 25 C: no floor"):
        floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "run", kit)


# ----------------------------------------------------------------------------
# Supply check
# ----------------------------------------------------------------------------

FLOORS = {("tt", 25.0): 0.110, ("sf", 25.0): 0.240, ("fs", 25.0): 0.330,
          ("tt", -40.0): 0.065, ("sf", -40.0): 0.285, ("fs", -40.0): 0.290}


@pytest.mark.parametrize("temp, vdd", [(25.0, 0.330), (25, 0.40), (-40.0, 0.290), (25.0, 1.8)])
def test_supply_above_every_floor(temp, vdd):
    floor.check_supply(FLOORS, vdd, temp, cell=CELL)


def test_supply_just_below_the_floor():
    with pytest.raises(FloorError) as error:
        floor.check_supply(FLOORS, 0.329, 25.0, cell=CELL)
    message = str(error.value)
    assert all(part in message for part in (CELL, "fs", "0.330 V", "0.329 V", "25 C"))
    assert "sf" not in message and "tt" not in message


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
    floors = {("tt", 25.0): 0.20, ("sf", 25.0): 0.35, ("fs", 25.0): 0.30}
    with pytest.raises(FloorError, match=r"\(sf 0.350 V, fs 0.300 V, tt 0.200 V\)"):
        floor.check_supply(floors, 0.15, 25.0, cell=CELL)


# sf and fs above 0.25 V in either order, tt below it
@pytest.mark.parametrize("sf, fs, expected", [
    (0.30, 0.28, [("sf", 0.30), ("fs", 0.28)]),
    (0.28, 0.30, [("fs", 0.30), ("sf", 0.28)]),
    (0.25, 0.251, [("fs", 0.251)]),
    (0.25, 0.25, []),
])
def test_floors_above_the_supply_highest_first(sf, fs, expected):
    floors = {("tt", 25.0): 0.2, ("sf", 25.0): sf, ("fs", 25.0): fs}
    assert floor.floors_above(floors, 0.25, 25.0, cell=CELL) == expected


@pytest.mark.parametrize("section", floor.SECTIONS)
def test_supply_check_refuses_a_missing_section(section):
    floors = {key: value for key, value in FLOORS.items() if key != (section, 25.0)}
    with pytest.raises(FloorError, match=f"no {section} floor at 25 C"):
        floor.check_supply(floors, 1.8, 25.0, cell=CELL)


def test_supply_check_refuses_a_temperature_without_floors():
    with pytest.raises(FloorError, match="no tt, sf, fs floor at 85 C"):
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
# lekvane__inv_1 against operating points of its own deck
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_inv_1_floor_against_operating_points(tmp_path):
    found = floor.job(CELL, NETLIST, "inv", "tt", [25.0], tmp_path / "job")[25.0]
    assert 0.05 < found < 0.6
    assert round(found * 1000) % 5 == 0

    # Four chains of 31 stages, both input states 10 mV above and below the floor
    supplies = {"above": found + 0.010, "below": found - 0.010}
    lines = ["* lekvane__inv_1 chains at the floor", spice.header("tt", 25).rstrip(),
             f".include {NETLIST}"]
    expected = {}
    for rail, supply in supplies.items():
        lines.append(f"v{rail} {rail} 0 {supply:.4f}")
        for state, tie in (("l", "0"), ("h", rail)):
            previous = tie
            for stage in range(1, 32):
                node = f"{rail}_{state}{stage}"
                lines.append(f"x{node} {previous} {node} {rail} 0 {CELL}")
                expected[node] = (rail, (stage % 2 == 1) == (state == "l"))
                previous = node
    names = list(expected)
    lines += [".control", "set num_threads=1", "op"]
    lines += ["print " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    voltages = spice.run("\n".join(lines) + "\n", tmp_path / "op", names)

    def outside(node):
        rail, high = expected[node]
        supply = supplies[rail]
        level = voltages[node]
        return level < 0.9 * supply if high else level > 0.1 * supply

    assert not [node for node in names if node.startswith("above") and outside(node)]
    assert [node for node in names if node.startswith("below") and outside(node)]
