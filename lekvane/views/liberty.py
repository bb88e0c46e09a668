# ----------------------------------------------------------------------------
# liberty.py    Liberty library of one corner from characterisation results
# ----------------------------------------------------------------------------

import math
import re
from decimal import Decimal
from pathlib import Path

from lekvane.characterise.model import (DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, Arc, Corner,
                                        Result, Table)
from lekvane.views import banner

# Library units
TIME_UNIT       = "1ns"
VOLTAGE_UNIT    = "1V"
CURRENT_UNIT    = "1mA"
LEAKAGE_UNIT    = "1pW"
RESISTANCE_UNIT = "1kohm"

# Scale from SI to library units
TIME        = 1e9
CAPACITANCE = 1e12
LEAKAGE     = 1e12

# Liberty declares no energy unit. Internal power is read as the capacitance
# unit times the voltage unit squared, which is pJ here.
ENERGY      = 1e12

# Tables: five loads and at least five slews. A pseudo-NMOS cell has more
# slews, and each shape has its own template pair.
GRID            = 5
DELAY_TEMPLATE  = "delay_{slews}x{loads}"
ENERGY_TEMPLATE = "energy_{slews}x{loads}"
DIGITS          = 7

SENSES        = ("positive_unate", "negative_unate", "non_unate")
POWER, GROUND = "VDD", "VSS"
NAME          = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

def number(value: float) -> str:
    """Seven significant digits in plain decimal form, without an exponent."""
    if not math.isfinite(value):
        raise LibertyError(f"{value!r} is not a finite number")
    if value == 0:
        return "0"
    return format(Decimal(format(value, f".{DIGITS}g")), "f")


def _axis(values, scale: float) -> str:
    return '"' + ", ".join(number(value * scale) for value in values) + '"'


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _timing(arc: Arc) -> dict[str, Table]:
    return {"cell_rise": arc.cell_rise, "rise_transition": arc.rise_transition,
            "cell_fall": arc.cell_fall, "fall_transition": arc.fall_transition}


def _energy(arc: Arc) -> dict[str, Table]:
    return {"rise_power": arc.rise_energy, "fall_power": arc.fall_energy}


def _shape(table: Table) -> tuple[int, int]:
    return len(table.slews), len(table.loads)


def _check_table(where: str, table: Table):
    if len(table.slews) < GRID or len(table.loads) != GRID:
        raise LibertyError(f"{where} is {len(table.slews)} by {len(table.loads)}, "
                           f"not {GRID} or more by {GRID}")
    for axis, values in (("slew", table.slews), ("load", table.loads)):
        if values[0] < 0 or any(b <= a for a, b in zip(values, values[1:])):
            raise LibertyError(f"{where} has {axis} axis {values}, which is negative "
                               "or does not rise strictly")


