# ----------------------------------------------------------------------------
# layout/__init__.py    Slice components and GDS output
# ----------------------------------------------------------------------------

from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb

from lekvane.cells import Cell
from lekvane.layout.slice import Shapes, draw
from lekvane.tech import pdk
from lekvane.tech.layers import LAYERS


def component(cell: Cell) -> gf.Component:
    shapes, _ = draw(cell)
    return from_shapes(cell.name, shapes)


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


def write_gds(cell: Cell, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    component(cell).write_gds(str(path))
    return path
