# ----------------------------------------------------------------------------
# test_tech_rules.py    Rule table against the kit DRC decks
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest
from kit_copy import kit_root

from lekvane.tech import rules, xsections
from lekvane.tech.gen_layers import MAGIC_TECH, KitError
from lekvane.tech.rules import RULES, SOURCE, compare_with_kit

KIT_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
DECK     = KIT_ROOT / rules.KLAYOUT_DRC
TECH     = KIT_ROOT / MAGIC_TECH

REPO    = Path(__file__).resolve().parents[1]
RULE_IN = re.compile(r'RULES\["([^"]+)"\]')


def rules_named(paths) -> set[str]:
    return {name for path in paths for name in RULE_IN.findall(path.read_text(encoding="utf-8"))}


# Rules the product reads, from its source
READ = (rules_named(path for path in (REPO / "lekvane").rglob("*.py") if path.name != "rules.py")
        | set(xsections.WIDTH_RULE.values()))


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
    assert READ and not [name for name in READ if name not in RULES]
    assert all(isinstance(value, float) and value > 0 for value in RULES.values())


def test_table_holds_only_rules_in_use():
    # Frame tests check values the frame derives from rules, and the frame
    # document cites rules by name
    tests = " ".join(path.read_text(encoding="utf-8") for path in (REPO / "tests").glob("test_*.py")
                     if path.name != Path(__file__).name)
    tested = {name for name in RULES if f'"{name}"' in tests}
    documents = " ".join(path.read_text(encoding="utf-8") for path in (REPO / "doc").rglob("*.rst"))
    cited = {name for name in RULES
             if re.search(r"(?<![\w.])%s(?!\w)" % re.escape(name), documents)}
    assert sorted(set(RULES) - READ - tested - cited) == []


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


@pytest.mark.parametrize("tech", [None, "", "not a tech file\n"])
def test_cif_grows_of_missing_or_garbled_tech_raises(tmp_path, tech):
    path = tmp_path / "sky130A.tech"
    if tech is not None:
        path.write_text(tech, encoding="utf-8")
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
    ("poly.2", "min. poly spacing : 0.21um",                "min. poly spacing : 0.215um"),
    ("m1.1",   "min. m1 width : 0.14um",                    "min. m1 width : 0.135um"),
    ("ct.2",   "min. mcon spacing : 0.19um",                "min. mcon spacing : 0.195um"),
    ("via.5a", "0.15um via of 2 adjacent edges : 0.085um",  "0.15um via of 2 adjacent edges : 0.09um"),
    ("m2.4",   "m2.4 : min. m2 enclosure of via : 0.055um", "m2.4 : min. m2 enclosure of via : 0.06um"),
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
