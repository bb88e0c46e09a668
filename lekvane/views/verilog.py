# ----------------------------------------------------------------------------
# verilog.py    Verilog model of a slice with typical delays
# ----------------------------------------------------------------------------

from pathlib import Path

from lekvane.characterise.model import MIDDLE, Result
from lekvane.views import banner, digits

TYPICAL = "tt_025C_1v80"
NS      = 1e9
PF      = 1e12

# Liberty function to gate primitive
GATES = {"(!A)": "not", "(A)": "buf"}


class VerilogError(ValueError):
    pass


def model(result: Result, slew_index: int = MIDDLE[0], load_index: int = MIDDLE[1],
          typical: str = TYPICAL) -> str:
    """Verilog of the cell, with the (A => Y) delays of its typical tables at one grid point."""
    name = result.cell

    # Checks
    if result.corner.name != typical:
        raise VerilogError(f"{name}: the model takes its delays from {typical}, "
                           f"not from {result.corner.name}")
    function = "".join(result.function.split())
    if function not in GATES:
        raise VerilogError(f"{name}: function {result.function!r} is neither "
                           f"{' nor '.join(map(repr, GATES))}")
    if [pin.name for pin in result.inputs] != ["A"]:
        raise VerilogError(f"{name}: inputs {[pin.name for pin in result.inputs]}, not A alone")
    arcs = [(arc.related, arc.output) for arc in result.arcs]
    if arcs != [("A", "Y")]:
        raise VerilogError(f"{name}: arcs {arcs}, not A to Y alone")

    # Delays at the grid point
    arc = result.arcs[0]
    tables = (arc.cell_rise, arc.cell_fall)
    for table in tables:
        if not (0 <= slew_index < len(table.slews) and 0 <= load_index < len(table.loads)):
            raise VerilogError(f"{name}: grid point ({slew_index}, {load_index}) lies outside "
                               f"tables of {len(table.slews)} by {len(table.loads)}")
    if arc.cell_rise.slews != arc.cell_fall.slews or arc.cell_rise.loads != arc.cell_fall.loads:
        raise VerilogError(f"{name}: cell_rise and cell_fall have different axes")
    slew = arc.cell_rise.slews[slew_index]
    load = arc.cell_rise.loads[load_index]
    rise, fall = (table.at(slew_index, load_index) for table in tables)
    if not (rise > 0 and fall > 0):
        raise VerilogError(f"{name}: delays {rise!r} and {fall!r} are not both positive")

    # Module
    lines = [
        banner(f"{name}.v", f"Verilog model of {name}",
               f"lekvane.views.verilog from the {typical} characterisation", "//").rstrip("\n"),
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {name} (",
        "`ifdef USE_POWER_PINS",
        "    VDD,",
        "    VSS,",
        "`endif",
        "    A,",
        "    Y",
        ");",
        "`ifdef USE_POWER_PINS",
        "    inout  wire VDD;",
        "    inout  wire VSS;",
        "`endif",
        "    input  wire A;",
        "    output wire Y;",
        "",
        f"    {GATES[function]} gate (Y, A);",
        "",
        "    specify",
        f"        // cell_rise and cell_fall at grid point ({slew_index}, {load_index}): input slew "
        f"{digits(slew * NS)} ns, load {digits(load * PF)} pF, {typical}",
        f"        (A => Y) = ({digits(rise * NS)}, {digits(fall * NS)});",
        "    endspecify",
        "endmodule",
        "`endcelldefine",
        "",
        "`default_nettype wire",
    ]
    return "\n".join(lines) + "\n"


def write(result: Result, folder: Path, typical: str = TYPICAL) -> Path:
    text = model(result, typical=typical)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{result.cell}.v"
    path.write_text(text)
    return path
