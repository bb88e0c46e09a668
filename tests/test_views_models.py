# ----------------------------------------------------------------------------
# test_views_models.py    Liberty, Verilog models and datasheets from results
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from dataclasses import replace
from types import SimpleNamespace

import pytest

from lekvane.characterise.floor import TEMPS
from lekvane.characterise.model import Arc, Corner, LeftOut, Levels, Pin, Result, Table, corners
from lekvane.views import datasheet, liberty, verilog
from lekvane.views.datasheet import DatasheetError, OutsideError
from lekvane.views.liberty import LibertyError
from lekvane.views.verilog import VerilogError

PS      = 1e-12
FF      = 1e-15
CORNERS = corners()
TYPICAL = next(corner for corner in CORNERS if corner.name == "tt_025C_1v80")
LOW     = next(corner for corner in CORNERS if corner.name == "tt_025C_0v40")
SLOW    = next(corner for corner in CORNERS if corner.name == "ss_n40C_1v60")
RUN     = "make library (lekvane.characterise on build/extracted/lekvane__inv_1.spice)"


# ----------------------------------------------------------------------------
# Made-up results
# ----------------------------------------------------------------------------

def grid(function, slews, loads) -> Table:
    """Table of function(slew, load) over the axes, all in SI."""
    return Table(tuple(slews), tuple(loads),
                 tuple(tuple(function(slew, load) for load in loads) for slew in slews))


def linear(base_ps: float, per_slew: float, ps_per_ff: float, slews, loads) -> Table:
    """base + per_slew x slew + ps_per_ff x load, which bilinear interpolation holds exactly."""
    return grid(lambda slew, load: (base_ps + ps_per_ff * load / FF) * PS + per_slew * slew,
                slews, loads)


def slowdown(corner: Corner) -> float:
    """Plausible delay factor of a corner against tt at 1.8 V, near 1 above threshold and
    some hundreds in subthreshold."""
    return math.exp(4.0 * (1.8 - corner.vdd)) * (1.4 if corner.process == "ss" else 1.0)


def study_floor(tt: float = 0.182, sf: float = 0.205, fs: float = 0.214, ss: float = 0.171,
                ff: float = 0.176) -> dict:
    """Floors at the study temperatures, each section rising 1 mV a degree from its 27 C
    figure."""
    sections = (("tt", tt), ("ss", ss), ("ff", ff), ("sf", sf), ("fs", fs))
    return {(section, temp): round(value + (temp - 27) * 1e-3, 3)
            for section, value in sections for temp in TEMPS}


def made_up(cell: str, corner: Corner, drive: int = 1, function: str = "(!A)") -> Result:
    """A plausible result with delays of tens of ps at 1.8 V and tables wide enough for FO4."""
    k = slowdown(corner)
    slews = tuple(k * value * PS for value in (5, 20, 80, 320, 1280))
    loads = tuple(drive * value * FF for value in (0.5, 2, 8, 32, 128))
    ohms = 5e3 / drive * k

    def table(base_ps, per_slew, ohm_share):
        return grid(lambda s, c: k * base_ps * PS + per_slew * s + ohm_share * ohms * c,
                    slews, loads)

    def energy(base_fj, share):
        return grid(lambda s, c: drive * base_fj * FF + 1e-6 * s + share * corner.vdd ** 2 * c,
                    slews, loads)

    arc = Arc("A", "Y", "negative_unate" if function == "(!A)" else "positive_unate",
              cell_rise=table(12, 0.30, 1.2), cell_fall=table(9, 0.25, 1.0),
              rise_transition=table(7, 0.10, 2.4), fall_transition=table(5, 0.10, 2.0),
              rise_energy=energy(2.0, 0.02), fall_energy=energy(1.5, 0.01))
    return Result(cell=cell, corner=corner, area=5.0 * drive, function=function, style="cmos",
                  inputs=(Pin("A", 2.3 * drive * FF, 2.2 * drive * FF),),
                  leakage={"A": 12e-12 * drive / k ** 0.2, "!A": 3e-12 * drive / k ** 0.2},
                  levels=Levels(1e-6, corner.vdd - 1e-6),
                  arcs=(arc,),
                  floor={"tt": 0.182 + corner.temp * 1e-4, "ss": 0.171, "ff": 0.176,
                         "sf": 0.205, "fs": 0.214},
                  study_floor=study_floor(),
                  netlist=f"build/extracted/{cell}.spice")


def made_up_pseudo(corner: Corner, drive: int = 1) -> Result:
    """A pseudo-NMOS inverter with a low level of 40 mV and 28 uA a unit of drive drawn with
    the input high."""
    base = made_up(f"lekvane__pninv_{drive}", corner, drive)
    return replace(base, style="pseudo",
                   leakage={"!A": 3e-12 * drive, "A": 28e-6 * drive * corner.vdd},
                   levels=Levels(0.04, corner.vdd - 1e-6),
                   floor={"tt": 0.25, "ss": 0.22, "ff": 0.23, "sf": 0.425, "fs": 0.30},
                   study_floor=study_floor(0.25, 0.425, 0.315))


def library_results(corner: Corner) -> list[Result]:
    return [made_up("lekvane__inv_1", corner), made_up("lekvane__inv_4", corner, drive=4)]


def library_name(corner: Corner) -> str:
    return f"lekvane__{corner.name}"


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"[^"]*"|[{}():;,]|[^\s{}():;,"\\]+', re.S)


class Group:
    def __init__(self, kind: str, args: list[str]):
        self.kind, self.args = kind, args
        self.attrs: dict[str, list] = {}
        self.groups: list["Group"] = []

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.all(kind, name)
        assert len(found) == 1, (kind, name, len(found))
        return found[0]

    def all(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args == [name])]

    def value(self, key: str):
        values = self.attrs[key]
        assert len(values) == 1, (key, values)
        return values[0]


def tokens(text: str) -> list[str]:
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        assert match, f"cannot read Liberty at {text[position:position + 40]!r}"
        word = match[0]
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            found.append(word[1:-1] if word.startswith('"') else word)
        position = match.end()
    return found


def read_liberty(text: str) -> Group:
    words = tokens(text)
    position = 0

    def statement(parent: Group):
        nonlocal position
        name = words[position]
        position += 1
        if words[position] == ":":
            parent.attrs.setdefault(name, []).append(words[position + 1])
            assert words[position + 2] == ";", name
            position += 3
            return
        assert words[position] == "(", name
        position += 1
        args = []
        while words[position] != ")":
            if words[position] != ",":
                args.append(words[position])
            position += 1
        position += 1
        if words[position] == ";":
            parent.attrs.setdefault(name, []).append(args)
            position += 1
            return
        assert words[position] == "{", name
        position += 1
        group = Group(name, args)
        while words[position] != "}":
            statement(group)
        position += 1
        parent.groups.append(group)

    top = Group("file", [])
    while position < len(words):
        statement(top)
    assert len(top.groups) == 1
    return top.groups[0]


