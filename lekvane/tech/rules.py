"""SKY130 design rules the layout uses, in um (um^2 for areas), keyed by the kit's rule names.

Hand-kept.  SOURCE says where each value is checked (`compare_with_kit`, run by the tests):
"klayout" = the text after the last colon of the output() message in
$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc, used wherever that deck has the rule;
"magic" = the first DRC statement of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech whose
message ends in "(NAME)" (values there are in 1 nm: cifoutput scalefactor 10 nm / drc
scalefactor 10).  Where Magic gives several values under one name, the first is the one for
ordinary (non-SRAM, non-SONOS, non-MV) devices; the others are noted below.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from lekvane.tech.gen_layers import KIT, MAGIC_TECH, KitError, kit_text
from lekvane.tech.gen_layers import pdk_root as _kit_root

KLAYOUT_DRC = f"{KIT}/libs.tech/klayout/drc/{KIT}_mr.drc"

_K, _M, _C = "klayout", "magic", "cif"

# Output layer whose first grow in the cifoutput section gives a "cif" rule
CIF_LAYERS = {"lvtn.4b": "LVTN", "npc.poly_contact": "NPC"}
_TABLE: list[tuple[str, float, str]] = [
    # poly
    ("poly.1a", 0.15, _K),        # min poly width
    ("poly.2", 0.21, _K),         # min poly spacing
    ("poly.4", 0.075, _M),        # poly (non-gate) spacing to diffusion
    ("poly.5", 0.055, _M),        # poly (non-gate) spacing to tap
    ("poly.7", 0.25, _M),         # diffusion extension beyond gate
    ("poly.8", 0.13, _M),         # poly endcap beyond gate (0.11 for SRAM core FETs)
    # diff / tap
    ("difftap.1_a", 0.15, _K),    # min diff width (periphery)
    ("difftap.3", 0.27, _K),      # min diff/tap spacing
    ("diff/tap.2", 0.42, _M),     # min transistor width (0.36 in standard cells)
    ("diff/tap.8", 0.18, _M),     # nwell enclosure of p-diffusion
    ("diff/tap.9", 0.34, _M),     # n-diffusion spacing to nwell
    ("diff/tap.10", 0.18, _M),    # nwell enclosure of n-tap
    ("diff/tap.11", 0.13, _M),    # p-tap spacing to nwell
    # licon
    ("licon.2", 0.17, _K),        # min licon spacing
    ("licon.3", 0.17, _K),        # min licon width
    ("licon.4", 0.09, _K),        # licon on diff spacing to npc
    ("licon.5a", 0.04, _M),       # diffusion enclosure of diff contact
    ("licon.5c", 0.06, _M),       # diffusion enclosure of diff contact, in one direction
    ("licon.7", 0.12, _M),        # tap enclosure of tap contact, in one direction
    ("licon.8", 0.05, _M),        # poly enclosure of poly contact
    ("licon.8a", 0.08, _M),       # poly enclosure of poly contact, in one direction
    ("licon.11", 0.055, _M),      # diff contact spacing to gate (0.05 std-cell, 0.04 SRAM, 0.075 SONOS)
    ("licon.14", 0.19, _M),       # poly contact spacing to diffusion
    # li1
    ("li.1", 0.17, _K),           # min li width
    ("li.3", 0.17, _K),           # min li spacing
    ("li.5", 0.08, _K),           # li enclosure of licon on 2 adjacent edges
    ("li.6", 0.0561, _K),         # min li area (um^2)
    # mcon
    ("ct.1_a", 0.17, _K),         # mcon width
    ("ct.2", 0.19, _K),           # min mcon spacing
    # met1
    ("m1.1", 0.14, _K),           # min met1 width
    ("m1.2", 0.14, _K),           # min met1 spacing
    ("791_m1.4", 0.03, _K),       # met1 enclosure of mcon
    ("m1.5", 0.06, _K),           # met1 enclosure of mcon on 2 adjacent edges
    ("m1.6", 0.083, _K),          # min met1 area (um^2)
    # via
    ("via.1a_a", 0.15, _K),       # via width
    ("via.2", 0.17, _K),          # min via spacing
    ("via.4a", 0.055, _K),        # met1 enclosure of 0.15 via
    ("via.5a", 0.085, _K),        # met1 enclosure of 0.15 via on 2 adjacent edges
    # met2
    ("m2.1", 0.14, _K),           # min met2 width
    ("m2.2", 0.14, _K),           # min met2 spacing
    ("m2.4", 0.055, _K),          # met2 enclosure of via
    ("m2.5", 0.085, _K),          # met2 enclosure of via on 2 adjacent edges
    ("m2.6", 0.0676, _K),         # min met2 area (um^2)
    # implants, npc
    ("nsdm.1", 0.38, _K),         # min nsdm spacing
    ("nsdm.2", 0.38, _K),         # min nsdm width
    ("psdm.1", 0.38, _K),         # min psdm spacing
    ("psdm.2", 0.38, _K),         # min psdm width
    ("nsd.5a", 0.125, _M),        # n+ implant at a butted p-diff/n-tap junction (Magic: spacing across it)
    ("nsd.5b", 0.125, _M),
    ("psd.5a", 0.125, _M),        # p+ implant at a butted n-diff/p-tap junction (Magic: spacing across it)
    ("psd.5b", 0.125, _M),
    ("npc.1", 0.27, _K),          # min npc width
    ("npc.2", 0.27, _K),          # min npc spacing
    # threshold implants
    ("lvtn.1a", 0.38, _K),        # min lvtn width
    ("lvtn.2", 0.38, _K),         # min lvtn spacing
    ("lvtn.3a", 0.36, _M),        # lvtn spacing to non-LVT FET
    ("lvtn.9", 0.74, _M),         # lvtn spacing to hvtp
    ("hvtp.1", 0.38, _K),         # min hvtp width
    ("hvtp.2", 0.38, _K),         # min hvtp spacing
    ("hvtp.4", 0.36, _M),         # hvtp spacing to non-HVT pFET
    # nwell
    ("nwell.1", 0.84, _K),        # min nwell width
    ("nwell.2a", 1.27, _K),       # min nwell spacing
    # grown by Magic's GDS output, checked there
    ("lvtn.4b", 0.18, _C),        # lvtn enclosure of an LVT gate
    ("npc.poly_contact", 0.10, _C),  # npc enclosure of a poly contact
]
RULES: dict[str, float] = {n: v for n, v, _ in _TABLE}
SOURCE: dict[str, str] = {n: s for n, _, s in _TABLE}


def klayout_rules(path: str | os.PathLike) -> dict[str, list[float | None]]:
    """Rule name -> value(s) from the deck's output("NAME", "... : VALUEum") lines (None: no value)."""
    rules: dict[str, list[float | None]] = {}
    for line in kit_text(Path(path)).splitlines():
        m = re.search(r"""\.output\(\s*(["'])(.+?)\1\s*,\s*(["'])(.*?)\3\s*\)""", line)
        if m and not line.lstrip().startswith("#"):
            v = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*um(?:²|\^2)?\s*", m[4].rsplit(":", 1)[-1])
            rules.setdefault(m[2], []).append(float(v[1]) if v else None)
    if not rules:
        raise KitError(f"{path}: no .output(\"rule\", \"...\") lines: not a KLayout DRC deck")
    return rules


