# ----------------------------------------------------------------------------
# cdl.py    Schematic netlist from a circuit description
# ----------------------------------------------------------------------------

from pathlib import Path

from lekvane.cells import Cell
from lekvane.views import banner

PIN_KIND = {"A": "I", "Y": "O", "VDD": "P", "VSS": "G"}


def netlist(cell: Cell) -> str:
    lines = [
        banner(f"{cell.name}.cdl", f"Schematic of {cell.name}",
               "lekvane.views.cdl from the circuit description", "*").rstrip("\n"),
        f".SUBCKT {cell.name} {' '.join(cell.ports)}",
        "*.PININFO " + " ".join(f"{port}:{PIN_KIND[port]}" for port in cell.ports),
    ]
    for device in cell.transistors:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"{device.model} w={device.width:g} l={device.length:g} m={device.fingers}")
    lines.append(f".ENDS {cell.name}")
    return "\n".join(lines) + "\n"


def write(cell: Cell, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.cdl"
    path.write_text(netlist(cell))
    return path
