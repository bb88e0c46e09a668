# ----------------------------------------------------------------------------
# layout/__init__.py    Slice components and GDS output
# ----------------------------------------------------------------------------

from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb

from lekvane.cells import Cell
from lekvane.layout.slice import draw
from lekvane.tech import pdk
from lekvane.tech.layers import LAYERS


def component(cell: Cell) -> gf.Component:
    pdk.activate()
    shapes, _ = draw(cell)

    # gdsfactory keeps one layout for the process, so a slice drawn again
    # under the same name replaces the earlier one
    stale = gf.kcl.layout.cell(cell.name)
    if stale is not None:
        gf.kcl.delete_cell(stale.cell_index())

    result = gf.Component(cell.name)
    for name, region in shapes.merged().items():
        result.shapes(result.kcl.layer(*LAYERS[name])).insert(region)
    for name, label, x, y in shapes.texts:
        result.shapes(result.kcl.layer(*LAYERS[name])).insert(kdb.Text(label, kdb.Trans(x, y)))
    return result


def write_gds(cell: Cell, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    component(cell).write_gds(str(path))
    return path
