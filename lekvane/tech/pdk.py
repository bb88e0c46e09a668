# ----------------------------------------------------------------------------
# pdk.py    gdsfactory PDK with kit layers and wires
# ----------------------------------------------------------------------------

from __future__ import annotations

import functools
import types

import gdsfactory as gf
from gdsfactory.technology import LayerMap

from lekvane.tech import xsections
from lekvane.tech.layers import LAYERS


def enum_name(name: str) -> str:
    """LayerMap member name of a kit layer ("li1.drawing" becomes "LI1_DRAWING")."""
    return name.upper().replace(".", "_")


@functools.cache
def build() -> gf.Pdk:
    members = {enum_name(name): gds for name, gds in LAYERS.items()}
    if len(members) != len(LAYERS):
        raise ValueError("two kit layer names map to one LayerMap member name")

    def fill_namespace(namespace):
        for member, gds in members.items():
            namespace[member] = gds

    # The cell module draws through this PDK, so it is imported here and not
    # at the top, where the import would be circular
    from lekvane.layout import pdk_cells

    layer_map = types.new_class("LekvaneLayerMap", (LayerMap,), exec_body=fill_namespace)
    cross_sections = {"li1": xsections.li1, "met1": xsections.met1, "met2": xsections.met2}
    cells = {"slice": pdk_cells.slice_cell, "column": pdk_cells.column_cell,
             "via1": pdk_cells.via1}
    return gf.Pdk(name="lekvane", layers=layer_map, cells=cells, cross_sections=cross_sections)


def activate() -> gf.Pdk:
    # With no active PDK, gdsfactory imports the module named by $PDK
    # (sky130A on the kit's images), which is no Python module.
    pdk = build()
    pdk.activate()
    return pdk