def floats(text: str) -> list[float]:
    return [float(word) for word in text.split(",")]


def close(read: float, wanted: float) -> bool:
    """Agreement within 0.01%."""
    return abs(read - wanted) <= 1e-4 * abs(wanted)


# ----------------------------------------------------------------------------
# Liberty: header
# ----------------------------------------------------------------------------

def test_liberty_header():
    name = library_name(TYPICAL)
    text = liberty.library(name, TYPICAL, library_results(TYPICAL))
    lines = text.splitlines()
    assert lines[:6] == [
        "/*",
        " * " + "-" * 76,
        f" * {name}.lib    Liberty of Lekvane slices at tt_025C_1v80",
        " * " + "-" * 76,
        " * Generated by lekvane.views.liberty from characterisation results; do not edit",
        " */"]
    assert lines[6] == f'library ("{name}") {{'

    top = read_liberty(text)
    assert top.args == [name]
    expected = {
        "delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V",
        "current_unit": "1mA", "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm",
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
        "slew_derate_from_library": "1", "nom_process": "1", "nom_voltage": "1.8",
        "nom_temperature": "25", "default_operating_conditions": "tt_025C_1v80"}
    assert {key: top.value(key) for key in expected} == expected
    assert top.value("technology") == ["cmos"]
    assert top.value("capacitive_load_unit") == ["1", "pf"]
    assert top.attrs["voltage_map"] == [["VDD", "1.8"], ["VSS", "0"]]

    conditions = top.one("operating_conditions", "tt_025C_1v80")
    assert conditions.attrs == {"voltage": ["1.8"], "process": ["1"], "temperature": ["25"]}
    for kind, first in (("lu_table_template", "input_net_transition"),
                        ("power_lut_template", "input_transition_time")):
        template = top.one(kind)
        assert template.value("variable_1") == first
        assert template.value("variable_2") == "total_output_net_capacitance"
        assert [len(template.value(index)[0].split(",")) for index in ("index_1", "index_2")] == [5, 5]
    # The process name appears only within the corner name
    assert "tt" not in re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("tt_025C_1v80", "")


def test_liberty_corner_conditions():
    text = liberty.library(library_name(SLOW), SLOW, library_results(SLOW))
    top = read_liberty(text)
    assert (top.value("nom_voltage"), top.value("nom_temperature")) == ("1.6", "-40")
    assert top.one("operating_conditions", "ss_n40C_1v60").attrs == {
        "voltage": ["1.6"], "process": ["1"], "temperature": ["-40"]}
    assert top.attrs["voltage_map"] == [["VDD", "1.6"], ["VSS", "0"]]


# ----------------------------------------------------------------------------
# Liberty: cells read back
# ----------------------------------------------------------------------------

TIMING = {"cell_rise": "cell_rise", "cell_fall": "cell_fall",
          "rise_transition": "rise_transition", "fall_transition": "fall_transition"}
ENERGY = {"rise_power": "rise_energy", "fall_power": "fall_energy"}


def assert_table(group: Group, table: Table, scale: float):
    slews, = group.value("index_1")
    loads, = group.value("index_2")
    assert all(close(a, b * 1e9) for a, b in zip(floats(slews), table.slews, strict=True))
    assert all(close(a, b * 1e12) for a, b in zip(floats(loads), table.loads, strict=True))
    rows = group.value("values")
    assert len(rows) == len(table.slews)
    for row, wanted in zip(rows, table.values):
        assert all(close(a, b * scale) for a, b in zip(floats(row), wanted, strict=True))


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_liberty_cells_read_back(corner):
    results = library_results(corner)
    top = read_liberty(liberty.library(library_name(corner), corner, results))
    assert [cell.args[0] for cell in top.all("cell")] == sorted(r.cell for r in results)
    for result in results:
        cell = top.one("cell", result.cell)
        assert close(float(cell.value("area")), result.area)
        assert cell.value("cell_footprint") == result.cell
        assert close(float(cell.value("cell_leakage_power")), result.cell_leakage * 1e12)
        leaks = {group.value("when"): float(group.value("value")) for group in cell.all("leakage_power")}
        assert leaks.keys() == result.leakage.keys()
        assert all(close(leaks[when], value * 1e12) for when, value in result.leakage.items())
        assert cell.one("pg_pin", "VDD").attrs == {"pg_type": ["primary_power"], "voltage_name": ["VDD"]}
        assert cell.one("pg_pin", "VSS").attrs == {"pg_type": ["primary_ground"], "voltage_name": ["VSS"]}

        arc = result.arcs[0]
        pin = cell.one("pin", "A")
        assert pin.value("direction") == "input"
        assert (pin.value("related_power_pin"), pin.value("related_ground_pin")) == ("VDD", "VSS")
        for key, value in (("capacitance", result.inputs[0].capacitance),
                           ("rise_capacitance", result.inputs[0].rise_capacitance),
                           ("fall_capacitance", result.inputs[0].fall_capacitance)):
            assert close(float(pin.value(key)), value * 1e12), key
        assert close(float(pin.value("max_transition")), arc.cell_rise.slews[-1] * 1e9)

        out = cell.one("pin", "Y")
        assert out.value("direction") == "output" and out.value("function") == "(!A)"
        assert close(float(out.value("max_capacitance")), arc.cell_rise.loads[-1] * 1e12)
        assert (out.value("related_power_pin"), out.value("related_ground_pin")) == ("VDD", "VSS")
        timing = out.one("timing")
        assert timing.value("related_pin") == "A"
        assert timing.value("timing_sense") == "negative_unate"
        assert timing.value("timing_type") == "combinational"
        for kind, field in TIMING.items():
            group = timing.one(kind)
            assert group.args == ["delay_5x5"]
            assert_table(group, getattr(arc, field), 1e9)
        power = out.one("internal_power")
        assert power.value("related_pin") == "A"
        for kind, field in ENERGY.items():
            group = power.one(kind)
            assert group.args == ["energy_5x5"]
            assert_table(group, getattr(arc, field), 1e12)


def test_liberty_same_text_every_time():
    results = library_results(LOW)
    first = liberty.library(library_name(LOW), LOW, results)
    assert liberty.library(library_name(LOW), LOW, list(reversed(results))) == first


@pytest.mark.parametrize("value", [1.0, 0.1, 20.000000000000004, 1.23456789e-13, -4.56789123e-4,
                                   987654321.0, 3.3e-17, 0.0, -0.0, 7.0e-3, 12.5])
