# ----------------------------------------------------------------------------
# xsections.py    Wire cross-sections for li1, met1 and met2
# ----------------------------------------------------------------------------

from __future__ import annotations

from gdsfactory.cross_section import CrossSection, cross_section

from lekvane.tech.layers import LAYERS
from lekvane.tech.rules import RULES

# Minimum width rule of each metal
WIDTH_RULE = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1"}

# Wire ends, named and typed as gdsfactory's own metal wires
PORT_NAMES = ("e1", "e2")
PORT_TYPES = ("electrical", "electrical")


def _wire(metal: str, width: float | None) -> CrossSection:
    rule = WIDTH_RULE[metal]
    minimum = RULES[rule]
    width = minimum if width is None else width
    if width < minimum - 1e-9:
        raise ValueError(f"{metal} width {width} um is below {rule} minimum {minimum} um")
    return cross_section(width=width, layer=LAYERS[f"{metal}.drawing"], port_names=PORT_NAMES,
                         port_types=PORT_TYPES)


def li1(width: float | None = None) -> CrossSection:
    return _wire("li1", width)


def met1(width: float | None = None) -> CrossSection:
    return _wire("met1", width)


def met2(width: float | None = None) -> CrossSection:
    return _wire("met2", width)
