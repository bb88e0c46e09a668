# ----------------------------------------------------------------------------
# test_example.py    PDK cells, their ports and the column routing example
# ----------------------------------------------------------------------------

import re
import runpy
import subprocess
import sys
from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb
import pytest

from lekvane.cells import CellError, library, make_cell, pitch_checks
from lekvane.layout import add_ports, pin_boxes, write_gds
from lekvane.layout import column as stack
from lekvane.layout.slice import LayoutError, Shapes, draw
from lekvane.tech import pdk, xsections
from lekvane.tech.layers import LAYERS
from lekvane.tech.rules import RULES

NM      = 1000
ROOT    = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "doc" / "examples" / "column_routing.py"
MIXED   = stack.mixed()
ROUTED  = f"{MIXED.name}_routed"

ORIENTATION = {"A": 180, "Y": 0, "VDD": 90, "VSS": 270}


def nm(value: float) -> int:
    return int(round(value * NM))


@pytest.fixture(scope="module", autouse=True)
def active():
    return pdk.activate()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("example")
    run = subprocess.run([sys.executable, str(EXAMPLE), str(folder)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return folder, run.stdout


def region(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def texts(layout: kdb.Layout, cell: kdb.Cell, name: str) -> list[kdb.Text]:
    return list(kdb.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).each())


# ----------------------------------------------------------------------------
# Via
# ----------------------------------------------------------------------------

def test_via_ports():
    via = gf.get_component("via1")
    assert via.name == "lekvane__via1"
    assert [(port.name, port.orientation, port.layer, nm(port.center[0]), nm(port.center[1]),
             nm(port.width)) for port in via.ports] == [
        ("e1", 0, via.kcl.layer(*LAYERS["met1.drawing"]), 160, 0, 320),
        ("e2", 180, via.kcl.layer(*LAYERS["met2.drawing"]), -160, 0, 320)]


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def outline(component: gf.Component) -> kdb.Box:
    return component.kdb_cell.bbox(component.kcl.layer(*LAYERS["prBoundary.boundary"]))


def port_edge(port) -> kdb.Edge:
    x, y, half = nm(port.center[0]), nm(port.center[1]), nm(port.width) // 2
    if port.orientation in (0, 180):
        return kdb.Edge(x, y - half, x, y + half)
    return kdb.Edge(x - half, y, x + half, y)


def expected_edge(component: gf.Component, net: str) -> kdb.Edge:
    """Edge a port of the net must span on the met1 pin under its label."""
    layout, cell = component.kcl.layout, component.kdb_cell
    pins = region(layout, cell, "met1.pin")
    boxes = sorted((piece.bbox() for text in texts(layout, cell, "met1.label") if text.string == net
                    for piece in pins.each() if piece.inside(text.position())),
                   key=lambda box: box.bottom)
    if net[0] in "AY":
        [box] = boxes
        x = box.left if net[0] == "A" else box.right
        return kdb.Edge(x, box.bottom, x, box.top)
    box = boxes[-1] if net == "VDD" else boxes[0]
    y = box.center().y
    return kdb.Edge(box.left, y, box.right, y)


def check_ports(component: gf.Component, names: list[str]) -> None:
    assert [port.name for port in component.ports] == names
    met1 = component.kcl.layer(*LAYERS["met1.drawing"])
    for port in component.ports:
        assert port.layer == met1 and port.port_type == "electrical", port.name
        assert port.orientation == ORIENTATION[port.name.rstrip("0123456789")], port.name
        assert port_edge(port) == expected_edge(component, port.name), port.name
        assert port.info["cross_section"] == xsections.met1(nm(port.width) / NM).name


@pytest.mark.parametrize("settings, name", [
    pytest.param({},                                        "lekvane__inv_1",     id="default"),
    pytest.param({"drive": 2, "function": "buf"},           "lekvane__buf_2",     id="buf"),
    pytest.param({"drive": 2, "style": "pseudo"},           "lekvane__pninv_2",   id="pseudo"),
    pytest.param({"pitch": 3.74, "drive": 3},               "lekvane__inv_3_t11", id="t11"),
])
def test_slice_ports(settings, name):
    assert {"slice", "column", "via1"} <= set(gf.get_active_pdk().cells)
    component = gf.get_component("slice", **settings)
    assert component.name == name
    check_ports(component, ["A", "Y", "VDD", "VSS"])

    # Signal pins are one mcon pad, the rails span the outline
    signal = nm(RULES["ct.1_a"]) + 2 * nm(RULES["m1.5"])
    box = outline(component)
    ports = {port.name: port for port in component.ports}
    assert nm(ports["A"].width) == nm(ports["Y"].width) == signal
    assert nm(ports["VDD"].width) == nm(ports["VSS"].width) == box.width()
    assert nm(ports["VSS"].center[1]) == box.bottom == 0
    assert nm(ports["VDD"].center[1]) == box.top == nm(settings.get("pitch", 2.72))
    assert 0 < nm(ports["A"].center[0]) < nm(ports["Y"].center[0]) < box.right


@pytest.mark.parametrize("column", stack.columns(), ids=lambda column: column.name)
def test_column_ports(column):
    component = gf.get_component("column", name=column.name)
    assert component.name == column.name
    check_ports(component, column.ports)
    ports = {port.name: port for port in component.ports}
    for index in range(len(column.cells)):
        assert nm(ports[f"A{index}"].center[0]) == 0
        assert nm(ports[f"Y{index}"].center[0]) == outline(component).right
    assert nm(ports["VSS"].center[1]) == 0


@pytest.mark.parametrize("cell", library() + pitch_checks(), ids=lambda cell: cell.name)
def test_signal_track_clear_to_edges(cell):
    shapes, width = draw(cell)
    met1 = shapes.merged()["met1.drawing"]
    space = nm(RULES["m1.2"])
    [west] = pin_boxes(shapes, "A")
    [east] = pin_boxes(shapes, "Y")
    for left, box, right in ((0, west, west.left), (east.right, east, width)):
        lane = kdb.Region(kdb.Box(left, box.bottom - space, right, box.top + space))
        assert (lane & met1).is_empty()


def test_ports_add_no_shapes(tmp_path):
    slice_shapes, _ = draw(make_cell("inv", 1))
    for path, shapes in ((write_gds(make_cell("inv", 1), tmp_path), slice_shapes),
                         (stack.write_gds(MIXED, tmp_path), stack.draw(MIXED).shapes)):
        layout = kdb.Layout()
        layout.read(str(path))
        cell = layout.top_cell()
        drawn = shapes.merged()
        written = {name for name, gds in LAYERS.items()
                   if layout.find_layer(*gds) is not None}
        assert written == set(drawn) | {layer for layer, *_ in shapes.texts}
        for name, shape in drawn.items():
            assert (region(layout, cell, name) ^ shape).is_empty(), name
        written_texts = sorted((name, text.string, text.x, text.y) for name in written
                               for text in texts(layout, cell, name))
        assert written_texts == sorted(shapes.texts)


# ----------------------------------------------------------------------------
# Refused arguments
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("settings, error, words", [
    pytest.param({"drive": 0},            CellError,  "drive",        id="drive_0"),
    pytest.param({"drive": 1.5},          CellError,  "drive",        id="drive_fraction"),
    pytest.param({"pitch": 2.38},         ValueError, "7 tracks",     id="pitch_7_tracks"),
    pytest.param({"pitch": 2.73},         ValueError, "whole number", id="pitch_off_track"),
    pytest.param({"pitch": "2.72"},       ValueError, "number of um", id="pitch_text"),
    pytest.param({"style": "nmos"},       CellError,  "style",        id="style"),
    pytest.param({"function": "buf",
                  "style": "pseudo"},     CellError,  "pseudo",       id="pseudo_buf"),
])
def test_bad_slice_raises(settings, error, words):
    with pytest.raises(error, match=words):
        gf.get_component("slice", **settings)


def test_slice_just_inside_limits():
    assert gf.get_component("slice", pitch=3.06, drive=1).name == "lekvane__inv_1_t9"


def test_unknown_column_raises(capsys):
    with pytest.raises(stack.ColumnError, match="no column 'lekvane__column_none'"):
        gf.get_component("column", name="lekvane__column_none")

    main = runpy.run_path(str(EXAMPLE))["main"]
    with pytest.raises(SystemExit) as stopped:
        main(["unused", "--column", "lekvane__column_none"])
    assert stopped.value.code == 2
    assert "no column 'lekvane__column_none'" in capsys.readouterr().err


def pin_shapes() -> Shapes:
    shapes = Shapes()
    for layer in ("met1.drawing", "met1.pin"):
        shapes.box(layer, 0, -240, 1840, 240)
        shapes.box(layer, 0, 2480, 1840, 2960)
        shapes.box(layer, 410, 1045, 700, 1335)
        shapes.box(layer, 1570, 1045, 1860, 1335)
    for label, x, y in (("VSS", 230, 0), ("VDD", 230, 2720), ("A", 555, 1190), ("Y", 1715, 1190)):
        shapes.text("met1.label", label, x, y)
    return shapes


def test_add_ports_on_drawn_pins():
    component = gf.Component()
    add_ports(component, pin_shapes(), ["A"], ["Y"])
    assert [(port.name, nm(port.center[0]), nm(port.center[1]), nm(port.width))
            for port in component.ports] == [
        ("A", 410, 1190, 290), ("Y", 1860, 1190, 290), ("VDD", 920, 2720, 1840),
        ("VSS", 920, 0, 1840)]


def drop_label(shapes: Shapes, net: str) -> None:
    shapes.texts = [text for text in shapes.texts if text[1] != net]


@pytest.mark.parametrize("spoil, words", [
    pytest.param(lambda shapes: drop_label(shapes, "Y"),                   "no met1 label Y",
                 id="no_label"),
    pytest.param(lambda shapes: shapes.text("met1.label", "A", 1000, 1190), "lies on 0",
                 id="label_off_pin"),
    pytest.param(lambda shapes: shapes.box("met1.pin", 555, 1335, 700, 1500), "not a rectangle",
                 id="pin_not_rectangle"),
    pytest.param(lambda shapes: shapes.text("met1.label", "A", 1715, 1190), "2 met1 pins",
                 id="two_pins"),
    pytest.param(lambda shapes: drop_label(shapes, "VSS"),                 "no met1 label VSS",
                 id="no_rail_label"),
])
def test_add_ports_refuses(spoil, words):
    shapes = pin_shapes()
    spoil(shapes)
    with pytest.raises(LayoutError, match=words):
        add_ports(gf.Component(), shapes, ["A"], ["Y"])


# ----------------------------------------------------------------------------
# Routing example
# ----------------------------------------------------------------------------

def example():
    return runpy.run_path(str(EXAMPLE))


def reach() -> int:
    """Offset of the column east of the pins: wire, via pad and pin."""
    code = example()
    return nm(code["WIRE_LENGTH"]) + nm(0.32) + nm(code["PIN_LENGTH"])


def test_example_ports():
    top = example()["routed"](MIXED.name)
    column = gf.get_component("column", name=MIXED.name)
    assert top.name == ROUTED
    assert [port.name for port in top.ports] == MIXED.ports

    offset = reach()
    met2 = top.kcl.layer(*LAYERS["met2.drawing"])
    ports = {port.name: port for port in top.ports}
    for port in column.ports:
        moved = ports[port.name]
        y = nm(port.center[1])
        if port.name in MIXED.inputs:
            assert (moved.layer, moved.orientation) == (met2, 180), port.name
            assert (nm(moved.center[0]), nm(moved.center[1]), nm(moved.width)) == (0, y, 320)
        else:
            assert (moved.layer, moved.orientation, nm(moved.width)) == (port.layer,
                                                                         port.orientation,
                                                                         nm(port.width))
            assert (nm(moved.center[0]), nm(moved.center[1])) == (nm(port.center[0]) + offset, y)
    assert outline(top) == kdb.Box(0, 0, offset + outline(column).right, outline(column).top)


def test_example_pin_places(written):
    folder, _ = written
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / f"{ROUTED}.gds"))
    top = layout.cell(ROUTED)
    column = gf.get_component("column", name=MIXED.name)
    inputs = {port.name: nm(port.center[1]) for port in column.ports if port.name[0] == "A"}

    # Each met2 label lies at the centre of a met2 pin, level with its input
    pins = region(layout, top, "met2.pin")
    labels = texts(layout, top, "met2.label")
    assert sorted(text.string for text in labels) == sorted(MIXED.inputs)
    assert pins.count() == len(labels)
    for text in labels:
        [box] = [piece.bbox() for piece in pins.each() if piece.inside(text.position())]
        y = inputs[text.string]
        assert box == kdb.Box(0, y - 160, nm(example()["PIN_LENGTH"]), y + 160), text.string
        assert text.position() == box.center(), text.string

    # Outputs and rails are labelled in the top cell, the inputs only on met2
    own = sorted(shape.text_string
                 for shape in top.shapes(layout.layer(*LAYERS["met1.label"])).each()
                 if shape.is_text())
    assert own == sorted(MIXED.outputs + list(stack.draw(MIXED).rails.values()))