def test_liberty_numbers(value):
    text = liberty.number(value)
    assert "e" not in text.lower() and text != "-0"
    assert close(float(text), value) if value else float(text) == 0
    digits = text.lstrip("-").replace(".", "").lstrip("0")
    assert len(digits.rstrip("0")) <= 7
    assert liberty.number(float(text)) == text


# ----------------------------------------------------------------------------
# Liberty: refused
# ----------------------------------------------------------------------------

def other_axes(result: Result) -> Result:
    arc = result.arcs[0]
    table = arc.cell_fall
    moved = Table(table.slews, tuple(load * 1.5 for load in table.loads), table.values)
    return replace(result, arcs=(replace(arc, cell_fall=moved),))


def with_capacitance(rise: float, fall: float):
    return lambda result: replace(result, inputs=(Pin("A", rise, fall),))


def reshaped(result: Result, slews: int, loads: int) -> Result:
    arc = result.arcs[0]
    table = grid(lambda s, c: 1e-11 + s + 1e3 * c, tuple(i * 1e-11 for i in range(1, slews + 1)),
                 tuple(i * 1e-15 for i in range(1, loads + 1)))
    return replace(result, arcs=(replace(arc, cell_rise=table, cell_fall=table,
                                         rise_transition=table, fall_transition=table),))


def seven_by_five(result: Result) -> Result:
    return reshaped(result, 7, 5)


def test_liberty_template_for_every_shape():
    inv_1, inv_4 = library_results(TYPICAL)
    text = liberty.library("lekvane__tt_025C_1v80", inv_1.corner, [inv_1, seven_by_five(inv_4)])
    assert re.findall(r'(?:lu_table|power_lut)_template \("(\w+)"\)', text) \
        == ["energy_5x5", "delay_5x5", "energy_7x5", "delay_7x5"]
    assert 'index_1 ("1, 2, 3, 4, 5, 6, 7");' in text
    cell_4 = text[text.index('cell ("lekvane__inv_4")'):]
    assert 'cell_rise ("delay_7x5")' in cell_4 and 'rise_power ("energy_5x5")' in cell_4


def refused(change):
    def results():
        inv_1, inv_4 = library_results(TYPICAL)
        return change(inv_1, inv_4)
    return results


REFUSED = [
    pytest.param(refused(lambda a, b: [a, made_up("lekvane__inv_4", SLOW, 4)]),
                 "not at the library's corner", id="mixed_corners"),
    pytest.param(refused(lambda a, b: [a, b, a]), "listed twice", id="cell_twice"),
    pytest.param(refused(lambda a, b: [a, other_axes(b)]), "axes differ", id="axes_differ"),
    pytest.param(refused(lambda a, b: [with_capacitance(0.0, 2e-15)(a), b]),
                 "not a positive number", id="zero_capacitance"),
    pytest.param(refused(lambda a, b: [a, with_capacitance(2e-15, -1e-15)(b)]),
                 "not a positive number", id="negative_capacitance"),
    pytest.param(refused(lambda a, b: []), "no results", id="empty"),
    pytest.param(refused(lambda a, b: [reshaped(a, 4, 5)]), "not 5 or more by 5",
                 id="four_slews"),
    pytest.param(refused(lambda a, b: [reshaped(a, 5, 6)]), "not 5 or more by 5",
                 id="six_loads"),
    pytest.param(refused(lambda a, b: [replace(a, arcs=(replace(a.arcs[0], sense="unate"),))]),
                 "sense", id="unknown_sense"),
    pytest.param(refused(lambda a, b: [replace(a, leakage={})]), "no leakage state", id="no_leakage"),
    pytest.param(refused(lambda a, b: [replace(a, arcs=(replace(a.arcs[0], related="B"),))]),
                 "not an input", id="arc_from_no_input"),
]


@pytest.mark.parametrize("results, message", REFUSED)
def test_liberty_refuses(results, message):
    with pytest.raises(LibertyError, match=message):
        liberty.library(library_name(TYPICAL), TYPICAL, results())


def written(corner: Corner, folder):
    return liberty.write(folder / f"{library_name(corner)}.lib", library_name(corner), corner,
                         library_results(corner))


def test_liberty_write_names_the_file(tmp_path):
    path = written(TYPICAL, tmp_path / "lib")
    assert path == tmp_path / "lib" / "lekvane__tt_025C_1v80.lib" and path.is_file()
    with pytest.raises(LibertyError, match="should be named"):
        liberty.write(tmp_path / "other.lib", library_name(TYPICAL), TYPICAL,
                      library_results(TYPICAL))


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def hand_result(function: str = "(!A)") -> Result:
    """A typical result whose grid point (2, 2) holds chosen round delays."""
    base = made_up("lekvane__inv_1", TYPICAL, function=function)
    arc = base.arcs[0]

    def poked(table: Table, value: float) -> Table:
        rows = [list(row) for row in table.values]
        rows[2][2] = value
        return replace(table, values=tuple(map(tuple, rows)))

    arc = replace(arc, cell_rise=poked(arc.cell_rise, 47.31234e-12),
                  cell_fall=poked(arc.cell_fall, 39.24991e-12))
    return replace(base, arcs=(arc,))


def test_verilog_text():
    text = verilog.model(hand_result())
    lines = text.splitlines()
    assert lines[:3] == ["// " + "-" * 76, "// lekvane__inv_1.v    Verilog model of lekvane__inv_1",
                         "// " + "-" * 76]
    assert lines[3].startswith("// Generated by lekvane.views.verilog")
    assert "`timescale 1ns / 1ps" in lines and "`celldefine" in lines and "`endcelldefine" in lines
    ports = re.search(r"module lekvane__inv_1 \((.*?)\);", text, re.S)[1].split()
    assert ports == ["`ifdef", "USE_POWER_PINS", "VDD,", "VSS,", "`endif", "A,", "Y"]
    assert re.search(r"`ifdef USE_POWER_PINS\s+inout\s+wire VDD;\s+inout\s+wire VSS;\s+`endif", text)
    assert "    not gate (Y, A);" in lines
    # cell_rise(2, 2) = 47.31234 ps and cell_fall(2, 2) = 39.24991 ps, in ns to 4 digits
    specify = lines.index("        (A => Y) = (0.04731, 0.03925);")
    # Grid point 2 of the made-up axes: 80 ps and 8 fF at tt_025C_1v80
    assert lines[specify - 1] == ("        // cell_rise and cell_fall at grid point (2, 2): input slew "
                                  "0.08000 ns, load 0.008000 pF, tt_025C_1v80")


