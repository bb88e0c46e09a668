"""li1/met1/met2 cross-sections: kit minimum widths and drawing layers; the lekvane PDK."""
import pytest

from lekvane.tech import xsections

CASES = [(xsections.li1, 0.17, (67, 20)), (xsections.met1, 0.14, (68, 20)), (xsections.met2, 0.14, (69, 20))]


@pytest.mark.parametrize("make, width, layer", CASES)
def test_minimum_width_and_layer(make, width, layer):
    xs = make()
    assert abs(xs.width - width) < 1e-9
    assert tuple(xs.layer) == layer
    assert abs(make(1.0).width - 1.0) < 1e-9 and tuple(make(1.0).layer) == layer
    with pytest.raises(ValueError, match="below"):
        make(width - 0.005)


def test_pdk_builds_wires():
    import gdsfactory as gf

    from lekvane.tech import pdk

    p = pdk.activate()
    assert gf.get_active_pdk().name == "lekvane"
    assert tuple(p.layers.LI1_DRAWING) == (67, 20) and tuple(p.layers.AREAID_STANDARDC) == (81, 4)
    wire = gf.components.straight(length=2.0, cross_section="met1")
    box = wire.dbbox()
    assert abs(box.height() - 0.14) < 1e-9 and abs(box.width() - 2.0) < 1e-9
    assert [tuple(layer) for layer in wire.layers] == [(68, 20)]
