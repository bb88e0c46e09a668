# ----------------------------------------------------------------------------
# lef.py    LEF abstract read from a slice layout
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from lekvane.tech.layers import LAYERS
from lekvane.views import banner

SIGNAL_DIRECTION = {"A": "INPUT", "Y": "OUTPUT"}
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
ROUTING = (("li1", "li1.drawing", "li1.label"), ("met1", "met1.drawing", "met1.label"),
           ("met2", "met2.drawing", "met2.label"))


class LefError(ValueError):
    pass


def _region(layout: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _texts(layout: kdb.Layout, top: kdb.Cell, name: str) -> list[tuple[str, kdb.Point]]:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    found = []
    for shape in top.each_shape(index):
        if shape.is_text():
            found.append((shape.text_string, kdb.Point(shape.text_trans.disp.x, shape.text_trans.disp.y)))
    return found


def _holds(polygon: kdb.Polygon, point: kdb.Point) -> bool:
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not kdb.Region(polygon).interacting(probe).is_empty()


def _rects(region: kdb.Region, dbu: float) -> list[str]:
    lines = []
    for polygon in region.decompose_convex_to_region().each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"shape at {box} is not a rectangle")
        lines.append(f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} "
                     f"{box.right * dbu:.3f} {box.top * dbu:.3f} ;")
    return lines


def abstract(gds: Path, name: str, row: bool = True, site: str = "unithd",
             signals: dict[str, str] | None = None) -> str:
    signals = SIGNAL_DIRECTION if signals is None else signals
    layout = kdb.Layout()
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise LefError(f"{gds} holds no cell {name}")
    top = layout.cell(name)
    dbu = layout.dbu

    boundary = _region(layout, top, "prBoundary.boundary")
    if boundary.is_empty():
        raise LefError(f"{name} has no prBoundary")
    size = boundary.bbox()
    if size.left != 0 or size.bottom != 0:
        raise LefError(f"{name} boundary does not start at the origin")

    # Sort each routing polygon into a pin or an obstruction by its label
    pins: dict[str, list[tuple[str, kdb.Region]]] = {}
    obstructions: list[tuple[str, kdb.Region]] = []
    for lef_layer, drawing, label_layer in ROUTING:
        texts = _texts(layout, top, label_layer)
        for polygon in _region(layout, top, drawing).each():
            nets = {text for text, point in texts if _holds(polygon, point)}
            if len(nets) > 1:
                raise LefError(f"{lef_layer} shape {polygon.bbox()} carries labels {sorted(nets)}")
            # Pins are labelled met1 and met2 shapes alone. A router that
            # reached a pin on li1 would drop its own mcon beside the pad's,
            # which the abstract does not show.
            net = nets.pop() if nets else None
            if (net in signals or net in SUPPLY_USE) and lef_layer != "li1":
                pins.setdefault(net, []).append((lef_layer, kdb.Region(polygon)))
            else:
                obstructions.append((lef_layer, kdb.Region(polygon)))

    for port in (*signals, *SUPPLY_USE):
        if port not in pins:
            raise LefError(f"{name} has no labelled shape for {port}")

    lines = [
        banner(f"{name}.lef", f"Abstract of {name}",
               f"lekvane.views.lef from the layout of {name}").rstrip("\n"),
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        f"  CLASS {'CORE' if row else 'BLOCK'} ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {size.width() * dbu:.3f} BY {size.height() * dbu:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    if row:
        lines.append(f"  SITE {site} ;")

    for port in (*signals, *SUPPLY_USE):
        lines.append(f"  PIN {port}")
        if port in signals:
            lines += [f"    DIRECTION {signals[port]} ;", "    USE SIGNAL ;"]
        else:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[port]} ;"]
            if row:
                lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for lef_layer, _, _ in ROUTING:
            shapes = kdb.Region()
            for layer, region in pins[port]:
                if layer == lef_layer:
                    shapes += region
            if not shapes.is_empty():
                lines.append(f"      LAYER {lef_layer} ;")
                lines += _rects(shapes.merged(), dbu)
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for lef_layer, _, _ in ROUTING:
        shapes = kdb.Region()
        for layer, region in obstructions:
            if layer == lef_layer:
                shapes += region
        if not shapes.is_empty():
            lines.append(f"      LAYER {lef_layer} ;")
            lines += _rects(shapes.merged(), dbu)
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds: Path, name: str, folder: Path, row: bool = True,
          signals: dict[str, str] | None = None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.lef"
    path.write_text(abstract(gds, name, row, signals=signals))
    return path