def test_verilog_other_grid_point():
    result = made_up("lekvane__inv_1", TYPICAL)
    text = verilog.model(result, slew_index=1, load_index=3)
    arc = result.arcs[0]
    # Slew 20 ps, load 32 fF, 5 kohm: rise 12 + 0.3 x 20 + 1.2 x 5 x 32 = 210 ps,
    # fall 9 + 0.25 x 20 + 1.0 x 5 x 32 = 174 ps
    assert arc.cell_rise.at(1, 3) == pytest.approx(210e-12, rel=1e-6, abs=0)
    assert arc.cell_fall.at(1, 3) == pytest.approx(174e-12, rel=1e-6, abs=0)
    assert "        (A => Y) = (0.2100, 0.1740);" in text.splitlines()
    assert "input slew 0.02000 ns, load 0.03200 pF, tt_025C_1v80" in text


VERILOG_REFUSED = [
    pytest.param(lambda: replace(hand_result(), function="(A&B)"), "function", id="and"),
    pytest.param(lambda: replace(hand_result(), function="A'"), "function", id="prime_form"),
    pytest.param(lambda: made_up("lekvane__inv_1", SLOW), "tt_025C_1v80", id="not_typical"),
    pytest.param(lambda: replace(hand_result(), inputs=(Pin("B", 2e-15, 2e-15),)), "not A alone",
                 id="pin_B"),
]


@pytest.mark.parametrize("make, message", VERILOG_REFUSED)
def test_verilog_refuses(make, message):
    with pytest.raises(VerilogError, match=message):
        verilog.model(make())


def test_verilog_of_a_generated_slice_names_its_corner():
    corner = Corner("tt_025C_0v425", "tt", 0.425, 25.0)
    result = replace(made_up("lekvane__inv_1", TYPICAL), corner=corner)
    text = verilog.model(result, typical=corner.name)
    assert "from the tt_025C_0v425 characterisation" in text and TYPICAL.name not in text
    with pytest.raises(VerilogError, match="not from tt_025C_0v425"):
        verilog.model(result)


def test_verilog_refuses_point_off_grid():
    with pytest.raises(VerilogError, match="outside"):
        verilog.model(hand_result(), slew_index=5)
    with pytest.raises(VerilogError, match="outside"):
        verilog.model(hand_result(), load_index=-1)


BENCH = """`timescale 1ns / 1ps
module bench;
    reg a;
    wire y;
    real start;
`ifdef USE_POWER_PINS
    supply1 vdd;
    supply0 vss;
    {cell} dut (.VDD(vdd), .VSS(vss), .A(a), .Y(y));
`else
    {cell} dut (.A(a), .Y(y));
`endif
    initial begin
        a = 1'b1;
        #10;
        $display("A=1 Y=%b", y);
        start = $realtime;
        a = 1'b0;
        @(y) $display("EDGE Y=%b after %.6f", y, $realtime - start);
        #10;
        $display("A=0 Y=%b", y);
        start = $realtime;
        a = 1'b1;
        @(y) $display("EDGE Y=%b after %.6f", y, $realtime - start);
        $finish;
    end
endmodule
"""


def tool(name: str) -> str:
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command: list[str], folder) -> str:
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    return output


def simulate(path, folder, *flags) -> str:
    bench = folder / "bench.v"
    bench.write_text(BENCH.format(cell=path.stem))
    run([tool("iverilog"), "-g2012", *flags, "-o", str(folder / "bench.vvp"), str(path),
         str(bench)], folder)
    return run([tool("vvp"), "-n", str(folder / "bench.vvp")], folder)


# signoff's logic check runs the models without USE_POWER_PINS against the
# transistors, so only the form with power pins is simulated here.
@pytest.mark.parametrize("function, levels", [("(!A)", ("0", "1")), ("(A)", ("1", "0"))],
                         ids=["inv", "buf"])
def test_verilog_simulates_with_power_pins(function, levels, tmp_path):
    path = verilog.write(hand_result(function), tmp_path / "verilog")
    assert path == tmp_path / "verilog" / "lekvane__inv_1.v"
    said = simulate(path, tmp_path, "-DUSE_POWER_PINS")
    assert f"A=1 Y={levels[0]}" in said and f"A=0 Y={levels[1]}" in said, said


@pytest.mark.parametrize("function", ["(!A)", "(A)"], ids=["inv", "buf"])
def test_verilog_delays_in_simulation(function, tmp_path):
    # With specify paths on, Y rises after cell_rise and falls after cell_fall, to the 1 ps step
    path = verilog.write(hand_result(function), tmp_path)
    said = simulate(path, tmp_path, "-gspecify")
    edges = {level: float(after) for level, after in re.findall(r"EDGE Y=(\d) after (\S+)", said)}
    assert edges == {"1": pytest.approx(0.047, abs=1e-9), "0": pytest.approx(0.039, abs=1e-9)}, said


# ----------------------------------------------------------------------------
# Datasheet: interpolation and FO4
# ----------------------------------------------------------------------------

HAND = Table((1.0, 2.0, 4.0), (10.0, 20.0, 40.0),
             ((1.0, 2.0, 4.0),
              (3.0, 5.0, 9.0),
              (4.0, 8.0, 16.0)))


def test_interpolate_by_hand():
    # slew 3 is halfway from 2 to 4, load 25 a quarter from 20 to 40:
    # 0.5 x 0.75 x 5 + 0.5 x 0.25 x 9 + 0.5 x 0.75 x 8 + 0.5 x 0.25 x 16 = 8
    assert datasheet.interpolate(HAND, 3.0, 25.0) == pytest.approx(8.0, rel=1e-6, abs=0)
    # slew 1.5, load 10: halfway between 1 and 3 on the first column
    assert datasheet.interpolate(HAND, 1.5, 10.0) == pytest.approx(2.0, rel=1e-6, abs=0)
    assert datasheet.interpolate(HAND, 2.0, 20.0) == 5.0
    assert datasheet.interpolate(HAND, 4.0, 40.0) == 16.0
    assert datasheet.interpolate(HAND, 1.0, 10.0) == 1.0


@pytest.mark.parametrize("slew, load", [(0.5, 20.0), (4.5, 20.0), (2.0, 9.0), (2.0, 41.0)])
def test_interpolate_refuses_outside(slew, load):
    with pytest.raises(OutsideError, match="outside"):
        datasheet.interpolate(HAND, slew, load)


FO4_SLEWS = tuple(value * PS for value in (10, 50, 200, 800, 3200))
FO4_LOADS = tuple(value * FF for value in (1, 4, 16, 64, 256))


