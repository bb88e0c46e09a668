"""The "lekvane" gdsfactory PDK: kit layers and the li1/met1/met2 cross-sections.

gdsfactory builds components only under an active PDK (else it tries to import the module
named by $PDK, "sky130A", and fails), so layout code calls activate() first.
"""
from __future__ import annotations

import functools
import types

import gdsfactory as gf
from gdsfactory.technology import LayerMap

from lekvane.tech import xsections
from lekvane.tech.layers import LAYERS


def enum_name(name: str) -> str:
    """LayerMap member name of a kit layer: "li1.drawing" -> "LI1_DRAWING"."""
    return name.upper().replace(".", "_")


@functools.cache
def build() -> gf.Pdk:
    members = {enum_name(n): v for n, v in LAYERS.items()}
    if len(members) != len(LAYERS):
        raise ValueError("two kit layer names map to one LayerMap member name")
    layer_map = types.new_class("LekvaneLayerMap", (LayerMap,),
                                exec_body=lambda ns: [ns.__setitem__(k, v) for k, v in members.items()])
    return gf.Pdk(name="lekvane", layers=layer_map, cells={},
                  cross_sections={"li1": xsections.li1, "met1": xsections.met1, "met2": xsections.met2})


def activate() -> gf.Pdk:
    """Build (once) and activate the lekvane PDK; returns it."""
    pdk = build()
    pdk.activate()
    return pdk
