# ----------------------------------------------------------------------------
# pdk_cells.py    Slice, column and via cells of the PDK
# ----------------------------------------------------------------------------

import gdsfactory as gf
import klayout.db as kdb

from lekvane.cells import make_cell
from lekvane.layout import EAST, WEST, component
from lekvane.layout import column as stack
from lekvane.layout.slice import NM, nm
from lekvane.tech import xsections
from lekvane.tech.frame import DEFAULT_TRACKS, MET1_PITCH, tracks_for
from lekvane.tech.layers import LAYERS
from lekvane.tech.rules import RULES

DEFAULT_PITCH  = round(DEFAULT_TRACKS * MET1_PITCH, 2)
DEFAULT_COLUMN = stack.mixed().name

# Via cut and its landing pads in nm, each pad as wide as the two-edge rule
# asks on all four sides
VIA_CUT  = nm(RULES["via.1a_a"])
VIA_MET1 = VIA_CUT + 2 * nm(max(RULES["via.4a"], RULES["via.5a"]))
VIA_MET2 = VIA_CUT + 2 * nm(max(RULES["m2.4"], RULES["m2.5"]))


# ----------------------------------------------------------------------------
# Slices and columns
# ----------------------------------------------------------------------------

# The cells keep the names of the library's GDS, LEF and CDL views rather
# than names made from their arguments.
@gf.cell(set_name=False)
def slice_cell(pitch: float = DEFAULT_PITCH, drive: int = 1, style: str = "cmos",
               function: str = "inv") -> gf.Component:
    return component(make_cell(function, drive, style, tracks_for(pitch)))


@gf.cell(set_name=False)
def column_cell(name: str = DEFAULT_COLUMN) -> gf.Component:
    known = {column.name: column for column in stack.columns()}
    if name not in known:
        raise stack.ColumnError(f"no column {name!r}; the columns are {', '.join(known)}")
    return stack.component(known[name])


# ----------------------------------------------------------------------------
# Via from met1 to met2
# ----------------------------------------------------------------------------

@gf.cell(basename="lekvane__via1")
def via1() -> gf.Component:
    result = gf.Component()
    for layer, size in (("met1.drawing", VIA_MET1), ("via.drawing", VIA_CUT),
                        ("met2.drawing", VIA_MET2)):
        low = -(size // 2)
        result.shapes(result.kcl.layer(*LAYERS[layer])).insert(kdb.Box(low, low, low + size,
                                                                        low + size))

    # met1 arrives from the east, met2 leaves to the west
    for name, metal, size, orientation, side in (("e1", "met1", VIA_MET1, EAST, 1),
                                                 ("e2", "met2", VIA_MET2, WEST, -1)):
        width = size / NM
        wire = getattr(xsections, metal)(width)
        result.add_port(name, center=(side * width / 2, 0), width=width, orientation=orientation,
                        layer=LAYERS[f"{metal}.drawing"], port_type="electrical",
                        cross_section=wire)
    return result