def fo4_result(sense: str, rise: tuple, fall: tuple, rise_slew: tuple, fall_slew: tuple,
               capacitance: float = 2 * FF) -> Result:
    """Result of linear tables, each tuple giving ps at the FO4 load of 8 fF and the slope in
    slew. Every table also grows by 1 ps per fF, and the hand values hold at 8 fF only."""
    def table(value_at_8, per_slew):
        return linear(value_at_8 - 8, per_slew, 1.0, FO4_SLEWS, FO4_LOADS)

    arc = Arc("A", "Y", sense, cell_rise=table(*rise), cell_fall=table(*fall),
              rise_transition=table(*rise_slew), fall_transition=table(*fall_slew),
              rise_energy=table(1, 0), fall_energy=table(1, 0))
    return Result("lekvane__inv_1", TYPICAL, 5.0, "(!A)" if sense == "negative_unate" else "(A)",
                  "cmos", (Pin("A", capacitance * 1.1, capacitance * 0.9),),
                  {"A": 1e-11, "!A": 1e-11}, Levels(0.0, 1.8), (arc,),
                  {"tt": 0.2, "ss": 0.2, "ff": 0.2, "sf": 0.2, "fs": 0.2},
                  study_floor(0.2, 0.2, 0.2, 0.2, 0.2), "x.spice")


def test_fo4_fixed_point_inverting():
    # Load 4 x 2 fF = 8 fF. Rise transition 30 + s/2, fall transition 15 + s/2 (ps).
    # A rising output is driven by a falling edge: r = 15 + f/2, and f = 30 + r/2,
    # so r = 40 ps and f = 50 ps. Rise delay 20 + r/4 = 30 ps, fall delay 10 + f/5 = 20 ps.
    result = fo4_result("negative_unate", rise=(20, 0.25), fall=(10, 0.2),
                        rise_slew=(30, 0.5), fall_slew=(15, 0.5))
    rise, fall = datasheet.fo4(result)
    assert rise == pytest.approx(30 * PS, rel=1e-3, abs=0)
    assert fall == pytest.approx(20 * PS, rel=1e-3, abs=0)


def test_fo4_fixed_point_non_inverting():
    # Same tables, a buffer: r = 30 + r/2 = 60 ps, f = 15 + f/2 = 30 ps.
    # Rise delay 20 + 60/4 = 35 ps, fall delay 10 + 30/5 = 16 ps.
    result = fo4_result("positive_unate", rise=(20, 0.25), fall=(10, 0.2),
                        rise_slew=(30, 0.5), fall_slew=(15, 0.5))
    rise, fall = datasheet.fo4(result)
    assert rise == pytest.approx(35 * PS, rel=1e-3, abs=0)
    assert fall == pytest.approx(16 * PS, rel=1e-3, abs=0)


SWAPS = [
    # Rise tables ten times the fall tables, inverting: r = 30 + f/2, f = 300 + r/2,
    # r = 240, f = 420. Rise 500 + 240/2 = 620, fall 50 + 420/2 = 260.
    pytest.param("negative_unate", (500, 0.5), (50, 0.5), (300, 0.5), (30, 0.5), (620, 260),
                 id="inverting_rise_slow"),
    # Fall tables ten times the rise tables: r = 300 + f/2, f = 30 + r/2, r = 420, f = 240.
    # Rise 50 + 420/2 = 260, fall 500 + 240/2 = 620.
    pytest.param("negative_unate", (50, 0.5), (500, 0.5), (30, 0.5), (300, 0.5), (260, 620),
                 id="inverting_fall_slow"),
    # Non-inverting: r = 300 + r/2 = 600, f = 30 + f/2 = 60. Rise 500 + 300, fall 50 + 30.
    pytest.param("positive_unate", (500, 0.5), (50, 0.5), (300, 0.5), (30, 0.5), (800, 80),
                 id="buffer_rise_slow"),
    pytest.param("positive_unate", (50, 0.5), (500, 0.5), (30, 0.5), (300, 0.5), (80, 800),
                 id="buffer_fall_slow"),
]


@pytest.mark.parametrize("sense, rise, fall, rise_slew, fall_slew, wanted", SWAPS)
def test_fo4_keeps_rise_and_fall_apart(sense, rise, fall, rise_slew, fall_slew, wanted):
    result = fo4_result(sense, rise, fall, rise_slew, fall_slew)
    found = datasheet.fo4(result)
    assert found == pytest.approx((wanted[0] * PS, wanted[1] * PS), rel=1e-3, abs=0)


@pytest.mark.parametrize("capacitance, rise_slew, message", [
    pytest.param(100 * FF, (30, 0.5), "load 400 fF", id="load_off_axis"),
    pytest.param(2 * FF, (5000, 0.5), "outside", id="slew_above_axis"),
    pytest.param(2 * FF, (1, 0.1), "outside", id="slew_below_axis"),
])
def test_fo4_refuses_point_outside(capacitance, rise_slew, message):
    result = fo4_result("positive_unate", (20, 0.25), (10, 0.2), rise_slew, (15, 0.5),
                        capacitance=capacitance)
    with pytest.raises(OutsideError, match=message):
        datasheet.fo4(result)


def test_fo4_refuses_no_convergence():
    # Rise transition 1000 - s swings 10, 990, 10, ... and never settles
    result = fo4_result("positive_unate", (20, 0.25), (10, 0.2), (1000, -1.0), (15, 0.5))
    with pytest.raises(DatasheetError, match="did not settle"):
        datasheet.fo4(result)


def test_fo4_refuses_non_unate():
    result = fo4_result("non_unate", (20, 0.25), (10, 0.2), (30, 0.5), (15, 0.5))
    with pytest.raises(DatasheetError, match="unate"):
        datasheet.fo4(result)


def test_fo4_of_made_up_results_lies_in_the_tables():
    for corner in CORNERS:
        for result in library_results(corner):
            rise, fall = datasheet.fo4(result)
            arc = result.arcs[0]
            assert arc.cell_rise.values[0][0] < rise < arc.cell_rise.values[-1][-1]
            assert arc.cell_fall.values[0][0] < fall < arc.cell_fall.values[-1][-1]


# ----------------------------------------------------------------------------
# Datasheet: page
# ----------------------------------------------------------------------------

RULE = re.compile(r"^=+( +=+)*$")


def rst_tables(lines: list[str]) -> list[tuple[int, list[str], list[list[str]]]]:
    """(line of the top rule, head, rows) of each simple table below the title, with its
    columns checked."""
    found, index = [], 8
    while index < len(lines):
        if not RULE.match(lines[index]):
            index += 1
            continue
        top = index
        spans = [match.span() for match in re.finditer(r"=+", lines[index])]

        def cells(line):
            for (_, end), (start, _) in zip(spans, spans[1:]):
                assert line[end:start].strip() == "", f"text across a column gap: {line!r}"
            return [line[start:end].strip() for start, end in spans]

        head = cells(lines[index + 1])
        assert lines[index + 2] == lines[index]
        rows, index = [], index + 3
        while not RULE.match(lines[index]):
            rows.append(cells(lines[index]))
            assert rows[-1][0], "an empty first cell would join rows"
            index += 1
        assert lines[index] == lines[top]
        found.append((top, head, rows))
        index += 1
    return found