def _check(name: str, corner: Corner, results: list[Result]):
    if not NAME.fullmatch(name):
        raise LibertyError(f"library name {name!r} is not a plain identifier")
    if not results:
        raise LibertyError(f"library {name} has no results")

    seen = set()
    for result in results:
        cell = result.cell

        # Cell
        if not NAME.fullmatch(cell):
            raise LibertyError(f"cell name {cell!r} is not a plain identifier")
        if cell in seen:
            raise LibertyError(f"cell {cell} is listed twice")
        seen.add(cell)
        if result.corner != corner:
            raise LibertyError(f"{cell} was characterised at {result.corner.name}, "
                               f"not at the library's corner {corner.name}")
        if not (math.isfinite(result.area) and result.area > 0):
            raise LibertyError(f"{cell} has area {result.area!r}")
        if not result.leakage:
            raise LibertyError(f"{cell} has no leakage state")
        for when, value in result.leakage.items():
            if not math.isfinite(value):
                raise LibertyError(f"{cell} leakage when {when} is {value!r}")

        # Pins
        pins = [pin.name for pin in result.inputs]
        if len(set(pins)) != len(pins):
            raise LibertyError(f"{cell} lists an input twice: {pins}")
        for pin in result.inputs:
            for edge, value in (("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)):
                if not (math.isfinite(value) and value > 0):
                    raise LibertyError(f"{cell} pin {pin.name} has {edge} capacitance {value!r}, "
                                       "not a positive number")
        if not result.arcs:
            raise LibertyError(f"{cell} has no arc")
        outputs = {arc.output for arc in result.arcs}
        if len(outputs) != 1:
            raise LibertyError(f"{cell} has arcs to {sorted(outputs)}, and one function "
                               "describes one output only")
        if outputs & set(pins) or {POWER, GROUND} & (outputs | set(pins)):
            raise LibertyError(f"{cell} uses a pin name twice or a supply name as a signal")

        # Arcs
        for arc in result.arcs:
            where = f"{cell} arc {arc.related} to {arc.output}"
            if arc.related not in pins:
                raise LibertyError(f"{where}: {arc.related} is not an input")
            if arc.sense not in SENSES:
                raise LibertyError(f"{where}: sense {arc.sense!r} is not one of {SENSES}")
            timing = _timing(arc)
            for kind, table in {**timing, **_energy(arc)}.items():
                _check_table(f"{where} {kind}", table)
            axes = {(table.slews, table.loads) for table in timing.values()}
            if len(axes) != 1:
                raise LibertyError(f"{where}: the axes differ between its timing tables")
        arcs = [(arc.related, arc.output) for arc in result.arcs]
        if len(set(arcs)) != len(arcs):
            raise LibertyError(f"{cell} has two arcs from one input to the output")
        for pin in pins:
            if pin not in {related for related, _ in arcs}:
                raise LibertyError(f"{cell} input {pin} has no arc")


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def _header(name: str, corner: Corner, shapes: list[tuple[int, int]]) -> list[str]:
    comment = banner(f"{name}.lib", f"Liberty of Lekvane slices at {corner.name}",
                     "lekvane.views.liberty from characterisation results", " *")
    if "*/" in comment:
        raise LibertyError("the banner would close its comment early")
    lines = ["/*", *comment.rstrip("\n").split("\n"), " */"]

    # Units and conditions
    lines += [
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        f'    time_unit : "{TIME_UNIT}";',
        f'    voltage_unit : "{VOLTAGE_UNIT}";',
        f'    leakage_power_unit : "{LEAKAGE_UNIT}";',
        f'    current_unit : "{CURRENT_UNIT}";',
        f'    pulling_resistance_unit : "{RESISTANCE_UNIT}";',
        '    capacitive_load_unit (1, "pf");',
        f'    default_operating_conditions : "{corner.name}";',
        f'    operating_conditions ("{corner.name}") {{',
        f"        voltage : {number(corner.vdd)};",
        "        process : 1;",
        f"        temperature : {number(corner.temp)};",
        "    }",
    ]

    # Templates
    for slews, loads in shapes:
        index_1, index_2 = ('"' + ", ".join(str(index + 1) for index in range(count)) + '"'
                            for count in (slews, loads))
        lines += [
            f'    power_lut_template ("{ENERGY_TEMPLATE.format(slews=slews, loads=loads)}") {{',
            '        variable_1 : "input_transition_time";',
            '        variable_2 : "total_output_net_capacitance";',
            f"        index_1 ({index_1});",
            f"        index_2 ({index_2});",
            "    }",
            f'    lu_table_template ("{DELAY_TEMPLATE.format(slews=slews, loads=loads)}") {{',
            '        variable_1 : "input_net_transition";',
            '        variable_2 : "total_output_net_capacitance";',
            f"        index_1 ({index_1});",
            f"        index_2 ({index_2});",
            "    }",
        ]
    lines += [
        f'    voltage_map ("{POWER}", {number(corner.vdd)});',
        f'    voltage_map ("{GROUND}", 0);',
    ]

    # Thresholds and nominal conditions
    delay, low, high = (number(share * 100) for share in (DELAY_THRESHOLD, SLEW_LOW, SLEW_HIGH))
    lines += [
        f"    input_threshold_pct_fall : {delay};",
        f"    input_threshold_pct_rise : {delay};",
        "    nom_process : 1;",
        f"    nom_temperature : {number(corner.temp)};",
        f"    nom_voltage : {number(corner.vdd)};",
        f"    output_threshold_pct_fall : {delay};",
        f"    output_threshold_pct_rise : {delay};",
        "    slew_derate_from_library : 1;",
        f"    slew_lower_threshold_pct_fall : {low};",
        f"    slew_lower_threshold_pct_rise : {low};",
        f"    slew_upper_threshold_pct_fall : {high};",
        f"    slew_upper_threshold_pct_rise : {high};",
    ]
    return lines


def _table(kind: str, template: str, table: Table, scale: float, indent: str) -> list[str]:
    slews, loads = _shape(table)
    template = template.format(slews=slews, loads=loads)
    rows = ['"' + ", ".join(number(value * scale) for value in row) + '"' for row in table.values]
    inner = indent + "    "
    lines = [f'{indent}{kind} ("{template}") {{',
             f"{inner}index_1 ({_axis(table.slews, TIME)});",
             f"{inner}index_2 ({_axis(table.loads, CAPACITANCE)});"]
    for index, row in enumerate(rows):
        opening = f"{inner}values (" if index == 0 else f"{inner}        "
        closing = ");" if index == len(rows) - 1 else ", \\"
        lines.append(opening + row + closing)
    lines.append(f"{indent}}}")
    return lines


def _cell(result: Result) -> list[str]:
    lines = [f'    cell ("{result.cell}") {{']

    # Leakage and area
    for when, value in result.leakage.items():
        lines += ["        leakage_power () {",
                  f"            value : {number(value * LEAKAGE)};",
                  f'            when : "{when}";',
                  "        }"]
    lines += [f"        area : {number(result.area)};",
              f'        cell_footprint : "{result.cell}";',
              f"        cell_leakage_power : {number(result.cell_leakage * LEAKAGE)};"]

    # Supply pins
    for name, kind in ((GROUND, "primary_ground"), (POWER, "primary_power")):
        lines += [f'        pg_pin ("{name}") {{',
                  f'            pg_type : "{kind}";',
                  f'            voltage_name : "{name}";',
                  "        }"]

    # Inputs
    for pin in result.inputs:
        slews = [value for arc in result.arcs if arc.related == pin.name
                 for value in arc.cell_rise.slews]
        lines += [f'        pin ("{pin.name}") {{',
                  f"            capacitance : {number(pin.capacitance * CAPACITANCE)};",
                  '            direction : "input";',
                  f"            fall_capacitance : {number(pin.fall_capacitance * CAPACITANCE)};",
                  f"            max_transition : {number(max(slews) * TIME)};",
                  f'            related_ground_pin : "{GROUND}";',
                  f'            related_power_pin : "{POWER}";',
                  f"            rise_capacitance : {number(pin.rise_capacitance * CAPACITANCE)};",
                  "        }"]

    # Output and internal energy
    output = result.arcs[0].output
    loads = [value for arc in result.arcs for value in arc.cell_rise.loads]
    lines += [f'        pin ("{output}") {{',
              '            direction : "output";',
              f'            function : "{result.function}";']
    for arc in result.arcs:
        lines.append("            internal_power () {")
        for kind, table in _energy(arc).items():
            lines += _table(kind, ENERGY_TEMPLATE, table, ENERGY, " " * 16)
        lines += [f'                related_pin : "{arc.related}";', "            }"]
    lines += [f"            max_capacitance : {number(max(loads) * CAPACITANCE)};",
              f'            related_ground_pin : "{GROUND}";',
              f'            related_power_pin : "{POWER}";']

    # Timing
    for arc in result.arcs:
        lines.append("            timing () {")
        for kind in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
            lines += _table(kind, DELAY_TEMPLATE, _timing(arc)[kind], TIME, " " * 16)
        lines += [f'                related_pin : "{arc.related}";',
                  f'                timing_sense : "{arc.sense}";',
                  '                timing_type : "combinational";',
                  "            }"]
    lines += ["        }", "    }"]
    return lines


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def library(name: str, corner: Corner, results: list[Result]) -> str:
    """Liberty text of the cells characterised at one corner."""
    _check(name, corner, results)
    shapes = sorted({_shape(table) for result in results for arc in result.arcs
                     for table in (*_timing(arc).values(), *_energy(arc).values())})
    lines = _header(name, corner, shapes)
    for result in sorted(results, key=lambda result: result.cell):
        lines += ["", *_cell(result)]
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path: Path, name: str, corner: Corner, results: list[Result]) -> Path:
    """Writes the library to path, which must be NAME.lib to match the banner."""
    path = Path(path)
    if path.name != f"{name}.lib":
        raise LibertyError(f"{path} should be named {name}.lib, as its banner says")
    text = library(name, corner, results)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
