# ----------------------------------------------------------------------------
# test_tech_rules.py    Rule table against the kit DRC decks
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest
from kit_copy import kit_root

from lekvane.tech import rules
from lekvane.tech.gen_layers import MAGIC_TECH, KitError
from lekvane.tech.rules import RULES, SOURCE, compare_with_kit

KIT_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
DECK     = KIT_ROOT / rules.KLAYOUT_DRC
TECH     = KIT_ROOT / MAGIC_TECH

# Rules the layout code uses
NEEDED = """poly.1a poly.2 poly.4 poly.7 poly.8 difftap.1_a difftap.3 licon.2 licon.3 licon.4 licon.11
licon.14 li.1 li.3 li.5 li.6 ct.1_a ct.2 791_m1.4 m1.5 m1.1 m1.2 m1.6 nsdm.1 nsdm.2 psdm.1 psdm.2
npc.1 npc.2 lvtn.1a lvtn.2 lvtn.3a lvtn.9 hvtp.1 hvtp.2 hvtp.4 nwell.1 nwell.2a diff/tap.8 diff/tap.9
diff/tap.10 diff/tap.11 via.1a_a via.2 via.4a via.5a m2.1 m2.2 m2.4 m2.5 m2.6
licon.5a licon.5c licon.8 licon.8a nsd.5a psd.5a""".split()


# ----------------------------------------------------------------------------
# Independent kit readers
# ----------------------------------------------------------------------------

def deck_values(name: str) -> set[float]:
    """Values after the last colon of the message of every output("name", ...) line."""
    pattern = r"""\s*[^#].*\.output\(["']%s["'],\s*["'](.*)["']\)\s*$""" % re.escape(name)
    found = set()
    for line in DECK.read_text(encoding="utf-8").splitlines():
        match = re.match(pattern, line)
        if match:
            found.add(float(re.search(r"([\d.]+)\s*um", match[1].split(":")[-1])[1]))
    return found


def magic_first_value(name: str) -> float:
    """Value in um of the first Magic drc statement whose message ends in (name)."""
    text = TECH.read_text(encoding="utf-8")
    drc = text[re.search(r"^drc$", text, re.M).end():]
    drc = drc[: re.search(r"^end$", drc, re.M).start()]
    cif = text[re.search(r"^cifoutput$", text, re.M).end():]

    # Drc units of 1 nm (10 nm over 10)
    assert re.search(r"^\s*scalefactor 10\s*$", drc, re.M)
    assert re.search(r"^\s*scalefactor (\d+)\s+nanometers", cif, re.M)[1] == "10"

    for statement in drc.replace("\\\n", " ").splitlines():
        if re.search(r"\(%s\)\"?\s*$" % re.escape(name), statement):
            keyword, *words = statement.split('"')[0].split()
            number = next(int(word) for word in words if word.isdigit())
            return number / 1e6 if keyword == "area" else number / 1000
    raise AssertionError(f"{name} not in the Magic drc section")


def fake_root(tmp_path: Path, deck: str | None, tech: str | None = None) -> Path:
    return kit_root(tmp_path, rules.KLAYOUT_DRC, deck, tech)


# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------

def test_table_is_complete():
    assert set(SOURCE) == set(RULES)
    assert set(SOURCE.values()) <= {"klayout", "magic", "cif"}
    assert not [name for name in NEEDED if name not in RULES]
    assert all(isinstance(value, float) and value > 0 for value in RULES.values())


@pytest.mark.parametrize("name", [name for name in RULES if SOURCE[name] == "klayout"])
def test_klayout_rule(name):
    values = deck_values(name)
    assert len(values) == 1, f"{name}: deck gives {values or 'nothing'}"
    assert abs(values.pop() - RULES[name]) < 1e-9


@pytest.mark.parametrize("name", [name for name in RULES if SOURCE[name] == "magic"])
def test_magic_rule(name):
    assert not deck_values(name), f"{name}: the KLayout deck has it, use it"
    assert abs(magic_first_value(name) - RULES[name]) < 1e-9


def test_cif_grows():
    grows = rules.cif_grows(TECH)
    assert abs(grows["LVTN"] - 0.18) < 1e-9
    assert abs(grows["NPC"] - 0.10) < 1e-9


def test_cif_grows_without_cifoutput_raises(tmp_path):
    tech = TECH.read_text(encoding="utf-8")
    stripped = re.sub(r"^cifoutput\s*$.*?^end\s*$", "", tech, count=1, flags=re.M | re.S)
    assert "cifoutput" not in stripped.split()
    path = tmp_path / "sky130A.tech"
    path.write_text(stripped, encoding="utf-8")
    with pytest.raises(KitError, match="sky130A.tech"):
        rules.cif_grows(path)


# ----------------------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------------------

def test_compare_with_kit_clean():
    assert compare_with_kit(KIT_ROOT) == []


def test_copied_kit_is_clean(tmp_path):
    assert compare_with_kit(fake_root(tmp_path, DECK.read_text(encoding="utf-8"))) == []


@pytest.mark.parametrize("name, old, new", [
    ("poly.2", "min. poly spacing : 0.21um",  "min. poly spacing : 0.215um"),
    ("m1.1",   "min. m1 width : 0.14um",      "min. m1 width : 0.135um"),
    ("li.6",   "min. li area : 0.0561um",     "min. li area : 0.0611um"),
])
def test_changed_deck_value_is_reported(tmp_path, name, old, new):
    deck = DECK.read_text(encoding="utf-8")
    assert deck.count(old) == 1
    found = compare_with_kit(fake_root(tmp_path, deck.replace(old, new)))
    assert len(found) == 1 and found[0].startswith(name + ":"), found


def test_changed_magic_value_is_reported(tmp_path):
    tech = TECH.read_text(encoding="utf-8")
    old = '340 touching_illegal \\\n\t"N-Diffusion spacing to N-well < %d (diff/tap.9)"'
    assert old in tech
    changed = tech.replace(old, old.replace("340", "345"), 1)
    found = compare_with_kit(fake_root(tmp_path, DECK.read_text(encoding="utf-8"), changed))
    assert len(found) == 1 and found[0].startswith("diff/tap.9:"), found


def test_deck_without_rule_is_reported(tmp_path):
    deck = re.sub(r'^.*\.output\("poly\.2".*$', "", DECK.read_text(encoding="utf-8"), flags=re.M)
    expected = [f"poly.2: not in {tmp_path / 'pdk' / rules.KLAYOUT_DRC}"]
    assert compare_with_kit(fake_root(tmp_path, deck)) == expected


@pytest.mark.parametrize("deck", [None, "", "this is not a DRC deck\n"])
def test_missing_or_garbled_deck_raises(tmp_path, deck):
    with pytest.raises(KitError, match="sky130A_mr.drc"):
        compare_with_kit(fake_root(tmp_path, deck))


@pytest.mark.parametrize("tech", ["", "tech\nend\ndrc\n width a 1 \"x (y)\"\nend\n"])
def test_garbled_magic_raises(tmp_path, tech):
    with pytest.raises(KitError, match="sky130A.tech"):
        compare_with_kit(fake_root(tmp_path, DECK.read_text(encoding="utf-8"), tech))


def test_root_without_kit_raises(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        compare_with_kit(tmp_path / "nokit")