@pytest.fixture
def page():
    results = [made_up("lekvane__inv_1", corner) for corner in CORNERS]
    return results, datasheet.sheet(results, RUN)


def test_sheet_layout(page):
    results, text = page
    lines = text.splitlines()
    assert lines[:3] == [".. " + "-" * 76, ".. lekvane__inv_1.rst    Datasheet of lekvane__inv_1",
                         ".. " + "-" * 76]
    assert lines[3].startswith(".. Generated by lekvane.views.datasheet")
    assert lines[5:8] == ["=" * 14, "lekvane__inv_1", "=" * 14]
    first = lines[9]
    assert "inverter" in first and "Y = !A" in first and "driver column" in first

    headings = [line for line, under in zip(lines, lines[1:])
                if under and re.fullmatch(r"-+", under) and len(under) == len(line)]
    assert headings == ["1. Pins and area", "2. Timing, energy and leakage", "3. Supply floor"]

    # Run, grid point and thresholds, each given once
    assert text.count(RUN) == 1
    assert f"The figures on this page were produced by ``{RUN}``." in text
    assert "grid point (2, 2)" in text
    assert ("Delays are measured at 50 % of the supply, and transitions between 20 % and 80 %."
            in text)
    assert "input slew 80.00 ps and load 8.000 fF at tt_025C_1v80" in text
    assert "input slew 21.63 ns and load 8.000 fF at tt_025C_0v40" in text

    # FO4 and floor definitions
    assert ("The FO4 delays are interpolated from the tables for a load of 4 times the input "
            "capacitance of the cell, driven by an input edge as slow as the cell's own output "
            "transition into that load.") in text
    assert len(re.findall(r"31-stage chain\b", text)) == 1
    assert ("lowest supply at which every output of a 31-stage chain of the schematic of "
            "lekvane__inv_1 lies within 10 % of its rail at both input states, at the model sections named, with no "
            "device mismatch") in text

    assert ("No floor on this page holds device mismatch. With mismatch, 31-stage chains of "
            "lekvane__inv_1 and lekvane__pninv_1 fail at 0.40 V at the fs section and 25 C, so a "
            "slice in an array can need a higher supply.") in text
    assert "For a pseudo-NMOS cell" not in text

    tables = rst_tables(lines)
    assert len(tables) == 4
    for top, _, _ in tables:
        assert lines[top - 1] == "" and lines[top - 2].endswith("."), "table without a sentence"


def test_sheet_figures(page):
    results, text = page
    tables = rst_tables(text.splitlines())
    (_, pin_head, pin_rows), (_, head, rows), (_, floor_head, floor_rows) = tables[:3]

    assert pin_head == ["Pin", "Direction"] + [f"C at {c.name} (fF)" for c in CORNERS]
    assert pin_rows[0][:2] == ["A", "input"] and pin_rows[1][:2] == ["Y", "output"]
    assert [float(value) for value in pin_rows[0][2:]] == [2.25] * len(CORNERS)
    assert "The area of lekvane__inv_1 is 5.00 um2." in text

    assert head == ["Corner", "Supply (V)", "Temperature (C)", "Time unit", "Delay rise",
                    "Delay fall", "Transition rise", "Transition fall", "Energy rise + fall (fJ)",
                    "Leakage A (pW)", "Leakage !A (pW)", "FO4 rise", "FO4 fall"]
    assert [row[0] for row in rows] == [c.name for c in CORNERS]
    for row, result in zip(rows, results):
        values = dict(zip(head, row))
        scale = {"ps": 1e12, "ns": 1e9}[values["Time unit"]]
        arc = result.arcs[0]
        assert values["Supply (V)"] == f"{result.corner.vdd:.2f}"
        assert float(values["Temperature (C)"]) == result.corner.temp
        for column, table in (("Delay rise", arc.cell_rise), ("Delay fall", arc.cell_fall),
                              ("Transition rise", arc.rise_transition),
                              ("Transition fall", arc.fall_transition)):
            assert float(values[column]) == pytest.approx(table.at(2, 2) * scale, rel=1e-3, abs=0), column
        energy = (arc.rise_energy.at(2, 2) + arc.fall_energy.at(2, 2)) * 1e15
        assert float(values["Energy rise + fall (fJ)"]) == pytest.approx(energy, rel=1e-3, abs=0)
        for state in ("A", "!A"):
            leak = float(values[f"Leakage {state} (pW)"])
            assert leak == pytest.approx(result.leakage[state] * 1e12, rel=1e-3, abs=0)
        rise, fall = datasheet.fo4(result)
        assert float(values["FO4 rise"]) == pytest.approx(rise * scale, rel=1e-3, abs=0)
        assert float(values["FO4 fall"]) == pytest.approx(fall * scale, rel=1e-3, abs=0)
    units = {row[0]: row[3] for row in rows}
    assert units == {"tt_025C_1v80": "ps", "ss_n40C_1v60": "ps", "tt_025C_0v40": "ns",
                     "ss_025C_0v40": "ns"}

    assert floor_head == ["Corner", "Temperature (C)", "Floor tt (V)", "Floor ss (V)",
                          "Floor ff (V)", "Floor sf, n-fast (V)", "Floor fs, p-fast (V)"]
    for row, result in zip(floor_rows, results):
        assert row[2:] == [f"{result.floor[section]:.3f}"
                           for section in ("tt", "ss", "ff", "sf", "fs")]

    # Floors at the study temperatures, 1 mV a degree from 0.182, 0.171, 0.176, 0.205 and
    # 0.214 V at 27 C
    _, study_head, study_rows = tables[3]
    assert study_head == ["Temperature (C)"] + floor_head[2:]
    assert study_rows == [["-40", "0.115", "0.104", "0.109", "0.138", "0.147"],
                          ["27", "0.182", "0.171", "0.176", "0.205", "0.214"],
                          ["125", "0.280", "0.269", "0.274", "0.303", "0.312"]]


def test_sheet_buffer_names_its_function():
    results = [made_up("lekvane__buf_2", corner, drive=2, function="(A)") for corner in CORNERS]
    text = datasheet.sheet(results, RUN)
    assert "buffer (Y = A)" in text.splitlines()[9]