def test_example_schematic_and_verilog(written):
    folder, said = written
    assert said.split() == ["gds", str(folder / "gds" / f"{ROUTED}.gds"),
                            "cdl", str(folder / "cells" / f"{ROUTED}.cdl"),
                            "v", str(folder / "verilog" / f"{ROUTED}.v"),
                            "lef", str(folder / "lef" / f"{ROUTED}.lef")]

    text = (folder / "cells" / f"{ROUTED}.cdl").read_text()
    assert text.startswith("* " + "-" * 76) and "* Generated by the column routing example" in text
    ports = " ".join(MIXED.ports)
    assert [line for line in text.splitlines() if not line.startswith("*")] == [
        f".SUBCKT {ROUTED} {ports}", f"Xcolumn {ports} {MIXED.name}", f".ENDS {ROUTED}"]

    text = (folder / "verilog" / f"{ROUTED}.v").read_text()
    header = re.search(rf"^module {ROUTED} \((.*?)\);", text, re.M | re.S)[1]
    assert re.findall(r"\w+", re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", header, flags=re.S)) \
        == MIXED.inputs + MIXED.outputs
    [(body)] = re.findall(rf"^    {MIXED.name} column \((.*?)\);", text, re.M | re.S)
    assert re.findall(r"\.(\w+)\s+\((\w+)\)", body) == [(port, port) for port in
                                                       ["VDD", "VSS", *MIXED.inputs,
                                                        *MIXED.outputs]]


def test_example_lef_pins(written):
    folder, _ = written
    text = (folder / "lef" / f"{ROUTED}.lef").read_text()
    drawing = stack.draw(MIXED)
    size = f"{(reach() + drawing.width) / NM:.3f} BY {drawing.height / NM:.3f}"
    assert "  CLASS BLOCK ;" in text and f"  SIZE {size} ;" in text
    for port in MIXED.ports:
        block = re.search(rf"^  PIN {port}$(.*?)^  END {port}$", text, re.M | re.S)[1]
        layers = re.findall(r"LAYER (\S+) ;", block)
        assert layers == (["met2"] if port in MIXED.inputs else ["met1"]), port

    # The input straps and wires are obstructions on met1, under no pin
    obstruction = re.search(r"^  OBS$(.*?)^  END$", text, re.M | re.S)[1]
    assert "LAYER met1 ;" in obstruction and "LAYER met2 ;" not in obstruction


def test_example_again_in_one_process(tmp_path):
    write = example()["write"]
    first = write(MIXED.name, tmp_path / "first")
    second = write(MIXED.name, tmp_path / "second")
    for kind in ("cdl", "v", "lef"):
        assert first[kind].read_text() == second[kind].read_text(), kind
