# ----------------------------------------------------------------------------
# test_study_spread.py    Spread study floors, merge and kit wrapper
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lekvane import spice
from lekvane.characterise import floor, kit
from lekvane.characterise.floor import FloorError, NoFloor
from lekvane.characterise.merge import MergeError, merge
from lekvane.study import spread

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CELL      = "lekvane__inv_1"
LOW, HIGH = floor.levels("inv")

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


def outputs(supply, holding):
    if not holding:
        return [supply / 2] * floor.STAGES, [supply / 2] * floor.STAGES
    return ([supply if level else 0.0 for level in LOW],
            [supply if level else 0.0 for level in HIGH])


# ----------------------------------------------------------------------------
# Chain criterion and worst floor
# ----------------------------------------------------------------------------

def test_last_output_out_fails_the_chain():
    low, high = outputs(0.3, True)
    low[-1] = 0.3 * (1 - floor.SHARE) - 0.001 if LOW[-1] else 0.3 * floor.SHARE + 0.001
    found = floor.failure(0.3, low, high, LOW, HIGH)
    assert found is not None and "stage 31 of the low-input chain" in found


def _floors():
    return {key: 0.200 for key in spread.points()}


@pytest.mark.parametrize("first, second", [(("ss", -40), ("fs", 125)),
                                           (("fs", 125), ("ss", -40))])
def test_worst_takes_the_greatest_in_either_order(first, second):
    floors = _floors()
    floors[first[0], float(first[1])] = 0.300
    floors[second[0], float(second[1])] = 0.305
    assert spread.worst(floors) == (second[0], float(second[1]))


def test_worst_tie_goes_to_the_first_point():
    floors = _floors()
    floors["fs", 125.0] = floors["ss", -40.0] = 0.300
    assert spread.worst(floors) == ("ss", -40.0)


def test_worst_puts_a_missing_floor_above_any_floor():
    floors = _floors()
    floors["ff", 27.0] = 0.590
    floors["sf", -40.0] = "no floor up to 0.600 V"
    assert spread.worst(floors) == ("sf", -40.0)


@pytest.mark.parametrize("value", [None, 0.7, float("nan"), True])
def test_worst_refuses_a_figure_that_is_not_a_floor(value):
    floors = _floors()
    floors["tt", 27.0] = value
    with pytest.raises(spread.SpreadError):
        spread.worst(floors)


# ----------------------------------------------------------------------------
# Floor jobs through the study, ngspice replaced
# ----------------------------------------------------------------------------

def probe_text(probes):
    head = " ".join(list(floor.COLUMNS) + floor.VECTORS)
    lines = []
    for supply, holding in probes:
        low, high = outputs(supply, holding)
        lines += [head, " ".join(f"{value:.6e}" for value in [supply, supply] + low + high)]
    return "\n".join(lines) + "\n"


def bisection(floor_value):
    asked = []

    def judge(supply):
        asked.append(supply)
        return None if supply >= floor_value - 1e-9 else "fails"

    floor.search(judge, floor.grid())
    return [(supply, supply >= floor_value - 1e-9) for supply in asked]