SHEET_REFUSED = [
    pytest.param(lambda r: [], "at least one", id="empty"),
    pytest.param(lambda r: [r[0], made_up("lekvane__inv_4", LOW, 4)], "cells", id="two_cells"),
    pytest.param(lambda r: [r[0], r[0]], "listed twice", id="corner_twice"),
    pytest.param(lambda r: [replace(r[0], floor={"tt": 0.2, "sf": 0.2})], "fs", id="no_fs_floor"),
    pytest.param(lambda r: [r[0], replace(r[1], leakage={"A": 1e-12})], "leakage", id="states"),
]


@pytest.mark.parametrize("change, message", SHEET_REFUSED)
def test_sheet_refuses(change, message):
    results = [made_up("lekvane__inv_1", corner) for corner in CORNERS]
    with pytest.raises(DatasheetError, match=message):
        datasheet.sheet(change(results), RUN)


def test_sheet_refuses_fo4_off_the_tables():
    result = made_up("lekvane__inv_1", TYPICAL)
    big = replace(result, inputs=(Pin("A", 50 * FF, 50 * FF),))
    with pytest.raises(OutsideError):
        datasheet.sheet([big], RUN)


def test_sheet_of_a_generated_slice_at_its_own_supply():
    corner = Corner("tt_025C_0v425", "tt", 0.425, 25.0)
    result = replace(made_up("lekvane__inv_1", TYPICAL), corner=corner)
    text = datasheet.sheet([result], RUN, origin="the Lekvane slice command")
    assert "from the Lekvane slice command. It is placed" in text
    assert re.search(r"^tt_025C_0v425\s+0\.425\s+25\s", text, re.M)
    assert "No floor on this page holds device mismatch" in text


@pytest.mark.parametrize("vdd, text", [(0.425, "0.425"), (0.4, "0.40"), (1.8, "1.80"),
                                       (0.35, "0.35"), (1.951, "1.951")])
def test_sheet_supply_to_the_millivolt(vdd, text):
    assert datasheet._volts(vdd) == text


def test_sheet_write(tmp_path):
    results = [made_up("lekvane__inv_1", corner) for corner in CORNERS]
    path = datasheet.write(results, RUN, tmp_path / "doc" / "datasheets")
    assert path == tmp_path / "doc" / "datasheets" / "lekvane__inv_1.rst"
    assert path.read_text() == datasheet.sheet(results, RUN)


# ----------------------------------------------------------------------------
# Datasheet: pseudo-NMOS page
# ----------------------------------------------------------------------------

SS_LOW = next(corner for corner in CORNERS if corner.name == "ss_025C_0v40")
KEPT   = [TYPICAL, SLOW]
LEFT   = [LeftOut("lekvane__pninv_1", LOW, "sf", 0.425),
          LeftOut("lekvane__pninv_1", SS_LOW, "sf", 0.425)]


@pytest.fixture
def pseudo_page():
    results = [made_up_pseudo(corner) for corner in KEPT]
    return results, datasheet.sheet(results, RUN, left_out=LEFT)


def test_pseudo_sheet_layout(pseudo_page):
    _, text = pseudo_page
    lines = text.splitlines()
    assert lines[5:8] == ["=" * 16, "lekvane__pninv_1", "=" * 16]
    assert "pseudo-NMOS inverter (Y = !A)" in lines[9] and "static current" in lines[9]

    headings = [line for line, under in zip(lines, lines[1:])
                if under and re.fullmatch(r"-+", under) and len(under) == len(line)]
    assert headings == ["1. Pins and area", "2. Timing, energy and leakage", "3. Output levels",
                        "4. Supply floor", "5. Corners not characterised"]
    assert "lowest supply at which both output levels hold" in text
    assert len(re.findall(r"31-stage chain\b", text)) == 1
    assert ("driven by an input edge as slow as the cell's own output transition into that "
            "load. For a pseudo-NMOS cell they are off at every corner, the rise slower and, at "
            "1.80 V and 1.60 V, the fall faster than in a chain of the extracted cell.") in text
    assert "No floor on this page holds device mismatch. With mismatch," in text

    tables = rst_tables(lines)
    assert len(tables) == 6
    for top, _, _ in tables:
        assert lines[top - 1] == "" and lines[top - 2].endswith("."), "table without a sentence"


def test_pseudo_sheet_figures(pseudo_page):
    results, text = pseudo_page
    tables = rst_tables(text.splitlines())
    (_, head, rows), (_, level_head, level_rows) = tables[1:3]
    (_, _, floor_rows), (_, study_head, study_rows), (_, left_head, left_rows) = tables[3:]

    # Leakage with the input low and static current with it high, side by side
    assert head[9:11] == ["Leakage !A (pW)", "Static current A (uA)"]
    assert [row[9:11] for row in rows] == [["3.000", "28.00"], ["3.000", "28.00"]]

    # 40 mV is 2.222 % of 1.8 V and 2.500 % of 1.6 V
    assert level_head == ["Corner", "Supply (V)", "Temperature (C)", "Low level (V)",
                          "Low level (%)", "High level (V)", "High level (%)"]
    assert level_rows == [["tt_025C_1v80", "1.80", "25", "0.04000", "2.222", "1.800", "100.0"],
                          ["ss_n40C_1v60", "1.60", "-40", "0.04000", "2.500", "1.600", "100.0"]]

    assert [row[0] for row in floor_rows] == ["tt_025C_1v80", "ss_n40C_1v60"]
    assert study_head == ["Temperature (C)", "Floor tt (V)", "Floor ss (V)", "Floor ff (V)",
                          "Floor sf, n-fast (V)", "Floor fs, p-fast (V)"]
    assert study_rows == [["-40", "0.183", "0.104", "0.109", "0.358", "0.248"],
                          ["27", "0.250", "0.171", "0.176", "0.425", "0.315"],
                          ["125", "0.348", "0.269", "0.274", "0.523", "0.413"]]

    assert left_head == ["Corner", "Supply (V)", "Temperature (C)", "Section", "Floor (V)"]
    assert left_rows == [["tt_025C_0v40", "0.40", "25", "sf (n-fast)", "0.425"],
                         ["ss_025C_0v40", "0.40", "25", "sf (n-fast)", "0.425"]]


def test_pseudo_sheet_without_corners_left_out():
    results = [made_up_pseudo(corner) for corner in KEPT]
    text = datasheet.sheet(results, RUN)
    assert "Corners not characterised" not in text and "4. Supply floor" in text


