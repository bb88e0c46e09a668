# ----------------------------------------------------------------------------
# test_column.py    Mixed driver column, its layout and netlists
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from lekvane.cells import library, make_cell
from lekvane.layout.column import Column, ColumnError, draw, mixed, netlist, verilog
from lekvane.tech.frame import MET1_PITCH, SITE_WIDTH, frame

NM      = 1000
ROOT    = Path(__file__).resolve().parents[1]
SLICES  = library()
PITCH   = round(frame().pitch * NM)
SIGNAL  = round(frame().signal_y * NM)


@pytest.fixture(scope="module")
def drawing():
    return draw(mixed())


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

def test_slices_in_library_order(drawing):
    assert [placement.cell.name for placement in drawing.placements] == [cell.name for cell in SLICES]
    assert [placement.flipped for placement in drawing.placements] == [k % 2 == 1 for k in range(len(SLICES))]
    assert drawing.height == len(SLICES) * PITCH
    assert drawing.width == max(placement.width for placement in drawing.placements)


def test_shared_rails_carry_one_net(drawing):
    expected = {k * PITCH: "VSS" if k % 2 == 0 else "VDD" for k in range(len(SLICES) + 1)}
    assert drawing.rails == expected

    # Both slices beside a rail put their own label of the same net on it
    for placement in drawing.placements:
        assert {placement.pin(net).y for net in ("VDD", "VSS")} == {placement.index * PITCH,
                                                                     (placement.index + 1) * PITCH}
        for net in ("VDD", "VSS"):
            assert expected[placement.pin(net).y] == net

    # Every met1 rail runs across the whole column
    met1 = drawing.shapes.merged()["met1.drawing"]
    labels = label_points(drawing)
    for y, net in expected.items():
        piece = piece_at(met1, kdb.Point(NM, y)).bbox()
        assert (piece.left, piece.right) == (0, drawing.width)
        assert kdb.Point(round(SITE_WIDTH * NM) // 2, y) in labels[net]


def test_flipped_neighbours_share_wells(drawing):
    nwell = drawing.shapes.merged()["nwell.drawing"]
    assert nwell.count() == len(SLICES) // 2
    for y, net in drawing.rails.items():
        touching = nwell.interacting(kdb.Region(kdb.Box(NM, y - 1, NM + 1, y + 1)))
        if net == "VSS":
            assert touching.is_empty(), y
        else:
            below = piece_at(nwell, kdb.Point(NM, y - NM))
            above = piece_at(nwell, kdb.Point(NM, y + NM))
            assert below == above, y


# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

def test_straps_reach_edges_on_signal_track(drawing):
    met1 = drawing.shapes.merged()["met1.drawing"]
    mcon = drawing.shapes.merged()["mcon.drawing"]
    labels = label_points(drawing)
    for placement in drawing.placements:
        index = placement.index
        track = PITCH - SIGNAL if placement.flipped else SIGNAL
        y = index * PITCH + track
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


def test_only_column_labels(drawing):
    texts = {(layer, label) for layer, label, _, _ in drawing.shapes.texts}
    ports = set(mixed().ports)
    assert texts == {("met1.label", port) for port in ports}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_cdl_ports_and_instances():
    text = netlist(mixed())
    ports = [f"A{k}" for k in range(len(SLICES))] + [f"Y{k}" for k in range(len(SLICES))] + ["VDD", "VSS"]
    assert re.search(r"^\.SUBCKT lekvane__column_mixed (.*)$", text, re.M)[1].split() == ports
    instances = re.findall(r"^X(\S+) (.*) (\S+)$", text, re.M)
    assert [name for _, _, name in instances] == [cell.name for cell in SLICES]
    assert [nets.split() for _, nets, _ in instances] == [[f"A{k}", f"Y{k}", "VDD", "VSS"]
                                                          for k in range(len(SLICES))]
    assert text.startswith("* " + "-" * 76) and "* Generated by lekvane.layout.column" in text


def test_verilog_ports_and_instances():
    text = verilog(mixed())
    header = re.search(r"^module lekvane__column_mixed \((.*?)\);", text, re.M | re.S)[1]
    header = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", header, flags=re.S)
    assert re.findall(r"\w+", header) == [f"A{k}" for k in range(len(SLICES))] + [f"Y{k}" for k in range(len(SLICES))]
    instances = re.findall(r"^    (lekvane__\w+) (\w+) \((.*?)\);", text, re.M | re.S)
    assert [cell for cell, _, _ in instances] == [cell.name for cell in SLICES]
    for k, (_, _, body) in enumerate(instances):
        assert re.findall(r"\.(A|Y)\s+\((\w+)\)", body) == [("A", f"A{k}"), ("Y", f"Y{k}")]
    assert "// Generated by lekvane.layout.column" in text


def test_verilog_against_slice_models(tmp_path):
    # Icarus elaborates the column with the committed slice models and
    # steps one input pattern through it
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    (tmp_path / "column.v").write_text(verilog(mixed()))
    count = len(SLICES)
    patterns = (0b1010010110 & ((1 << count) - 1), 0b0101101001 & ((1 << count) - 1))
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg  [{count - 1}:0] a;",
        f"    wire [{count - 1}:0] y;",
        "    lekvane__column_mixed dut (",
        *(f"        .A{k} (a[{k}]), .Y{k} (y[{k}]){',' if k < count - 1 else ''}"
          for k in range(count)),
        "    );",
        "    initial begin",
        *(f"        a = {count}'b{pattern:0{count}b}; #10 $display(\"Y %b\", y);"
          for pattern in patterns),
        "    end",
        "endmodule", ""]))
    models = [ROOT / "verilog" / f"{cell.name}.v" for cell in SLICES]
    build = subprocess.run([iverilog, "-g2012", "-s", "bench", "-o", str(tmp_path / "bench.vvp"),
                            str(tmp_path / "column.v"), str(tmp_path / "bench.v"), *map(str, models)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # Inverters flip their line, buffers pass it
    inverting = sum(1 << k for k, cell in enumerate(SLICES) if cell.inverting)
    for pattern, line in zip(patterns, re.findall(r"^Y ([01]+)$", run.stdout, re.M),
                             strict=True):
        assert int(line, 2) == pattern ^ inverting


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

