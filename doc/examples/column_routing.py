# ----------------------------------------------------------------------------
# column_routing.py    Column inputs brought out to met2 pins
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb

from lekvane.layout.column import Column, ColumnError, columns
from lekvane.layout.pdk_cells import DEFAULT_COLUMN
from lekvane.tech import pdk, xsections
from lekvane.tech.layers import LAYERS
from lekvane.views import banner, lef
from lekvane.views.cdl import PIN_KIND

WIRE_LENGTH = 1.0     # met1 run west of the column edge, um
PIN_LENGTH  = 0.5     # met2 pin, um
GENERATOR   = "the column routing example"


def routed_name(name: str) -> str:
    return f"{name}_routed"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def routed(name: str) -> gf.Component:
    pdk.activate()
    column = gf.get_component("column", name=name)

    # A block routed earlier in this process is replaced
    stale = gf.kcl.layout.cell(routed_name(column.name))
    if stale is not None:
        gf.kcl.delete_cell(stale.cell_index())
    top = gf.Component(routed_name(column.name))

    # The column sits east of its pins, so the block starts at the origin
    reach = WIRE_LENGTH + gf.get_component("via1").dxsize + PIN_LENGTH
    block = top.add_ref(column, name="column")
    block.dmovex(reach)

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

        # The straights are flattened, so the GDS holds only lekvane__ cells
        # and none of gdsfactory's generated names
        for piece in (wire, pin):
            piece.flatten()

    # Outputs and rails are labelled again in the top cell, where sign-off
    # and the LEF writer look for ports
    labels = column.kcl.layer(*LAYERS["met1.label"])
    for shape in column.kdb_cell.shapes(labels).each():
        if shape.is_text() and not shape.text_string.startswith("A"):
            top.shapes(labels).insert(shape.text.transformed(block.trans))

    outline = column.kdb_cell.bbox(column.kcl.layer(*LAYERS["prBoundary.boundary"]))
    top.shapes(top.kcl.layer(*LAYERS["prBoundary.boundary"])).insert(
        kdb.Box(0, 0, block.trans.disp.x + outline.right, outline.top))
    return top


# ----------------------------------------------------------------------------
# Schematic and Verilog
# ----------------------------------------------------------------------------

def netlist(column: Column) -> str:
    name = routed_name(column.name)
    kinds = {**dict.fromkeys(column.inputs, "I"), **dict.fromkeys(column.outputs, "O"),
             **{net: PIN_KIND[net] for net in ("VDD", "VSS")}}
    ports = " ".join(column.ports)
    return "\n".join([
        banner(f"{name}.cdl", f"Schematic of {name}", GENERATOR, "*").rstrip("\n"),
        f".SUBCKT {name} {ports}",
        "*.PININFO " + " ".join(f"{port}:{kinds[port]}" for port in column.ports),
        f"Xcolumn {ports} {column.name}",
        f".ENDS {name}",
        ""])


def verilog(column: Column) -> str:
    name = routed_name(column.name)
    signals = column.inputs + column.outputs
    connections = [f"        .{port:<3} ({port})" for port in signals]
    return "\n".join([
        banner(f"{name}.v", f"Structural netlist of {name}", GENERATOR, "//").rstrip("\n"),
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {name} (",
        "`ifdef USE_POWER_PINS",
        "    VDD,",
        "    VSS,",
        "`endif",
        *(f"    {port}," for port in signals[:-1]),
        f"    {signals[-1]}",
        ");",
        "`ifdef USE_POWER_PINS",
        "    inout  wire VDD;",
        "    inout  wire VSS;",
        "`endif",
        *(f"    input  wire {port};" for port in column.inputs),
        *(f"    output wire {port};" for port in column.outputs),
        "",
        f"    {column.name} column (",
        "`ifdef USE_POWER_PINS",
        "        .VDD (VDD),",
        "        .VSS (VSS),",
        "`endif",
        *(line + "," for line in connections[:-1]),
        connections[-1],
        "    );",
        "endmodule",
        "",
        "`default_nettype wire",
        ""])


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def write(name: str, out: Path) -> dict[str, Path]:
    top = routed(name)
    column = next(column for column in columns() if column.name == name)
    paths = {kind: out / folder / f"{top.name}.{suffix}"
             for kind, folder, suffix in (("gds", "gds", "gds"), ("cdl", "cells", "cdl"),
                                          ("v", "verilog", "v"))}
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    top.write_gds(str(paths["gds"]))
    paths["cdl"].write_text(netlist(column))
    paths["v"].write_text(verilog(column))

    signals = {**dict.fromkeys(column.inputs, "INPUT"), **dict.fromkeys(column.outputs, "OUTPUT")}
    paths["lef"] = lef.write(paths["gds"], top.name, out / "lef", row=False, signals=signals)
    return paths


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Bring a column's inputs out to met2 pins.")
    parser.add_argument("out", help="folder that receives gds, cells, lef and verilog")
    parser.add_argument("--column", default=DEFAULT_COLUMN, help="column cell name")
    args = parser.parse_args(argv)
    try:
        paths = write(args.column, Path(args.out))
    except ColumnError as error:
        parser.error(str(error))

    for kind, path in paths.items():
        print(f"{kind:4} {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
