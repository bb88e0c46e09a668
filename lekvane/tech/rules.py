# ----------------------------------------------------------------------------
# rules.py    Design rule values by kit rule name
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import re
from pathlib import Path

from lekvane.tech.gen_layers import KIT, MAGIC_TECH, KitError, kit_text
from lekvane.tech.gen_layers import pdk_root as find_kit_root

KLAYOUT_DRC = f"{KIT}/libs.tech/klayout/drc/{KIT}_mr.drc"

KLAYOUT = "klayout"
MAGIC   = "magic"
CIF     = "cif"

# Output layer whose first grow gives each CIF rule
CIF_LAYERS = {"lvtn.4b": "LVTN", "npc.poly_contact": "NPC"}


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

# Values are in um (um^2 for areas). A rule is checked against the KLayout
# deck wherever the deck has it, and otherwise against the first Magic drc
# statement whose message ends in its name.
_TABLE: list[tuple[str, float, str]] = [
    # poly
    ("poly.1a",          0.15,   KLAYOUT),   # min poly width
    ("poly.2",           0.21,   KLAYOUT),   # min poly spacing
    ("poly.4",           0.075,  MAGIC),     # poly on field spacing to diffusion
    ("poly.8",           0.13,   MAGIC),     # poly endcap beyond gate (0.11 for SRAM core FETs)
    # diff / tap
    ("difftap.3",        0.27,   KLAYOUT),   # min diff/tap spacing
    ("diff/tap.2",       0.42,   MAGIC),     # min transistor width (0.36 in standard cells)
    ("diff/tap.8",       0.18,   MAGIC),     # nwell enclosure of p-diffusion
    ("diff/tap.9",       0.34,   MAGIC),     # n-diffusion spacing to nwell
    ("diff/tap.10",      0.18,   MAGIC),     # nwell enclosure of n-tap
    # licon
    ("licon.2",          0.17,   KLAYOUT),   # min licon spacing
    ("licon.3",          0.17,   KLAYOUT),   # min licon width
    ("licon.5a",         0.04,   MAGIC),     # diffusion enclosure of diff contact
    ("licon.5c",         0.06,   MAGIC),     # diffusion enclosure of diff contact, in one direction
    ("licon.7",          0.12,   MAGIC),     # tap enclosure of tap contact, in one direction
    ("licon.8",          0.05,   MAGIC),     # poly enclosure of poly contact
    ("licon.8a",         0.08,   MAGIC),     # poly enclosure of poly contact, in one direction
    ("licon.11",         0.055,  MAGIC),     # diff contact spacing to gate (0.05 std-cell, 0.04 SRAM, 0.075 SONOS)
    ("licon.14",         0.19,   MAGIC),     # poly contact spacing to diffusion
    # li1
    ("li.1",             0.17,   KLAYOUT),   # min li width
    ("li.3",             0.17,   KLAYOUT),   # min li spacing
    ("li.5",             0.08,   KLAYOUT),   # li enclosure of licon on 2 adjacent edges
    # mcon
    ("ct.1_a",           0.17,   KLAYOUT),   # mcon width
    ("ct.2",             0.19,   KLAYOUT),   # min mcon spacing
    # met1
    ("m1.1",             0.14,   KLAYOUT),   # min met1 width
    ("m1.2",             0.14,   KLAYOUT),   # min met1 spacing
    ("m1.5",             0.06,   KLAYOUT),   # met1 enclosure of mcon on 2 adjacent edges
    # via
    ("via.1a_a",         0.15,   KLAYOUT),   # min via width
    ("via.1a_b",         0.15,   KLAYOUT),   # max via length
    ("via.4a",           0.055,  KLAYOUT),   # met1 enclosure of via
    ("via.5a",           0.085,  KLAYOUT),   # met1 enclosure of via on 2 adjacent edges
    # met2
    ("m2.1",             0.14,   KLAYOUT),   # min met2 width
    ("m2.4",             0.055,  KLAYOUT),   # met2 enclosure of via
    ("m2.5",             0.085,  KLAYOUT),   # met2 enclosure of via on 2 adjacent edges
    # implants
    ("nsdm.1",           0.38,   KLAYOUT),   # min nsdm spacing
    ("nsdm.2",           0.38,   KLAYOUT),   # min nsdm width
    ("psdm.1",           0.38,   KLAYOUT),   # min psdm spacing
    ("psdm.2",           0.38,   KLAYOUT),   # min psdm width
    ("nsd.5a",           0.125,  MAGIC),     # n+ implant at a butted p-diff/n-tap junction (Magic: spacing across it)
    ("psd.5a",           0.125,  MAGIC),     # p+ implant at a butted n-diff/p-tap junction (Magic: spacing across it)
    # threshold implants
    ("lvtn.1a",          0.38,   KLAYOUT),   # min lvtn width
    ("lvtn.2",           0.38,   KLAYOUT),   # min lvtn spacing
    ("hvtp.1",           0.38,   KLAYOUT),   # min hvtp width
    ("hvtp.2",           0.38,   KLAYOUT),   # min hvtp spacing
    ("hvtp.4",           0.36,   MAGIC),     # hvtp spacing to non-HVT pFET
    # grown by Magic's GDS output, checked there
    ("lvtn.4b",          0.18,   CIF),       # lvtn enclosure of an LVT gate
    ("npc.poly_contact", 0.10,   CIF),       # npc enclosure of a poly contact
]

RULES: dict[str, float] = {name: value for name, value, _ in _TABLE}
SOURCE: dict[str, str] = {name: source for name, _, source in _TABLE}


