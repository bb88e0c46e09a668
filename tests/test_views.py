# ----------------------------------------------------------------------------
# test_views.py    CDL netlists and LEF abstracts of the slices
# ----------------------------------------------------------------------------

import re
from dataclasses import replace

import klayout.db as kdb
import pytest

from lekvane.cells import library
from lekvane.layout import write_gds
from lekvane.layout.slice import draw
from lekvane.tech.layers import LAYERS
from lekvane.views import cdl, lef
from lekvane.views.lef import LefError

NM = 1000
CELLS = library()
IDS = [cell.name for cell in CELLS]
PORTS = {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"),
         "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


@pytest.fixture(params=CELLS, ids=IDS)
def cell(request):
    return request.param


@pytest.fixture
def gds(cell, tmp_path):
    return write_gds(cell, tmp_path)


def pin_block(text: str, port: str) -> str:
    return re.search(rf"^  PIN {port}$(.*?)^  END {port}$", text, re.M | re.S)[1]


def lef_region(block: str, layer: str) -> kdb.Region:
    region = kdb.Region()
    parts = re.split(r"^\s*LAYER (\S+) ;\s*$", block, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        if name == layer:
            for numbers in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body):
                region.insert(kdb.Box(*(round(float(v) * NM) for v in numbers)))
    return region.merged()


def gds_region(path, name: str, layer: str) -> kdb.Region:
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*LAYERS[layer])
    return kdb.Region(layout.cell(name).begin_shapes_rec(index)).merged()


def damaged(path, tmp_path, change):
    layout = kdb.Layout()
    layout.read(str(path))
    change(layout)
    out = tmp_path / "damaged.gds"
    layout.write(str(out))
    return out


# ----------------------------------------------------------------------------
# CDL
# ----------------------------------------------------------------------------

def test_cdl(cell):
    lines = cdl.netlist(cell).splitlines()
    assert "lekvane" in lines[0] and lines[0].startswith("*")
    assert f".SUBCKT {cell.name} A Y VDD VSS" in lines

    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == len(cell.transistors)
    for words, device in zip(devices, cell.transistors):
        values = dict(word.split("=") for word in words if "=" in word)
        assert words[0] == f"X{device.name}" and device.model in words
        assert float(values["w"]) == pytest.approx(device.width)
        assert float(values["l"]) == pytest.approx(device.length)
        assert int(values["m"]) == device.fingers


def test_cdl_refuses_unknown_port(cell):
    with pytest.raises(KeyError):
        cdl.netlist(replace(cell, ports=("A", "Z", "VDD", "VSS")))


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

def test_lef_header(cell, gds):
    text = lef.abstract(gds, cell.name)
    lines = text.splitlines()
    _, width = draw(cell)
    assert "lekvane" in lines[0] and lines[0].startswith("#")
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    assert (size[1], size[2]) == (f"{width / NM:.3f}", "2.720")
    assert "  CLASS CORE ;" in lines and "  SITE unithd ;" in lines


def test_lef_pins(cell, gds):
    text = lef.abstract(gds, cell.name)
    for port, (direction, use) in PORTS.items():
        block = pin_block(text, port)
        assert f"DIRECTION {direction} ;" in block and f"USE {use} ;" in block
        assert ("SHAPE ABUTMENT ;" in block) == (use != "SIGNAL")


def test_lef_block(cell, gds):
    text = lef.abstract(gds, cell.name, row=False)
    assert "  CLASS BLOCK ;" in text.splitlines()
    assert "SITE" not in text and "ABUTMENT" not in text


def test_lef_covers_routing(cell, gds):
    text = lef.abstract(gds, cell.name)
    blocks = [pin_block(text, port) for port in PORTS]
    blocks.append(re.search(r"^  OBS$(.*?)^  END$", text, re.M | re.S)[1])
    for layer in ("li1", "met1"):
        drawn = gds_region(gds, cell.name, f"{layer}.drawing")
        listed = kdb.Region()
        for block in blocks:
            listed += lef_region(block, layer)
        listed.merge()
        assert (drawn - listed).is_empty(), layer
        assert listed.area() == drawn.area(), layer


# ----------------------------------------------------------------------------
# Damaged layouts
# ----------------------------------------------------------------------------

def drop_boundary(layout):
    layout.clear_layer(layout.find_layer(*LAYERS["prBoundary.boundary"]))


def shift_boundary(layout):
    index = layout.find_layer(*LAYERS["prBoundary.boundary"])
    layout.top_cell().shapes(index).transform(kdb.Trans(-460, 0))


def drop_label(net):
    def change(layout):
        for name in ("li1.label", "met1.label"):
            shapes = layout.top_cell().shapes(layout.find_layer(*LAYERS[name]))
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text_string == net:
                    shapes.erase(shape)
    return change


def second_label(layout):
    index = layout.find_layer(*LAYERS["li1.label"])
    shapes = layout.top_cell().shapes(index)
    y_label = next(s.text for s in shapes.each() if s.is_text() and s.text_string == "Y")
    shapes.insert(kdb.Text("A", y_label.trans))


def rename(layout):
    layout.top_cell().name = "other"


DAMAGE = [
    pytest.param(drop_boundary,     "no prBoundary",       id="no_boundary"),
    pytest.param(shift_boundary,    "origin",              id="shifted_boundary"),
    pytest.param(drop_label("A"),   "no labelled shape",   id="no_A"),
    pytest.param(drop_label("Y"),   "no labelled shape",   id="no_Y"),
    pytest.param(drop_label("VDD"), "no labelled shape",   id="no_VDD"),
    pytest.param(drop_label("VSS"), "no labelled shape",   id="no_VSS"),
    pytest.param(second_label,      "carries labels",      id="two_labels"),
    pytest.param(rename,            "holds no cell",       id="no_cell"),
]


@pytest.mark.parametrize("change, message", DAMAGE)
def test_lef_refuses_damaged_layout(cell, gds, tmp_path, change, message):
    with pytest.raises(LefError, match=message):
        lef.abstract(damaged(gds, tmp_path, change), cell.name)


def test_lef_missing_gds(cell, tmp_path):
    with pytest.raises((RuntimeError, OSError)):
        lef.abstract(tmp_path / "absent.gds", cell.name)
