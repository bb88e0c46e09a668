# ----------------------------------------------------------------------------
# column.py    Driver column of stacked slices and its views
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import gdsfactory as gf
import klayout.db as kdb

from lekvane.cells import Cell, column_t11, library
from lekvane.layout import add_ports, from_shapes
from lekvane.layout.slice import MCON, MET1_ENCLOSE_END, Shapes, draw as draw_slice, nm
from lekvane.tech.frame import SITE_WIDTH, frame as make_frame
from lekvane.views import banner, lef
from lekvane.views.cdl import PIN_KIND

GENERATOR = "lekvane.layout.column from the column plan"
SUPPLIES  = ("VDD", "VSS")

# Slice layers left out of the column, which draws its own pins and outline
DROPPED = ("li1.pin", "met1.pin", "prBoundary.boundary")


class ColumnError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    name: str
    cells: tuple[Cell, ...]

    @property
    def inputs(self) -> list[str]:
        return [f"A{index}" for index in range(len(self.cells))]

    @property
    def outputs(self) -> list[str]:
        return [f"Y{index}" for index in range(len(self.cells))]

    @property
    def ports(self) -> list[str]:
        return [*self.inputs, *self.outputs, *SUPPLIES]


def mixed() -> Column:
    return Column("lekvane__column_mixed", tuple(library()))


def mixed_t11() -> Column:
    return Column("lekvane__column_t11", tuple(column_t11()))


def columns() -> list[Column]:
    return [mixed(), mixed_t11()]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclass(eq=False)
class Placement:
    """One slice in the column, every odd one flipped about its horizontal axis."""

    index: int
    cell: Cell
    shapes: Shapes
    width: int
    pitch: int

    @property
    def flipped(self) -> bool:
        return self.index % 2 == 1

    @property
    def instance(self) -> str:
        return f"slice{self.index}"

    @property
    def trans(self) -> kdb.Trans:
        if self.flipped:
            return kdb.Trans(0, True, 0, (self.index + 1) * self.pitch)
        return kdb.Trans(0, self.index * self.pitch)

    @property
    def nets(self) -> dict[str, str]:
        return {"A": f"A{self.index}", "Y": f"Y{self.index}", "VDD": "VDD", "VSS": "VSS"}

    def pin(self, port: str) -> kdb.Point:
        """Centre of the slice's own met1 pad or rail label, in column coordinates."""
        found = [kdb.Point(x, y) for layer, label, x, y in self.shapes.texts
                 if layer == "met1.label" and label == port]
        if len(found) != 1:
            raise ColumnError(f"{self.cell.name} has {len(found)} met1 labels {port}, not one")
        return self.trans * found[0]


def plan(column: Column) -> list[Placement]:
    if not column.cells:
        raise ColumnError(f"{column.name}: a column needs at least one slice")
    pitches = {cell.tracks for cell in column.cells}
    if len(pitches) > 1:
        listed = ", ".join(f"{cell.name} has {cell.tracks} tracks" for cell in column.cells)
        raise ColumnError(f"{column.name}: every slice of a column must have the same pitch, "
                          f"but {listed}")

    pitch = nm(make_frame(column.cells[0].tracks).pitch)
    placements = []
    for index, cell in enumerate(column.cells):
        shapes, width = draw_slice(cell)
        placement = Placement(index, cell, shapes, width, pitch)
        if placement.pin("A").y != placement.pin("Y").y:
            raise ColumnError(f"{cell.name}: A and Y lie on different tracks")
        placements.append(placement)
    return placements


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@dataclass(eq=False)
class Drawing:
    column: Column
    shapes: Shapes
    width: int
    height: int
    placements: list[Placement]
    rails: dict[int, str]