def fake_ngspice(monkeypatch, answer):
    """ngspice replaced by answer(temp), the probes of one temperature, or None to write
    no probe file, or a string to write as the file."""
    def run(deck, folder, figures=(), *args, **keywords):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        temps = [float(value) for value in re.findall(r"^option temp=(\S+)", deck, re.M)]
        names = list(dict.fromkeys(re.findall(r"^\s*wrdata (\S+)", deck, re.M)))
        log = []
        for temp, name in zip(temps, names):
            probes = answer(temp)
            if probes is None:
                continue
            if isinstance(probes, str):
                (folder / name).write_text(probes)
                log.append(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
                continue
            (folder / name).write_text(probe_text(probes))
            log += [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000"] * len(probes)
        (folder / spice.OUTPUT).write_text("\n".join(log) + "\n")
        return {}

    monkeypatch.setattr(spice, "run", run)


def test_floors_of_a_section(monkeypatch, tmp_path):
    wanted = {-40.0: 0.160, 27.0: 0.225, 125.0: 0.325}
    fake_ngspice(monkeypatch, lambda temp: bisection(wanted[temp]))
    found, starts = spread.section_floors(spread.Subject(CELL, "inv"), "tt", tmp_path,
                                          EXTRACTED)
    assert starts == 1
    assert found == pytest.approx(wanted)


def test_top_of_the_bracket_failing_is_reported(monkeypatch, tmp_path):
    def answer(temp):
        return [(floor.TOP, False)] if temp == -40 else bisection(0.25)

    fake_ngspice(monkeypatch, answer)
    found, starts = spread.section_floors(spread.Subject(CELL, "inv"), "ss", tmp_path,
                                          EXTRACTED)
    assert starts == 1 + len(spread.TEMPS)
    assert found[27.0] == found[125.0] == pytest.approx(0.25)
    assert found[-40.0].startswith("no floor up to 0.600 V: stage 1 of the low-input chain")


def test_bottom_of_the_bracket_holding_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, lambda temp: [(floor.TOP, True), (floor.BOTTOM, True)])
    with pytest.raises(FloorError, match="below the bracket") as caught:
        spread.section_floors(spread.Subject(CELL, "inv"), "tt", tmp_path, EXTRACTED)
    assert not isinstance(caught.value, NoFloor)


@pytest.mark.parametrize("probes", [None, "garbled\n", probe_text([(0.6, True)])[:-40]])
def test_missing_or_garbled_probe_file_fails(monkeypatch, tmp_path, probes):
    fake_ngspice(monkeypatch, lambda temp: probes)
    with pytest.raises(FloorError):
        spread.section_floors(spread.Subject(CELL, "inv"), "tt", tmp_path, EXTRACTED)


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def _merged(*lines):
    text = "\n".join([".subckt cell A Y VDD VSS", *lines, ".ends cell"]) + "\n"
    out, before, after = merge(text)
    return out.splitlines()[1:-1], before, after


def test_identical_devices_become_one():
    line = f"X0 Y A VSS VSS {NFET} ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.15"
    found, before, after = _merged(line, line.replace("X0", "X1"))
    assert found == [line + " m=2"] and (before, after) == (2, 1)


def test_swapped_drain_and_source_with_their_areas_merge():
    first = f"X0 Y A VSS VSS {NFET} ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.15"
    second = f"X1 VSS A Y VSS {NFET} ad=0.13 pd=1.5 as=0.07 ps=0.8 w=0.515 l=0.15"
    assert _merged(first, second)[0] == [first + " m=2"]


@pytest.mark.parametrize("second", [
    f"X1 VSS A Y VSS {NFET} ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.15",
    f"X1 Y A VSS VSS {NFET} ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.16",
    f"X1 Y A VSS VSS {NFET} ad=0.07 pd=0.81 as=0.13 ps=1.5 w=0.515 l=0.15",
    f"X1 Y A VSS VSS {NFET} ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.15 nf=2",
    f"X1 Y B VSS VSS {NFET} ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.15",
    f"X1 Y A VSS VDD {NFET} ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.15",
    f"X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.15",
])
def test_devices_that_differ_stay_apart(second):
    first = f"X0 Y A VSS VSS {NFET} ad=0.07 pd=0.8 as=0.13 ps=1.5 w=0.515 l=0.15"
    assert _merged(first, second)[0] == [first, second]


def test_multiplier_already_present_is_multiplied():
    line = f"X0 mid A VDD VDD {PFET} w=0.42 l=0.155 m=3"
    found, _, _ = _merged(line, line.replace("X0", "X1"))
    assert found == [f"X0 mid A VDD VDD {PFET} w=0.42 l=0.155 m=6"]


@pytest.mark.parametrize("line", [
    f"X0 Y A VSS {NFET} w=0.515 l=0.15",
    f"X0 Y A VSS VSS {NFET} w=0.515 l",
    f"X0 Y A VSS VSS {NFET} w=0.515 l=wide",
    f"X0 Y A VSS VSS {NFET} w=0.515 l=0.15 w=0.6",
    f"X0 Y A VSS VSS {NFET} w=0.515 l=0.15 m=0",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(MergeError):
        _merged(line)


def test_wiring_capacitors_are_kept():
    line = f"X0 Y A VSS VSS {NFET} w=0.515 l=0.15"
    found, _, _ = _merged(line, "Cw0 A VDD 1.0573e-16", line.replace("X0", "X1"),
                          "Cw1 A VSS 2.6348e-16")
    assert found == [line + " m=2", "Cw0 A VDD 1.0573e-16", "Cw1 A VSS 2.6348e-16"]


# ----------------------------------------------------------------------------
# Kit wrapper and datasheet floors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ports", [("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                                   ("VPWR", "Y", "VNB", "A", "VGND", "VPB")])
def test_kit_wrapper_maps_each_port(ports):
    netlist = kit.Netlist(spread.KIT_CELL, Path("unused"), ports, ())
    name, text = spread.wrapper(netlist)
    lines = text.splitlines()
    assert lines[0] == f".subckt {name} A Y VDD VSS"
    pins = lines[1].split()[1:-1]
    wanted = {"A": "A", "Y": "Y", "VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
    assert pins == [wanted[port] for port in ports]
    assert lines[1].split()[-1] == spread.KIT_CELL


def test_datasheet_floors_are_read():
    found = spread.datasheet_floors(ROOT / "doc" / "datasheets" / f"{CELL}.rst")
    assert set(found) == {(section, temp) for section in spread.SCHEMATIC
                          for temp in spread.TEMPS}
    assert all(0 < value < 1 for value in found.values())


def test_missing_datasheet_fails(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.datasheet_floors(tmp_path / "nokit.rst")


@pytest.mark.parametrize("change", [("0.110", "0.1x0"), ("Floor tt (V)", "Floors  (V)  "),
                                    ("\n27 ", "\n## ")])
def test_garbled_datasheet_table_fails(tmp_path, change):
    text = (ROOT / "doc" / "datasheets" / f"{CELL}.rst").read_text()
    head = text.index("\nTemperature (C)  Floor")
    path = tmp_path / "sheet.rst"
    path.write_text(text[:head] + text[head:].replace(*change, 1))
    with pytest.raises(spread.SpreadError):
        spread.datasheet_floors(path)


# ----------------------------------------------------------------------------
# Study floor against a deck of its own
# ----------------------------------------------------------------------------

def own_chain_levels(netlist: Path, supply: float, temp: float, folder: Path):
    lines = ["* inv_1 chains at one supply", spice.header("tt", temp).rstrip(),
             f".include {netlist.resolve()}", f"vsupply top 0 {supply:g}"]
    names = []
    for chain, first in (("p", "0"), ("q", "top")):
        node = first
        for stage in range(1, floor.STAGES + 1):
            lines.append(f"x{chain}{stage} {node} {chain}{stage} top 0 {CELL}")
            node = f"{chain}{stage}"
            names.append(f"v({node})")
    lines += [".control", "set num_threads=1", "set numdgt=8", "op"]
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    values = spice.run("\n".join(lines) + "\n", folder, names)
    return ([values[f"v(p{stage})"] for stage in range(1, floor.STAGES + 1)],
            [values[f"v(q{stage})"] for stage in range(1, floor.STAGES + 1)])


def holds(levels, expected, supply):
    return all(value >= 0.9 * supply if level else value <= 0.1 * supply
               for value, level in zip(levels, expected))


@pytest.mark.ngspice
def test_study_floor_holds_and_fails_a_step_below(tmp_path):
    found, _ = spread.section_floors(spread.Subject(CELL, "inv"), "tt", tmp_path / "study",
                                     EXTRACTED)
    temp = 27.0
    value = found[temp]
    merged = tmp_path / "study" / f"{CELL}_tt" / spread.MERGED
    at = own_chain_levels(merged, value, temp, tmp_path / "at")
    below = own_chain_levels(merged, round(value - 0.005, 3), temp, tmp_path / "below")
    assert holds(at[0], LOW, value) and holds(at[1], HIGH, value)
    assert not (holds(below[0], LOW, value - 0.005) and holds(below[1], HIGH, value - 0.005))