def magic_rules(path: str | os.PathLike) -> dict[str, list[float]]:
    """Rule name -> values, in file order, from the drc section's width/spacing/surround/
    overhang/extend/edge4way/area statements whose message ends in "(NAME)"."""
    text = kit_text(Path(path))
    cif = re.search(r"^cifoutput\s*$.*?^\s*scalefactor\s+(\d+)\s+nanometers", text, re.M | re.S)
    drc = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.M | re.S)
    scale = drc and re.search(r"^\s*scalefactor\s+(\d+)\s*$", drc[1], re.M)
    if not (cif and drc and scale):
        raise KitError(f"{path}: no cifoutput scalefactor or drc section with a scalefactor: "
                       "not a Magic tech file")
    unit = int(cif[1]) / int(scale[1]) / 1000  # um per drc unit
    rules: dict[str, list[float]] = {}
    for st in re.sub(r"\\\n", " ", drc[1]).splitlines():
        m = re.match(r'\s*(width|spacing|surround|overhang|extend|edge4way|area)\s([^"]*)"([^"]*)"?\s*$', st)
        name = m and re.search(r"\(([^()]+)\)\s*$", m[3])
        num = m and next((int(t) for t in m[2].split() if t.isdigit()), None)
        if name and num is not None:
            rules.setdefault(name[1].strip(), []).append(round(num * unit ** (2 if m[1] == "area" else 1), 9))
    if not rules:
        raise KitError(f"{path}: drc section has no rule statements")
    return rules


def cif_grows(path: str | os.PathLike) -> dict[str, float]:
    """First grow (um) after each `layer NAME` of the first cifoutput style.

    The style's distances are in nanometers when its scalefactor line says so.
    """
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


def compare_with_kit(pdk_root: str | os.PathLike | None = None) -> list[str]:
    """Mismatches between RULES/SOURCE and the kit under pdk_root ($PDK_ROOT by default).

    Raises KitError if a kit file is missing, empty or garbled."""
    root = _kit_root(pdk_root)
    kdeck, mtech = root / KLAYOUT_DRC, root / MAGIC_TECH
    kl, mg = klayout_rules(kdeck), magic_rules(mtech)
    out = [f"{n}: in SOURCE but not in RULES" for n in SOURCE if n not in RULES]
    for name, want in RULES.items():
        src = SOURCE.get(name)
        kvals = {v for v in kl.get(name, []) if v is not None}
        if src == "klayout":
            if name not in kl:
                out.append(f"{name}: not in {kdeck}")
                continue
            if len(kvals) != 1:
                out.append(f"{name}: {kdeck} gives {sorted(kvals) or 'no value'}, not one value")
                continue
            got, where = kvals.pop(), kdeck
        elif src == "magic":
            if kvals:
                out.append(f"{name}: marked magic but {kdeck} has it ({sorted(kvals)})")
            if name not in mg:
                out.append(f"{name}: not in the drc section of {mtech}")
                continue
            got, where = mg[name][0], mtech
        elif src == "cif":
            grows = cif_grows(mtech)
            layer = CIF_LAYERS.get(name)
            if layer not in grows:
                out.append(f"{name}: no first grow of {layer} in the cifoutput section of {mtech}")
                continue
            got, where = grows[layer], mtech
        else:
            out.append(f"{name}: SOURCE is {src!r}, not 'klayout', 'magic' or 'cif'")
            continue
        if abs(got - want) > 1e-9:
            out.append(f"{name}: RULES has {want} but {where} says {got}")
    return out