def draw(column: Column) -> Drawing:
    placements = plan(column)
    pitch = placements[0].pitch
    width = max(placement.width for placement in placements)
    height = len(placements) * pitch
    shapes = Shapes()

    # Slices without their own labels and pin shapes. Magic joins like-named
    # labels of one cell, so the slices' A, Y and mid labels would short.
    for placement in placements:
        for layer, region in placement.shapes.merged().items():
            if layer not in DROPPED:
                shapes.region(layer, region.transformed(placement.trans))

    # Shared rails, each checked to carry one net
    rails: dict[int, str] = {}
    for placement in placements:
        for net in SUPPLIES:
            y = placement.pin(net).y
            if rails.setdefault(y, net) != net:
                raise ColumnError(f"{column.name}: the rail at y = {y / 1000:g} um would join "
                                  f"VDD and VSS at {placement.cell.name}")
    rail = nm(make_frame(column.cells[0].tracks).rail_width) // 2
    for y, net in sorted(rails.items()):
        for layer in ("met1.drawing", "met1.pin"):
            shapes.box(layer, 0, y - rail, width, y + rail)
        shapes.text("met1.label", net, nm(SITE_WIDTH) // 2, y)

    # Signal straps out to the column edges
    pad = MCON // 2 + MET1_ENCLOSE_END
    for placement in placements:
        input_pin, output_pin = placement.pin("A"), placement.pin("Y")
        y = input_pin.y
        for layer in ("met1.drawing", "met1.pin"):
            shapes.box(layer, 0, y - pad, input_pin.x + pad, y + pad)
            shapes.box(layer, output_pin.x - pad, y - pad, width, y + pad)
        shapes.text("met1.label", placement.nets["A"], pad, y)
        shapes.text("met1.label", placement.nets["Y"], width - pad, y)

    shapes.box("prBoundary.boundary", 0, 0, width, height)
    return Drawing(column, shapes, width, height, placements, rails)


def component(column: Column) -> gf.Component:
    shapes = draw(column).shapes
    result = from_shapes(column.name, shapes)
    add_ports(result, shapes, column.inputs, column.outputs)
    return result


def write_gds(column: Column, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{column.name}.gds"
    component(column).write_gds(str(path))
    return path


# ----------------------------------------------------------------------------
# Netlist and Verilog
# ----------------------------------------------------------------------------

def netlist(column: Column) -> str:
    placements = plan(column)
    kinds = {**dict.fromkeys(column.inputs, "I"), **dict.fromkeys(column.outputs, "O"),
             **{net: PIN_KIND[net] for net in SUPPLIES}}
    lines = [
        banner(f"{column.name}.cdl", f"Schematic of {column.name}", GENERATOR, "*").rstrip("\n"),
        f".SUBCKT {column.name} {' '.join(column.ports)}",
        "*.PININFO " + " ".join(f"{port}:{kinds[port]}" for port in column.ports),
    ]
    for placement in placements:
        nets = " ".join(placement.nets[port] for port in placement.cell.ports)
        lines.append(f"X{placement.instance} {nets} {placement.cell.name}")
    lines.append(f".ENDS {column.name}")
    return "\n".join(lines) + "\n"


def verilog(column: Column) -> str:
    placements = plan(column)
    signals = column.inputs + column.outputs
    lines = [
        banner(f"{column.name}.v", f"Structural netlist of {column.name}", GENERATOR,
               "//").rstrip("\n"),
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {column.name} (",
        "`ifdef USE_POWER_PINS",
        *(f"    {net}," for net in SUPPLIES),
        "`endif",
        *(f"    {port}," for port in signals[:-1]),
        f"    {signals[-1]}",
        ");",
        "`ifdef USE_POWER_PINS",
        *(f"    inout  wire {net};" for net in SUPPLIES),
        "`endif",
        *(f"    input  wire {port};" for port in column.inputs),
        *(f"    output wire {port};" for port in column.outputs),
    ]
    for placement in placements:
        nets = placement.nets
        lines += [
            "",
            f"    {placement.cell.name} {placement.instance} (",
            "`ifdef USE_POWER_PINS",
            *(f"        .{net:<3} ({net})," for net in SUPPLIES),
            "`endif",
            f"        .A   ({nets['A']}),",
            f"        .Y   ({nets['Y']})",
            "    );",
        ]
    lines += ["endmodule", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def write(column: Column, out: Path) -> dict[str, Path]:
    gds = write_gds(column, out / "gds")
    signals = {**dict.fromkeys(column.inputs, "INPUT"), **dict.fromkeys(column.outputs, "OUTPUT")}
    paths = {
        "gds": gds,
        "cdl": out / "cells" / f"{column.name}.cdl",
        "lef": lef.write(gds, column.name, out / "lef", row=False, signals=signals),
        "v":   out / "verilog" / f"{column.name}.v",
    }
    for kind, text in (("cdl", netlist(column)), ("v", verilog(column))):
        paths[kind].parent.mkdir(parents=True, exist_ok=True)
        paths[kind].write_text(text)
    return paths
