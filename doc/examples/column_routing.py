# ----------------------------------------------------------------------------
# column_routing.py    Column inputs brought out to met2 pins
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdsfactory as gf

from lekvane.layout.column import ColumnError
from lekvane.layout.pdk_cells import DEFAULT_COLUMN
from lekvane.tech import pdk, xsections
from lekvane.tech.layers import LAYERS

WIRE_LENGTH = 1.0     # met1 run west of the column edge, um
PIN_LENGTH  = 0.5     # met2 pin, um


def routed(name: str) -> gf.Component:
    pdk.activate()
    column = gf.get_component("column", name=name)
    top = gf.Component(f"{column.name}_routed")
    block = top.add_ref(column, name="column")

    for port in block.ports:
        if not port.name.startswith("A"):
            top.add_port(port.name, port=port)
            continue

        # met1 wire west from the input
        wire = top << gf.components.straight(length=WIRE_LENGTH,
                                             cross_section=xsections.met1(port.width))
        wire.connect("e1", port)

        # The via's landing pad is wider than the wire, which is as wide as
        # the column's input strap.
        via = top << gf.get_component("via1")
        via.connect("e1", wire.ports["e2"], allow_width_mismatch=True)

        # met2 pin and its label
        landing = via.ports["e2"]
        pin = top << gf.components.straight(length=PIN_LENGTH,
                                            cross_section=xsections.met2(landing.width))
        pin.connect("e2", landing)
        top.shapes(top.kcl.layer(*LAYERS["met2.pin"])).insert(pin.dbbox())
        top.add_label(port.name, position=pin.dcenter, layer=LAYERS["met2.label"])
        top.add_port(port.name, port=pin.ports["e1"])
    return top


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Bring a column's inputs out to met2 pins.")
    parser.add_argument("out", help="folder of the GDS")
    parser.add_argument("--column", default=DEFAULT_COLUMN, help="column cell name")
    args = parser.parse_args(argv)
    try:
        top = routed(args.column)
    except ColumnError as error:
        parser.error(str(error))

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{top.name}.gds"
    top.write_gds(str(path))
    print(f"gds  {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