PSEUDO_REFUSED = [
    pytest.param(lambda r, left: ([made_up("lekvane__pninv_1", TYPICAL)], left),
                 "cmos cell is never left out", id="cmos_left_out"),
    pytest.param(lambda r, left: (r, [replace(left[0], corner=TYPICAL)]),
                 "characterised or listed twice", id="left_out_and_kept"),
    pytest.param(lambda r, left: (r, [left[0], left[0]]), "listed twice", id="left_out_twice"),
    pytest.param(lambda r, left: (r, [replace(left[0], floor=0.40)]), "does not lie above",
                 id="floor_at_supply"),
    pytest.param(lambda r, left: (r, [replace(left[0], floor=math.nan)]), "does not lie above",
                 id="floor_nan"),
    pytest.param(lambda r, left: (r, [replace(left[0], cell="lekvane__pninv_2")]),
                 "names lekvane__pninv_2", id="other_cell"),
    pytest.param(lambda r, left: (r, [replace(left[0], section="zz")]), "section",
                 id="unknown_section"),
    pytest.param(lambda r, left: ([r[0], replace(r[1], style="cmos")], left), "style",
                 id="styles_differ"),
    pytest.param(lambda r, left: ([r[0], replace(r[1], study_floor=study_floor(0.25, 0.43,
                                                                            0.315))], left),
                 "differ between corners", id="study_floors_differ"),
    pytest.param(lambda r, left: ([replace(r[0], study_floor={})], left), "no supply floor",
                 id="no_study_floor"),
    pytest.param(lambda r, left: ([replace(r[0], levels=Levels(math.nan, 1.8))], left),
                 "output levels", id="level_nan"),
    pytest.param(lambda r, left: ([replace(r[0], levels=Levels(1.8, 0.04))], left),
                 "output levels", id="levels_swapped"),
    pytest.param(lambda r, left: ([replace(r[0], leakage={"!A": 1e-12})], left),
                 "leakage at !A and A", id="no_static_current"),
]


@pytest.mark.parametrize("change, message", PSEUDO_REFUSED)
def test_pseudo_sheet_refuses(change, message):
    results, left = change([made_up_pseudo(corner) for corner in KEPT], LEFT)
    with pytest.raises(DatasheetError, match=message):
        datasheet.sheet(results, RUN, left_out=left)


# Floor 0.401 V against the 0.40 V supply just lies above it
def test_pseudo_sheet_takes_a_floor_just_above_the_supply():
    results = [made_up_pseudo(corner) for corner in KEPT]
    text = datasheet.sheet(results, RUN, left_out=[replace(LEFT[0], floor=0.401)])
    assert "tt_025C_0v40  0.40        25               sf (n-fast)  0.401" in text


# ----------------------------------------------------------------------------
# Library build with a pseudo-NMOS cell left out
# ----------------------------------------------------------------------------

def stand_in_library(monkeypatch, left_out, drop=()):
    from lekvane import build
    from lekvane.cells import make_cell
    from lekvane.characterise import run as characteriser

    cells = [make_cell("inv", 1), make_cell("inv", 1, "pseudo")]
    checks = [make_cell("inv", 3, tracks=9)]
    results = {corner.name: [made_up("lekvane__inv_1", corner),
                             made_up("lekvane__inv_3_t9", corner, drive=3)]
               for corner in CORNERS}
    for corner in KEPT:
        if corner.name not in drop:
            results[corner.name].append(made_up_pseudo(corner))

    def characterise(cells, netlists, schematics, corners, work, pdk_root=None, jobs=None):
        return results, left_out, SimpleNamespace(done=0)

    monkeypatch.setattr(build, "library", lambda: cells)
    monkeypatch.setattr(build, "pitch_checks", lambda: checks)
    monkeypatch.setattr(build, "extract", lambda cells: {
        cell.name: build.EXTRACTED / f"{cell.name}.spice" for cell in cells})
    monkeypatch.setattr(characteriser, "characterise", characterise)
    return build


def test_build_passes_corners_left_out_to_the_datasheet(tmp_path, monkeypatch):
    build = stand_in_library(monkeypatch, LEFT)
    build.build_models(tmp_path)

    for corner in CORNERS:
        top = read_liberty((tmp_path / "lib" / f"lekvane__{corner.name}.lib").read_text())
        cells = [cell.args[0] for cell in top.all("cell")]
        expected = ["lekvane__inv_1"] + (["lekvane__pninv_1"] if corner in KEPT else [])
        assert cells == expected, corner.name

    page = (tmp_path / "datasheets" / "lekvane__pninv_1.rst").read_text()
    assert "5. Corners not characterised" in page
    assert "tt_025C_0v40  0.40        25               sf (n-fast)  0.425" in page
    assert "Corners not characterised" not in (tmp_path / "datasheets"
                                               / "lekvane__inv_1.rst").read_text()
    assert (tmp_path / "verilog" / "lekvane__pninv_1.v").is_file()


def test_build_refuses_a_cell_left_out_of_the_typical_corner(tmp_path, monkeypatch):
    left = [*LEFT, LeftOut("lekvane__pninv_1", TYPICAL, "sf", 1.9)]
    build = stand_in_library(monkeypatch, left, drop=(TYPICAL.name,))
    with pytest.raises(build.ModelsError, match="lekvane__pninv_1 not characterised at "
                                                "tt_025C_1v80"):
        build.build_models(tmp_path)
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# Clock edge match
# ----------------------------------------------------------------------------

def matched(difference: float) -> list[Result]:
    """A buffer whose delays at fanout 4 differ by `difference` of their mean,
    at both corners where the match is stated."""
    fall = 100.0
    rise = fall * (2 + difference) / (2 - difference)
    result = fo4_result("positive_unate", rise=(rise, 0), fall=(fall, 0),
                        rise_slew=(30, 0), fall_slew=(30, 0))
    subthreshold = next(corner for corner in CORNERS if corner.name == "tt_025C_0v40")
    return [result, replace(result, corner=subthreshold)]


def test_edge_match_by_hand():
    rise, fall, difference = datasheet.edge_match(matched(0.10)[0], 4.0)
    assert fall == pytest.approx(100 * PS, rel=1e-6, abs=0)
    assert rise == pytest.approx(100 * 2.1 / 1.9 * PS, rel=1e-6, abs=0)
    assert difference == pytest.approx(0.10, rel=1e-6, abs=0)


@pytest.mark.parametrize("difference", [0.149, -0.149])
def test_match_just_inside_tolerance_is_stated(difference):
    text = "\n".join(datasheet._match_section("lekvane__clkbuf_8", matched(difference), 4.0))
    assert "match within 15 % of their mean" in text
    assert f"{difference * 100:+.1f}" in text


@pytest.mark.parametrize("difference", [0.151, -0.151])
def test_match_just_past_tolerance_is_refused(difference):
    with pytest.raises(DatasheetError, match="beyond the stated 15 %"):
        datasheet._match_section("lekvane__clkbuf_8", matched(difference), 4.0)

