# ----------------------------------------------------------------------------
# test_column.py    Mixed driver column, its layout and netlists
# ----------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from lekvane.cells import library, make_cell
from lekvane.layout.column import (Column, ColumnError, columns, draw, mixed, mixed_t11,
                                   netlist, verilog)
from lekvane.tech.frame import MET1_PITCH, SITE_WIDTH, frame

NM = 1000


@pytest.fixture(scope="module", params=columns(), ids=lambda column: column.name)
def column(request):
    return request.param


@pytest.fixture(scope="module")
def drawing(column):
    return draw(column)


def pitch_of(column: Column) -> int:
    return round(frame(column.cells[0].tracks).pitch * NM)


def signal_of(column: Column) -> int:
    return round(frame(column.cells[0].tracks).signal_y * NM)


def test_columns_of_the_library():
    assert [cell.name for cell in mixed().cells] == [cell.name for cell in library()]
    assert [cell.name for cell in mixed_t11().cells] == ["lekvane__inv_3_t11",
                                                          "lekvane__pninv_3_t11"]


def label_points(drawing, layer: str = "met1.label") -> dict[str, list[kdb.Point]]:
    found: dict[str, list[kdb.Point]] = {}
    for text_layer, label, x, y in drawing.shapes.texts:
        if text_layer == layer:
            found.setdefault(label, []).append(kdb.Point(x, y))
    return found


def piece_at(region: kdb.Region, point: kdb.Point) -> kdb.Polygon:
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    pieces = list(region.interacting(probe).each())
    assert len(pieces) == 1, point
    return pieces[0]


# ----------------------------------------------------------------------------
# Stacking
# ----------------------------------------------------------------------------

def test_slices_in_library_order(column, drawing):
    slices, pitch, signal = list(column.cells), pitch_of(column), signal_of(column)
    assert [placement.cell.name for placement in drawing.placements] == [cell.name for cell in slices]
    assert [placement.flipped for placement in drawing.placements] == [k % 2 == 1 for k in range(len(slices))]
    assert drawing.height == len(slices) * pitch
    assert drawing.width == max(placement.width for placement in drawing.placements)


def test_shared_rails_carry_one_net(column, drawing):
    slices, pitch, signal = list(column.cells), pitch_of(column), signal_of(column)
    expected = {k * pitch: "VSS" if k % 2 == 0 else "VDD" for k in range(len(slices) + 1)}
    assert drawing.rails == expected

    # Both slices beside a rail put their own label of the same net on it
    for placement in drawing.placements:
        assert {placement.pin(net).y for net in ("VDD", "VSS")} == {placement.index * pitch,
                                                                     (placement.index + 1) * pitch}
        for net in ("VDD", "VSS"):
            assert expected[placement.pin(net).y] == net

    # Every met1 rail runs across the whole column
    met1 = drawing.shapes.merged()["met1.drawing"]
    labels = label_points(drawing)
    for y, net in expected.items():
        piece = piece_at(met1, kdb.Point(NM, y)).bbox()
        assert (piece.left, piece.right) == (0, drawing.width)
        assert kdb.Point(round(SITE_WIDTH * NM) // 2, y) in labels[net]


def test_flipped_neighbours_share_wells(column, drawing):
    slices, pitch, signal = list(column.cells), pitch_of(column), signal_of(column)
    nwell = drawing.shapes.merged()["nwell.drawing"]
    assert nwell.count() == (len(slices) + 1) // 2
    for y, net in drawing.rails.items():
        touching = nwell.interacting(kdb.Region(kdb.Box(NM, y - 1, NM + 1, y + 1)))
        if net == "VSS":
            assert touching.is_empty(), y
        elif y == drawing.height:
            piece_at(nwell, kdb.Point(NM, y - NM))
        else:
            below = piece_at(nwell, kdb.Point(NM, y - NM))
            above = piece_at(nwell, kdb.Point(NM, y + NM))
            assert below == above, y


# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

def test_straps_reach_edges_on_signal_track(column, drawing):
    slices, pitch, signal = list(column.cells), pitch_of(column), signal_of(column)
    met1 = drawing.shapes.merged()["met1.drawing"]
    mcon = drawing.shapes.merged()["mcon.drawing"]
    labels = label_points(drawing)
    for placement in drawing.placements:
        index = placement.index
        track = pitch - signal if placement.flipped else signal
        y = index * pitch + track
        assert (y - round(MET1_PITCH * NM) // 2) % round(MET1_PITCH * NM) == 0

        for port, edge in (("A", 0), ("Y", drawing.width)):
            pad = placement.pin(port)
            assert pad.y == y
            assert not mcon.interacting(kdb.Region(kdb.Box(pad.x - 1, y - 1, pad.x + 1, y + 1))).is_empty()
            strap = piece_at(met1, pad).bbox()
            assert edge in (strap.left, strap.right), f"{port}{index}"
            assert strap.center().y == y
            [label] = labels[f"{port}{index}"]
            assert piece_at(met1, label).bbox() == strap


def test_only_column_labels(column, drawing):
    slices, pitch, signal = list(column.cells), pitch_of(column), signal_of(column)
    texts = {(layer, label) for layer, label, _, _ in drawing.shapes.texts}
    ports = set(column.ports)
    assert texts == {("met1.label", port) for port in ports}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_cdl_ports_and_instances(column):
    slices, pitch, signal = list(column.cells), pitch_of(column), signal_of(column)
    text = netlist(column)
    ports = [f"A{k}" for k in range(len(slices))] + [f"Y{k}" for k in range(len(slices))] + ["VDD", "VSS"]
    assert re.search(rf"^\.SUBCKT {column.name} (.*)$", text, re.M)[1].split() == ports
    instances = re.findall(r"^X(\S+) (.*) (\S+)$", text, re.M)
    assert [name for _, _, name in instances] == [cell.name for cell in slices]
    assert [nets.split() for _, nets, _ in instances] == [[f"A{k}", f"Y{k}", "VDD", "VSS"]
                                                          for k in range(len(slices))]
    assert text.startswith("* " + "-" * 76) and "* Generated by lekvane.layout.column" in text


def test_verilog_ports_and_instances(column):
    slices, pitch, signal = list(column.cells), pitch_of(column), signal_of(column)
    text = verilog(column)
    header = re.search(rf"^module {column.name} \((.*?)\);", text, re.M | re.S)[1]
    header = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", header, flags=re.S)
    assert re.findall(r"\w+", header) == [f"A{k}" for k in range(len(slices))] + [f"Y{k}" for k in range(len(slices))]
    instances = re.findall(r"^    (lekvane__\w+) (\w+) \((.*?)\);", text, re.M | re.S)
    assert [cell for cell, _, _ in instances] == [cell.name for cell in slices]
    for k, (_, _, body) in enumerate(instances):
        assert re.findall(r"\.(A|Y)\s+\((\w+)\)", body) == [("A", f"A{k}"), ("Y", f"Y{k}")]
    assert "// Generated by lekvane.layout.column" in text


# ----------------------------------------------------------------------------
# Refused columns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cells, words", [
    pytest.param((), "at least one slice", id="empty"),
    pytest.param((make_cell("inv", 1), make_cell("inv", 1, tracks=9)), "same pitch", id="two_pitches"),
])
def test_refused(cells, words):
    column = Column("lekvane__column_bad", cells)
    for make in (draw, netlist, verilog):
        with pytest.raises(ColumnError, match=words):
            make(column)

