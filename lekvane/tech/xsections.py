"""gdsfactory cross-sections for li1, met1 and met2 wires: kit minimum width by default."""
from __future__ import annotations

from gdsfactory.cross_section import CrossSection, cross_section

from lekvane.tech.layers import LAYERS
from lekvane.tech.rules import RULES

_SPEC = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1"}  # metal -> its min-width rule


def _xs(metal: str, width: float | None) -> CrossSection:
    minimum = RULES[_SPEC[metal]]
    width = minimum if width is None else width
    if width < minimum - 1e-9:
        raise ValueError(f"{metal} width {width} um is below {_SPEC[metal]} minimum {minimum} um")
    return cross_section(width=width, layer=LAYERS[f"{metal}.drawing"])


def li1(width: float | None = None) -> CrossSection:
    return _xs("li1", width)


def met1(width: float | None = None) -> CrossSection:
    return _xs("met1", width)


def met2(width: float | None = None) -> CrossSection:
    return _xs("met2", width)
