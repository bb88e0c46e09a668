# ----------------------------------------------------------------------------
# layout/__init__.py    Slice components and GDS output
# ----------------------------------------------------------------------------

from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb

from lekvane.cells import Cell
from lekvane.layout.slice import NM, LayoutError, Shapes, draw
from lekvane.tech import pdk, xsections
from lekvane.tech.layers import LAYERS

# Port orientations in degrees
EAST, NORTH, WEST, SOUTH = 0, 90, 180, 270


def component(cell: Cell) -> gf.Component:
    shapes, _ = draw(cell)
    result = from_shapes(cell.name, shapes)
    add_ports(result, shapes, ["A"], ["Y"])
    return result


def from_shapes(name: str, shapes: Shapes) -> gf.Component:
    pdk.activate()

    # gdsfactory keeps one layout for the process, so a cell drawn again
    # under the same name replaces the earlier one
    stale = gf.kcl.layout.cell(name)
    if stale is not None:
        gf.kcl.delete_cell(stale.cell_index())

    result = gf.Component(name)
    for layer, region in shapes.merged().items():
        result.shapes(result.kcl.layer(*LAYERS[layer])).insert(region)
    for layer, label, x, y in shapes.texts:
        result.shapes(result.kcl.layer(*LAYERS[layer])).insert(kdb.Text(label, kdb.Trans(x, y)))
    return result


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def pin_boxes(shapes: Shapes, net: str) -> list[kdb.Box]:
    """met1 pin rectangles under the met1 labels of a net, lowest first."""
    pins = shapes.regions.get("met1.pin", kdb.Region()).merged()
    boxes = []
    for layer, label, x, y in shapes.texts:
        if layer != "met1.label" or label != net:
            continue
        found = [polygon for polygon in pins.each() if polygon.inside(kdb.Point(x, y))]
        if len(found) != 1:
            raise LayoutError(f"met1 label {net} at ({x / NM:g}, {y / NM:g}) um lies on "
                              f"{len(found)} met1 pin shapes, not one")
        if not found[0].is_box():
            raise LayoutError(f"met1 pin shape of {net} is not a rectangle: {found[0]}")
        boxes.append(found[0].bbox())
    if not boxes:
        raise LayoutError(f"no met1 label {net}")
    return sorted(boxes, key=lambda box: box.bottom)


def add_ports(result: gf.Component, shapes: Shapes, inputs: list[str],
              outputs: list[str]) -> None:
    """Electrical met1 ports on the labelled pins.

    Inputs face west from the pin's west edge and outputs east from its east
    edge. VSS faces south on the lowest VSS rail and VDD north on the highest
    VDD rail, each as wide as its rail is long.
    """
    ports = []
    for net in [*inputs, *outputs]:
        boxes = pin_boxes(shapes, net)
        if len(boxes) != 1:
            raise LayoutError(f"{len(boxes)} met1 pins are labelled {net}, not one")
        box = boxes[0]
        y = box.center().y
        if net in inputs:
            ports.append((net, box.left, y, box.height(), WEST))
        else:
            ports.append((net, box.right, y, box.height(), EAST))
    for net, pick, orientation in (("VDD", -1, NORTH), ("VSS", 0, SOUTH)):
        box = pin_boxes(shapes, net)[pick]
        ports.append((net, box.center().x, box.center().y, box.width(), orientation))

    for net, x, y, width, orientation in ports:
        wire = xsections.met1(width / NM)
        result.add_port(net, center=(x / NM, y / NM), width=width / NM,
                        orientation=orientation, layer=LAYERS["met1.drawing"],
                        port_type="electrical", cross_section=wire)


def write_gds(cell: Cell, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    component(cell).write_gds(str(path))
    return path
