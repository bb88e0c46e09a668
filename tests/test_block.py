# ----------------------------------------------------------------------------
# test_block.py    Driver bank sources against the library
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from lekvane.cells import library

BLOCK = Path(__file__).resolve().parents[1] / "block"


def instances() -> list[tuple[str, str]]:
    text = (BLOCK / "select_bank.v").read_text()
    return re.findall(r"^\s*(lekvane__\w+)\s+(u_\w+)\s*\(", text, re.M)


def test_bank_drives_one_of_every_row_cell():
    found = instances()
    assert [cell for cell, _ in found] == [cell.name for cell in library()]
    assert all(name == "u_" + cell.removeprefix("lekvane__") for cell, name in found)


def test_flow_reads_the_views_of_every_row_cell():
    text = (BLOCK / "config.mk").read_text()
    slices = re.search(r"^SLICES\s*:=\s*(.+)$", text, re.M).group(1).split()
    assert ["lekvane__" + name for name in slices] == [cell.name for cell in library()]


def test_dont_touch_expects_every_slice():
    text = (BLOCK / "dont_touch.tcl").read_text()
    assert f"llength $slices] != {len(library())}" in text
    assert "get_cells -hierarchical u_*" in text
