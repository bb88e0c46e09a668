# ----------------------------------------------------------------------------
# test_pseudo_stage.py    Pseudo-NMOS stage description, netlist and layout
# ----------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as kdb
import pytest

from lekvane.cells import Cell, CellError, cmos_stage, make_cell, pseudo_stage
from lekvane.layout.slice import LayoutError, draw
from lekvane.tech import devices
from lekvane.tech.frame import TAP_REACH, frame
from lekvane.tech.rules import RULES
from lekvane.views import cdl
from test_layout import gates

NM = 1000

# Descriptions of one unit of drive: the committed one, and candidates with
# a longer load and with a longer pull-down
SINGLE_LOAD = dict(down_model=devices.NFET_LVT, down_width=0.515, down_length=0.15,
                   down_fingers=2, load_width=0.42, load_length=0.40, load_series=1)
LONG_LOAD = dict(down_model=devices.NFET, down_width=0.515, down_length=0.35, down_fingers=1,
                 load_width=0.42, load_length=0.40, load_series=3)
LONG_DOWN = dict(down_model=devices.NFET, down_width=0.515, down_length=0.50, down_fingers=4,
                 load_width=0.42, load_length=0.30, load_series=3)


def nm(value: float) -> int:
    return int(round(value * NM))


def pseudo_cell(description: dict, drive: int, tracks: int = 8) -> Cell:
    cell = make_cell("inv", drive, "pseudo", tracks)
    return Cell(cell.name, "inv", "pseudo", drive,
                (pseudo_stage(0, "A", "Y", drive, description),), tracks)


def device_lines(cell: Cell) -> list[list[str]]:
    return [line.split() for line in cdl.netlist(cell).splitlines() if line.startswith("X")]


def polygon_at(region: kdb.Region, x: int, y: int) -> kdb.Polygon | None:
    point = kdb.Point(x, y)
    return next((polygon for polygon in region.each() if polygon.inside(point)), None)


def tap_columns(regions) -> list[tuple[int, int]]:
    return sorted({(box.left, box.right) for box in
                   (polygon.bbox() for polygon in regions["tap.drawing"].each())})


def farthest_from_tap(regions) -> int:
    """Largest distance in nm from any diffusion to its nearest tap column."""
    taps = tap_columns(regions)
    farthest = 0
    for island in regions["diff.drawing"].each():
        box = island.bbox()
        for x in range(box.left, box.right + 1, 50):
            farthest = max(farthest, min(max(left - x, x - right, 0) for left, right in taps))
    return farthest


def signal_contacts(regions, f) -> list[kdb.Box]:
    """Poly contacts on the signal track, left to right."""
    signal_y = nm(f.signal_y)
    contacts = regions["licon1.drawing"] - regions["diff.drawing"] - regions["tap.drawing"]
    return sorted((polygon.bbox() for polygon in contacts.each()
                   if polygon.bbox().center().y == signal_y), key=lambda box: box.left)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_committed_load_is_one_device_a_stage():
    cell = pseudo_cell(SINGLE_LOAD, 2)
    lines = device_lines(cell)
    assert [words[:5] for words in lines] == [["XMN0", "Y", "A", "VSS", "VSS"],
                                              ["XMP0", "Y", "VSS", "VDD", "VDD"]]
    assert lines[0][5] == devices.NFET_LVT and lines[1][5] == devices.PFET
    assert lines[0][-1] == "m=4" and lines[1][-1] == "m=2"


@pytest.mark.parametrize("drive", [1, 2, 3])
def test_series_load_netlist(drive):
    lines = device_lines(pseudo_cell(LONG_LOAD, drive))
    down = [words for words in lines if words[0].startswith("XMN")]
    loads = [words for words in lines if words[0].startswith("XMP")]

    # One pull-down line, three fingers in series for every unit of drive
    assert len(down) == 1 and down[0][5] == devices.NFET
    assert down[0][6:] == ["w=0.515", "l=0.35", f"m={drive}"]
    assert len(loads) == 3 * drive
    assert all(words[5] == devices.PFET and words[6:] == ["w=0.42", "l=0.4", "m=1"]
               and words[2] == "VSS" and words[4] == "VDD" for words in loads)

    # Each stack runs from Y to VDD through two inner nodes of its own
    inner = [node for words in loads for node in (words[1], words[3])
             if node not in ("Y", "VDD")]
    assert len(set(inner)) == 2 * drive
    assert all(inner.count(node) == 2 for node in set(inner))
    assert sum(words[1] == "Y" for words in loads) == drive
    assert sum(words[3] == "VDD" for words in loads) == drive
    for stack in range(drive):
        chain = [words for words in loads if words[0].startswith(f"XMP0_{stack}_")]
        assert [words[1] for words in chain][1:] == [words[3] for words in chain][:-1]