# ----------------------------------------------------------------------------
# Kit readers
# ----------------------------------------------------------------------------

DECK_OUTPUT   = re.compile(r"""\.output\(\s*(["'])(.+?)\1\s*,\s*(["'])(.*?)\3\s*\)""")
DECK_VALUE    = re.compile(r"\s*(\d+(?:\.\d+)?)\s*um(?:²|\^2)?\s*")
DRC_STATEMENT = re.compile(r'\s*(width|spacing|surround|overhang|extend|edge4way|area)\s([^"]*)"([^"]*)"?\s*$')
MESSAGE_NAME  = re.compile(r"\(([^()]+)\)\s*$")


def klayout_rules(path: str | os.PathLike) -> dict[str, list[float | None]]:
    """Map each output() rule name to the values after the last colon of its messages."""
    rules: dict[str, list[float | None]] = {}
    for line in kit_text(Path(path)).splitlines():
        if line.lstrip().startswith("#"):
            continue
        match = DECK_OUTPUT.search(line)
        if not match:
            continue
        value = DECK_VALUE.fullmatch(match[4].rsplit(":", 1)[-1])
        rules.setdefault(match[2], []).append(float(value[1]) if value else None)
    if not rules:
        raise KitError(f"{path}: no .output(\"rule\", \"...\") lines: not a KLayout DRC deck")
    return rules


def magic_rules(path: str | os.PathLike) -> dict[str, list[float]]:
    """Map each name ending a drc statement message to its values in um, in file order."""
    text = kit_text(Path(path))
    cif = re.search(r"^cifoutput\s*$.*?^\s*scalefactor\s+(\d+)\s+nanometers", text, re.M | re.S)
    drc = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.M | re.S)
    scale = drc and re.search(r"^\s*scalefactor\s+(\d+)\s*$", drc[1], re.M)
    if not (cif and drc and scale):
        raise KitError(f"{path}: no cifoutput scalefactor or drc section with a scalefactor: "
                       "not a Magic tech file")

    # A drc unit is the cifoutput scalefactor (nm) divided by the drc
    # scalefactor, which comes to 1 nm for sky130A.
    unit = int(cif[1]) / int(scale[1]) / 1000

    rules: dict[str, list[float]] = {}
    for statement in re.sub(r"\\\n", " ", drc[1]).splitlines():
        match = DRC_STATEMENT.match(statement)
        if not match:
            continue
        keyword, operands, message = match.groups()
        name = MESSAGE_NAME.search(message)
        number = next((int(word) for word in operands.split() if word.isdigit()), None)
        if name and number is not None:
            power = 2 if keyword == "area" else 1
            rules.setdefault(name[1].strip(), []).append(round(number * unit**power, 9))
    if not rules:
        raise KitError(f"{path}: drc section has no rule statements")
    return rules


def cif_grows(path: str | os.PathLike) -> dict[str, float]:
    """First grow (um) after each layer line of the first cifoutput style."""
    text = kit_text(Path(path))
    body = re.search(r"^cifoutput\s*$.*?^\s*style\s[^\n]*\n(.*?)(?=^\s*style\s|^end\s*$)",
                     text, re.M | re.S)
    if not (body and re.search(r"^\s*scalefactor\s+\d+\s+nanometers", body[1], re.M)):
        raise KitError(f"{path}: no cifoutput style in nanometers: not a Magic tech file")

    grows: dict[str, float] = {}
    layer = None
    for line in body[1].splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        if words[0] == "layer":
            layer = words[1]
        elif words[0] == "grow" and layer is not None:
            grows.setdefault(layer, int(words[1]) / 1000)
            layer = None
    if not grows:
        raise KitError(f"{path}: cifoutput section has no grow statements")
    return grows


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare_with_kit(pdk_root: str | os.PathLike | None = None) -> list[str]:
    """List the mismatches with the kit, raising KitError for a bad kit file."""
    root = find_kit_root(pdk_root)
    deck = root / KLAYOUT_DRC
    tech = root / MAGIC_TECH
    deck_rules = klayout_rules(deck)
    tech_rules = magic_rules(tech)
    problems = [f"{name}: in SOURCE but not in RULES" for name in SOURCE if name not in RULES]

    for name, expected in RULES.items():
        source = SOURCE.get(name)
        deck_values = {value for value in deck_rules.get(name, []) if value is not None}

        if source == KLAYOUT:
            if name not in deck_rules:
                problems.append(f"{name}: not in {deck}")
                continue
            if len(deck_values) != 1:
                problems.append(f"{name}: {deck} gives {sorted(deck_values) or 'no value'}, not one value")
                continue
            found, where = deck_values.pop(), deck

        elif source == MAGIC:
            if deck_values:
                problems.append(f"{name}: marked magic but {deck} has it ({sorted(deck_values)})")
            if name not in tech_rules:
                problems.append(f"{name}: not in the drc section of {tech}")
                continue
            # Magic lists the value for ordinary devices first, ahead of the
            # SRAM, SONOS and MV variants.
            found, where = tech_rules[name][0], tech

        elif source == CIF:
            grows = cif_grows(tech)
            layer = CIF_LAYERS.get(name)
            if layer not in grows:
                problems.append(f"{name}: no first grow of {layer} in the cifoutput section of {tech}")
                continue
            found, where = grows[layer], tech

        else:
            problems.append(f"{name}: SOURCE is {source!r}, not 'klayout', 'magic' or 'cif'")
            continue

        if abs(found - expected) > 1e-9:
            problems.append(f"{name}: RULES has {expected} but {where} says {found}")
    return problems
