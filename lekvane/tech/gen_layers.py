# ----------------------------------------------------------------------------
# gen_layers.py    Layer map generator from the kit lyp
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from lekvane.views import banner

KIT            = "sky130A"
LYP            = f"{KIT}/libs.tech/klayout/tech/{KIT}.lyp"
MAGIC_TECH     = f"{KIT}/libs.tech/magic/{KIT}.tech"
HEADER         = banner("layers.py", "SKY130 layer map",
                        f"lekvane/tech/gen_layers.py from the kit's {KIT}.lyp") + "\n"
DEFAULT_OUTPUT = Path(__file__).with_name("layers.py")
DESCRIPTION    = "Generate lekvane/tech/layers.py from the SKY130 kit's KLayout layer properties."

# Layers the slice generator draws, and met2 of the wire cross-sections
REQUIRED = (
    "nwell.drawing diff.drawing tap.drawing poly.drawing licon1.drawing npc.drawing "
    "nsdm.drawing psdm.drawing lvtn.drawing hvtp.drawing li1.drawing li1.pin li1.label "
    "mcon.drawing met1.drawing met1.pin met1.label met2.drawing met2.label prBoundary.boundary"
).split()

LYP_NAME   = re.compile(r"(\S+) - (\d+)/(\d+)")
LYP_SOURCE = re.compile(r"(\d+)/(\d+)@\d+")
LAYER_NAME = re.compile(r"\w+\.\w+")
CALMA_LINE = re.compile(r"^\s*calma\s+(?:[A-Za-z_]\w*\s+)?(\d+)\s+(\d+)\s*$", re.M)


class KitError(ValueError):
    """A kit file is missing, empty or not in the expected form."""


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def pdk_root(arg: str | os.PathLike | None = None) -> Path:
    root = arg if arg is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("no kit root: set $PDK_ROOT or pass --pdk-root")
    if not Path(root, KIT).is_dir():
        raise KitError(f"kit root {root}: no {KIT}/ directory in it")
    return Path(root)


def kit_text(path: Path) -> str:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"{path}: kit file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read kit file ({error.__class__.__name__}: {error})") from None
    if not text.strip():
        raise KitError(f"{path}: kit file is empty")
    return text


def read_lyp(path: Path) -> dict[str, tuple[int, int]]:
    """Map every layer.purpose entry to its GDS pair, in file order, keeping the first."""
    try:
        root = ET.fromstring(kit_text(path))
    except ET.ParseError as error:
        raise KitError(f"{path}: not a well-formed layer properties file ({error})") from None
    entries = root.findall("properties")
    if root.tag != "layer-properties" or not entries:
        raise KitError(f"{path}: no <layer-properties>/<properties> entries")

    layers: dict[str, tuple[int, int]] = {}
    for i, entry in enumerate(entries, 1):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        name_match = LYP_NAME.fullmatch(name)
        source_match = LYP_SOURCE.fullmatch(source)
        if not name_match or not source_match:
            raise KitError(f"{path}: entry {i}: name {name!r} / source {source!r} "
                           "not of the form 'NAME - N/M' / 'N/M@k'")
        if name_match.group(2, 3) != source_match.group(1, 2):
            raise KitError(f"{path}: entry {i}: name {name!r} disagrees with source {source!r}")

        layer_name = name_match[1]
        if LAYER_NAME.fullmatch(layer_name) and layer_name not in layers:
            layers[layer_name] = (int(name_match[2]), int(name_match[3]))

    missing = [name for name in REQUIRED if name not in layers]
    if missing:
        raise KitError(f"{path}: layers the layout needs are missing: {', '.join(missing)}")
    return layers


def magic_gds_layers(path: Path) -> set[tuple[int, int]]:
    """GDS pairs named by any calma line of the Magic tech file."""
    found = set()
    for match in CALMA_LINE.finditer(kit_text(path)):
        found.add((int(match[1]), int(match[2])))
    if not found:
        raise KitError(f"{path}: no 'calma N M' lines: not a Magic tech file")
    return found


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def render(layers: dict[str, tuple[int, int]]) -> str:
    rows = "".join(f'    "{name}": ({number}, {datatype}),\n'
                   for name, (number, datatype) in layers.items())
    helper = (
        "def layer(name: str) -> tuple[int, int]:\n"
        "    try:\n"
        "        return LAYERS[name]\n"
        "    except KeyError:\n"
        f"        raise KeyError(f\"unknown layer {{name!r}}: not a layer.purpose name of "
        f"the kit's {KIT}.lyp\") from None\n"
    )
    return HEADER + "LAYERS: dict[str, tuple[int, int]] = {\n" + rows + "}\n\n\n" + helper


def generate(root: Path) -> str:
    lyp = root / LYP
    tech = root / MAGIC_TECH
    layers = read_lyp(lyp)
    mapped = magic_gds_layers(tech)
    unmapped = [f"{name} {layers[name]}" for name in REQUIRED if layers[name] not in mapped]
    if unmapped:
        raise KitError(f"{lyp}: GDS layers not mapped by {tech}: {', '.join(unmapped)}")
    return render(layers)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lekvane.tech.gen_layers", description=DESCRIPTION)
    parser.add_argument("output", nargs="?", default=str(DEFAULT_OUTPUT),
                        help="file to write (default: %(default)s)")
    parser.add_argument("--pdk-root", help="kit root holding sky130A/ (default: $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        text = generate(pdk_root(args.pdk_root))
    except KitError as error:
        print(f"gen_layers: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text, encoding="utf-8", newline="\n")
    print(f"gen_layers: wrote {args.output} ({len(text.splitlines())} lines)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
