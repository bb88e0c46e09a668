# ----------------------------------------------------------------------------
# test_tech_xsections.py    Wire cross-sections and the lekvane PDK
# ----------------------------------------------------------------------------

import pytest

from lekvane.tech import xsections

CASES = [
    (xsections.li1,  0.17, (67, 20)),
    (xsections.met1, 0.14, (68, 20)),
    (xsections.met2, 0.14, (69, 20)),
]


@pytest.mark.parametrize("make, width, layer", CASES)
def test_minimum_width_and_layer(make, width, layer):
    section = make()
    assert abs(section.width - width) < 1e-9
    assert tuple(section.layer) == layer

    wide = make(1.0)
    assert abs(wide.width - 1.0) < 1e-9 and tuple(wide.layer) == layer

    with pytest.raises(ValueError, match="below"):
        make(width - 0.005)


def test_pdk_builds_wires():
    import gdsfactory as gf

    from lekvane.tech import pdk

    active = pdk.activate()
    assert gf.get_active_pdk().name == "lekvane"
    assert tuple(active.layers.LI1_DRAWING) == (67, 20)
    assert tuple(active.layers.AREAID_STANDARDC) == (81, 4)

    wire = gf.components.straight(length=2.0, cross_section="met1")
    box = wire.dbbox()
    assert abs(box.height() - 0.14) < 1e-9 and abs(box.width() - 2.0) < 1e-9
    assert [tuple(layer) for layer in wire.layers] == [(68, 20)]
    assert [(port.name, port.port_type) for port in wire.ports] == [("e1", "electrical"),
                                                                   ("e2", "electrical")]