# ----------------------------------------------------------------------------
# Low-Vt implant
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model, drawn", [(devices.NFET_LVT, True), (devices.NFET, False)])
def test_lvtn_only_over_an_lvt_pull_down(model, drawn):
    cell = pseudo_cell({**SINGLE_LOAD, "down_model": model}, 2)
    shapes, _ = draw(cell)
    regions = shapes.merged()
    lvtn = regions.get("lvtn.drawing", kdb.Region())
    f = frame(cell.tracks)
    enclose = nm(RULES["lvtn.4b"])
    n_gates = gates(regions, f, "n")
    assert len(n_gates) == 4
    for gate in n_gates:
        uncovered = kdb.Region(gate.enlarged(enclose, enclose)) - lvtn
        assert uncovered.is_empty() is drawn
    assert lvtn.is_empty() is not drawn


# ----------------------------------------------------------------------------
# Load wider than its pull-down
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drive", [1, 2])
def test_wider_load_drawn_apart(drive):
    cell = pseudo_cell(LONG_LOAD, drive)
    shapes, width = draw(cell)
    regions = shapes.merged()
    f = frame(cell.tracks)
    signal_y = nm(f.signal_y)
    labels = {label: (x, y) for layer, label, x, y in shapes.texts if layer == "li1.label"}

    # The stage takes the load's width, wider than with a single load finger
    _, single = draw(pseudo_cell(SINGLE_LOAD, drive))
    assert width > single

    # Gates as described, the stacked ones at the poly spacing
    n_gates, p_gates = gates(regions, f, "n"), gates(regions, f, "p")
    assert len(n_gates) == drive and len(p_gates) == 3 * drive
    assert {box.width() for box in p_gates} == {nm(0.40)}
    spaces = sorted(right.left - left.right for left, right in zip(p_gates, p_gates[1:]))
    assert spaces[:2 * drive] == [nm(RULES["poly.2"])] * (2 * drive)

    # Pull-down under the load's right end, input contact at the left
    assert p_gates[0].left < n_gates[0].left and n_gates[-1].right == p_gates[-1].right
    assert labels["A"][0] < p_gates[0].left

    # Input and load poly, and the li1 of the four nets, are apart
    poly = regions["poly.drawing"]
    input_poly = polygon_at(poly, n_gates[0].center().x, n_gates[0].center().y)
    load_poly = polygon_at(poly, p_gates[0].center().x, p_gates[0].center().y)
    assert not any(input_poly.inside(gate.center()) for gate in p_gates)
    assert all(load_poly.inside(gate.center()) for gate in p_gates)
    assert kdb.Region(input_poly).separation_check(kdb.Region(load_poly),
                                                   nm(RULES["poly.2"])).is_empty()
    li1 = regions["li1.drawing"]
    points = {"A": kdb.Point(*labels["A"]), "Y": kdb.Point(*labels["Y"]),
              "VSS": kdb.Point(width // 2, 0), "VDD": kdb.Point(width // 2, nm(f.pitch))}
    nets = {name: polygon_at(li1, point.x, point.y) for name, point in points.items()}
    for name, polygon in nets.items():
        assert [other for other, point in points.items() if polygon.inside(point)] == [name]

    # Every load output column drops to the output bar, clear of the input pad
    track = li1 & kdb.Region(kdb.Box(0, signal_y - 1, width, signal_y + 1))
    pieces = sorted((polygon.bbox() for polygon in track.each()), key=lambda box: box.left)
    assert pieces[1].left - pieces[0].right >= nm(RULES["li.3"])


# The committed stage fits one run at drive 16 and is split at drive 17
@pytest.mark.parametrize("drive, runs", [(16, 1), (17, 2)])
def test_stage_split_at_tap_reach(drive, runs):
    cell = pseudo_cell(SINGLE_LOAD, drive)
    shapes, width = draw(cell)
    regions = shapes.merged()
    f = frame(cell.tracks)
    assert len(tap_columns(regions)) == runs
    assert farthest_from_tap(regions) <= nm(TAP_REACH)

    # Every run has its own input contact, on one met1 shape with the others,
    # and its own load gate contact tied to VSS in li1
    contacts = signal_contacts(regions, f)
    assert len(contacts) == 2 * runs
    inputs = [box.center() for box in contacts[0::2]]
    mcons = regions["mcon.drawing"]
    assert all(any(m.inside(point) for m in mcons.each()) for point in inputs)
    assert any(all(polygon.inside(point) for point in inputs)
               for polygon in regions["met1.drawing"].each())
    for box in contacts[1::2]:
        tie = polygon_at(regions["li1.drawing"], box.center().x, box.center().y)
        assert tie.inside(kdb.Point(width // 2, 0))
        assert not tie.inside(kdb.Point(width // 2, nm(f.pitch)))


def test_longer_pull_down_split_at_tap_reach():
    cell = pseudo_cell(LONG_DOWN, 6, tracks=16)
    shapes, _ = draw(cell)
    regions = shapes.merged()
    f = frame(16)
    assert len(tap_columns(regions)) == 2
    assert farthest_from_tap(regions) <= nm(TAP_REACH)
    assert len(gates(regions, f, "n")) == 24 and len(gates(regions, f, "p")) == 18


# The load of drive 2 is as wide as its pull-down at 0.41 um and the wider
# from 0.415 um. The stage then takes the load's width, the pull-down moves
# right and exactly li.3 is left from the input pad to the load's output.
@pytest.mark.parametrize("length, gap, moved", [
    (0.40, 0.19, False), (0.41, 0.17, False), (0.415, 0.17, True), (0.42, 0.17, True),
])
def test_load_output_column_against_input_pad(length, gap, moved):
    cell = pseudo_cell({**SINGLE_LOAD, "load_length": length}, 2)
    shapes, width = draw(cell)
    regions = shapes.merged()
    f = frame(cell.tracks)
    signal_y = nm(f.signal_y)
    labels = {label: x for layer, label, x, y in shapes.texts if layer == "li1.label"}
    track = regions["li1.drawing"] & kdb.Region(kdb.Box(0, signal_y - 1, width, signal_y + 1))
    pad, output = (polygon_at(track, labels[net], signal_y).bbox() for net in ("A", "Y"))
    assert output.left - pad.right == nm(gap)

    n_row = kdb.Region(kdb.Box(0, 0, width, nm(f.well_bottom)))
    columns = sorted({polygon.bbox().center().x for polygon in
                      (regions["licon1.drawing"] & regions["diff.drawing"] & n_row).each()})
    assert (columns[0] > labels["A"]) is moved


# ----------------------------------------------------------------------------
# Refused descriptions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, words", [
    ({"load_series": 0},              "load_series must be a whole number of 1 or more, got 0"),
    ({"load_series": 1.5},            "load_series must be a whole number"),
    ({"load_series": True},           "load_series must be a whole number"),
    ({"down_fingers": 0},             "down_fingers must be a whole number of 1 or more"),
    ({"down_model": "nokit_nfet"},    "pull-down model must be one of"),
    ({"down_model": devices.PFET},    "pull-down model must be one of"),
    ({"down_length": 0.145},          "down_length must be a number of at least 0.15 um"),
    ({"load_width": 0.415},           "load_width must be a number of at least 0.42 um"),
    ({"load_length": float("nan")},   "load_length must be a number"),
    ({"down_width": "0.515"},         "down_width must be a number"),
    ({"load_gate": "VSS"},            "unknown \\['load_gate'\\]"),
])
def test_refused_description(change, words):
    with pytest.raises(CellError, match=words):
        pseudo_stage(0, "A", "Y", 1, {**LONG_LOAD, **change})


def test_missing_entry_refused():
    description = dict(LONG_LOAD)
    del description["load_series"]
    with pytest.raises(CellError, match="missing \\['load_series'\\]"):
        pseudo_stage(0, "A", "Y", 1, description)


# At 8 tracks the row holds 22 load fingers of 0.40 um in series within tap
# reach of the left tap column, and an inner tap column cannot split a stack
@pytest.mark.parametrize("series, fits", [(22, True), (23, False)])
def test_series_count_against_the_row(series, fits):
    cell = pseudo_cell({**LONG_LOAD, "load_series": series}, 1)
    if fits:
        assert len(device_lines(cell)) == 1 + series
        draw(cell)
    else:
        with pytest.raises(LayoutError, match=f"stack of {series} fingers in series .* "
                                              "does not fit .* within tap reach"):
            draw(cell)


def test_uneven_pull_down_refused():
    cell = pseudo_cell(LONG_LOAD, 2)
    stage = cell.stages[0]
    uneven = replace(stage, pull_down=replace(stage.pull_down, fingers=3))
    with pytest.raises(LayoutError, match="3 pull-down fingers do not share evenly among 2"):
        draw(replace(cell, stages=(uneven,)))


def test_pseudo_stage_before_another_refused():
    stages = (pseudo_stage(0, "A", "mid", 1, LONG_LOAD), cmos_stage(1, "mid", "Y", 1))
    cell = replace(make_cell("buf", 1), stages=stages)
    with pytest.raises(LayoutError, match="pseudo-NMOS stage must be the last"):
        draw(cell)
