# ----------------------------------------------------------------------------
# test_example.py    PDK cells, their ports and the column routing example
# ----------------------------------------------------------------------------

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

# Connected layers, lowest first
STACK = ("li1.drawing", "mcon.drawing", "met1.drawing", "via.drawing", "met2.drawing")

ORIENTATION = {"A": 180, "Y": 0, "VDD": 90, "VSS": 270}


def nm(value: float) -> int:
    return int(round(value * NM))


@pytest.fixture(scope="module", autouse=True)
def active():
    return pdk.activate()


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("example")
    run = subprocess.run([sys.executable, str(EXAMPLE), str(folder)], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    layout = kdb.Layout()
    layout.read(str(folder / f"{MIXED.name}_routed.gds"))
    return layout


def region(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def texts(layout: kdb.Layout, cell: kdb.Cell, name: str) -> list[kdb.Text]:
    return list(kdb.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).each())


def touches(shapes: kdb.Region, point: kdb.Point) -> bool:
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not shapes.interacting(probe).is_empty()


# ----------------------------------------------------------------------------
# Via rules
# ----------------------------------------------------------------------------

def enclosure_problems(metal: kdb.Region, cuts: kdb.Region, all_round: str,
                       two_edges: str) -> list[str]:
    problems = []
    for cut in cuts.each():
        box = cut.bbox()
        ring = nm(RULES[all_round])
        if not (kdb.Region(box.enlarged(ring, ring)) - metal).is_empty():
            problems.append(f"{all_round} at {box}")

        # Strips of the two-edge enclosure on the west, north, east and south
        # sides, so neighbours in the list are adjacent edges
        side = nm(RULES[two_edges])
        strips = [kdb.Box(box.left - side, box.bottom, box.left, box.top),
                  kdb.Box(box.left, box.top, box.right, box.top + side),
                  kdb.Box(box.right, box.bottom, box.right + side, box.top),
                  kdb.Box(box.left, box.bottom - side, box.right, box.bottom)]
        held = [(kdb.Region(strip) - metal).is_empty() for strip in strips]
        if not any(held[k] and held[(k + 1) % 4] for k in range(4)):
            problems.append(f"{two_edges} at {box}")
    return problems


def via_problems(met1: kdb.Region, cuts: kdb.Region, met2: kdb.Region) -> list[str]:
    problems = []
    for cut in cuts.each():
        box = cut.bbox()
        if not (cut.is_box() and nm(RULES["via.1a_a"]) <= min(box.width(), box.height())
                and max(box.width(), box.height()) <= nm(RULES["via.1a_b"])):
            problems.append(f"via.1a at {box}")
    problems += enclosure_problems(met1, cuts, "via.4a", "via.5a")
    problems += enclosure_problems(met2, cuts, "m2.4", "m2.5")
    if not met2.width_check(nm(RULES["m2.1"])).is_empty():
        problems.append("m2.1")
    if not met2.space_check(nm(RULES["m2.2"])).is_empty():
        problems.append("m2.2")
    if any(piece.area() < round(RULES["m2.6"] * NM * NM) for piece in met2.each()):
        problems.append("m2.6")
    return problems


def pad(cut: int, west: int, north: int, east: int, south: int) -> kdb.Region:
    half = cut // 2
    return kdb.Region(kdb.Box(-half - west, -half - south, half + east, half + north))


def test_via_cell_meets_rules():
    via = gf.get_component("via1")
    layout, cell = via.kcl.layout, via.kdb_cell
    assert via_problems(region(layout, cell, "met1.drawing"), region(layout, cell, "via.drawing"),
                        region(layout, cell, "met2.drawing")) == []
    assert [(port.name, port.orientation, port.layer) for port in via.ports] == [
        ("e1", 0, via.kcl.layer(*LAYERS["met1.drawing"])),
        ("e2", 180, via.kcl.layer(*LAYERS["met2.drawing"]))]


@pytest.mark.parametrize("cut, met1, met2, found", [
    pytest.param(150, (85, 85, 85, 85), (85, 85, 85, 85), [],             id="clean"),
    pytest.param(150, (85, 85, 55, 55), (55, 55, 85, 85), [],             id="two_edges_each"),
    pytest.param(145, (90, 90, 90, 90), (90, 90, 90, 90), ["via.1a"],     id="cut_narrow"),
    pytest.param(155, (85, 85, 85, 85), (85, 85, 85, 85), ["via.1a"],     id="cut_wide"),
    pytest.param(150, (85, 85, 85, 50), (85, 85, 85, 85), ["via.4a"],     id="met1_ring"),
    pytest.param(150, (85, 80, 85, 80), (85, 85, 85, 85), ["via.5a"],     id="met1_opposite"),
    pytest.param(150, (85, 85, 85, 85), (50, 85, 85, 85), ["m2.4"],       id="met2_ring"),
    pytest.param(150, (85, 85, 85, 85), (80, 85, 80, 85), ["m2.5"],       id="met2_opposite"),
])
def test_via_check_just_past_each_limit(cut, met1, met2, found):
    half = cut // 2
    cuts = kdb.Region(kdb.Box(-half, -half, cut - half, cut - half))
    problems = via_problems(pad(cut, *met1), cuts, pad(cut, *met2))
    assert [problem.split()[0] for problem in problems] == found


@pytest.mark.parametrize("met2, found", [
    pytest.param([kdb.Box(0, 0, 139, 600)],                            ["m2.1"], id="narrow"),
    pytest.param([kdb.Box(0, 0, 320, 320), kdb.Box(459, 0, 779, 320)], ["m2.2"], id="close"),
    pytest.param([kdb.Box(0, 0, 259, 260)],                            ["m2.6"], id="small"),
])
def test_met2_check_just_past_each_limit(met2, found):
    assert via_problems(kdb.Region(), kdb.Region(), kdb.Region(met2)) == found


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
    pytest.param({"drive": 17,
                  "style": "pseudo"},     LayoutError, "tap reach",   id="pseudo_17"),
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

def test_example_pins_reach_their_input_only(routed):
    top = routed.top_cell()
    [block] = [instance for instance in top.each_inst() if instance.cell.name == MIXED.name]
    column = gf.get_component("column", name=MIXED.name)
    ports = {port.name: block.trans * kdb.Point(nm(port.center[0]), nm(port.center[1]))
             for port in column.ports}

    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(routed, top, []))
    layers = {name: netlist.make_layer(routed.layer(*LAYERS[name]), name) for name in STACK}
    for name in STACK:
        netlist.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()

    labels = texts(routed, top, "met2.label")
    assert sorted(text.string for text in labels) == sorted(MIXED.inputs)
    pins = region(routed, top, "met2.pin")
    for text in labels:
        point = text.position()
        assert touches(pins, point), text.string
        net = netlist.probe_net(layers["met2.drawing"], point)
        met1 = netlist.shapes_of_net(net, layers["met1.drawing"], True)
        cuts = netlist.shapes_of_net(net, layers["via.drawing"], True)
        met2 = netlist.shapes_of_net(net, layers["met2.drawing"], True)

        # One via, and met1 all the way from it to the input
        assert cuts.count() == 1, text.string
        via = cuts.bbox().center()
        target = ports[text.string]
        assert via.y == target.y and via.x < target.x
        wire = kdb.Region(kdb.Box(via.x, via.y - 1, target.x, via.y + 1))
        assert (wire - met1).is_empty(), text.string

        reached = {name for name, point in ports.items() if touches(met1, point)}
        assert reached == {text.string}
        pins_on_net = [other.string for other in labels if touches(met2, other.position())]
        assert pins_on_net == [text.string]


def test_example_via_and_met2_meet_rules(routed):
    top = routed.top_cell()
    met1 = region(routed, top, "met1.drawing")
    assert met1.width_check(nm(RULES["m1.1"])).is_empty()
    assert met1.space_check(nm(RULES["m1.2"])).is_empty()
    cuts = region(routed, top, "via.drawing")
    assert cuts.count() == len(MIXED.inputs)
    assert via_problems(met1, cuts, region(routed, top, "met2.drawing")) == []
