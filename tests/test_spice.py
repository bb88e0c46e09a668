# ----------------------------------------------------------------------------
# test_spice.py    ngspice runner and figure parser
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lekvane import spice
from lekvane.spice import SpiceError

REPORT = Path(__file__).resolve().parents[1] / "doc" / "reports" / "unit_sizing.rst"

PRINTED = """\
Circuit: * probe

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  0.00000e+00
No. of Data Rows : 1
i(vsn) = 8.540627e-10
i(vsp) = 1.093084e-09
tdelay              =  1.230000e-09 targ=  2.010000e-09 trig=  7.800000e-10
Note: Simulation executed from .control section
"""

FAKE_NGSPICE = f"""#!{sys.executable}
import os, pathlib, sys, time
pathlib.Path("called").write_text(" ".join(sys.argv[1:]) + "\\n" + os.environ["OMP_NUM_THREADS"])
time.sleep(float(os.environ.get("FAKE_SLEEP", "0")))
sys.stdout.write(pathlib.Path(os.environ["FAKE_OUTPUT"]).read_text())
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture
def fake(tmp_path, monkeypatch, tool):
    tool("ngspice", FAKE_NGSPICE)
    monkeypatch.setenv("OMP_NUM_THREADS", "8")

    def answer(text, code=0, sleep=0.0):
        output = tmp_path / "answer.txt"
        output.write_text(text)
        monkeypatch.setenv("FAKE_OUTPUT", str(output))
        monkeypatch.setenv("FAKE_EXIT", str(code))
        monkeypatch.setenv("FAKE_SLEEP", str(sleep))

    return answer


def deck(kit, control="set num_threads=1"):
    return ("* test deck\n" + spice.header("tt", 27, kit)
            + "v1 a 0 0.3\n.control\n" + control + "\nop\nprint i(vsn)\n.endc\n.end\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_present():
    figures = spice.read_figures(PRINTED, ["i(vsn)", "I(VSP)", "tdelay"])
    assert figures == {"i(vsn)": 8.540627e-10, "I(VSP)": 1.093084e-09, "tdelay": 1.23e-09}


def test_figure_missing():
    with pytest.raises(SpiceError, match="missing"):
        spice.read_figures(PRINTED, ["i(vsn)", "i(vsq)"])


def test_figure_prefix_is_not_a_match():
    with pytest.raises(SpiceError, match="missing"):
        spice.read_figures("lowgmin_vsn = 1e-9\n", ["vsn"])


@pytest.mark.parametrize("value", ["8.54x-10", "failed", "nan", "inf", ""])
def test_figure_garbled(value):
    with pytest.raises(SpiceError, match="no number"):
        spice.read_figures(f"i(vsn) = {value}\n", ["i(vsn)"])


def test_figure_value_never_taken_from_next_line():
    with pytest.raises(SpiceError, match="no number"):
        spice.read_figures("i(vsn) =\ni(vsp) = 1.0e-09\n", ["i(vsn)"])


def test_figure_twice_with_different_values():
    text = PRINTED + "i(vsn) = 8.540628e-10\n"
    with pytest.raises(SpiceError, match="different values"):
        spice.read_figures(text, ["i(vsn)"])


def test_figure_twice_with_one_value():
    text = PRINTED + "i(vsn) =  8.540627e-10\n"
    assert spice.read_figures(text, ["i(vsn)"]) == {"i(vsn)": 8.540627e-10}


def test_figures_from_empty_output():
    with pytest.raises(SpiceError, match="missing"):
        spice.read_figures("", ["i(vsn)"])


# ----------------------------------------------------------------------------
# Header and kit
# ----------------------------------------------------------------------------

def test_header_lines(kit):
    text = spice.header("sf", -40, kit)
    models = kit / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert text.splitlines() == [f"* section sf of {models}", ".temp -40",
                                 ".option gmin=1e-15 abstol=1e-16"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs", "tt_mm"])
def test_header_corners(kit, corner):
    assert re.match(rf"\* section {corner} of \S+\n\.temp 27\n", spice.header(corner, 27, kit))


def own_models(kit, section):
    models = kit / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.write_text(f"* models\n.lib tt\n{section}\n.endl tt\n.lib ss\n.include ss.spice\n.endl ss\n")
    return models


def test_header_takes_only_its_section(kit):
    models = own_models(kit, ".param corner_factor=1\n.include 'continuous/a.spice'\n"
                             ".include ../b.spice")
    assert spice.header("tt", 27, kit).splitlines()[:4] == [
        f"* section tt of {models}", ".param corner_factor=1",
        f".include {models.parent / 'continuous' / 'a.spice'}",
        f".include {models.parent.parent / 'b.spice'}"]


@pytest.mark.parametrize("line", [".lib other.spice tt", ".option gmin=1e-9", "r1 a 0 1k",
                                  ".include"])
def test_header_refuses_a_section_it_cannot_copy(kit, line):
    own_models(kit, ".param corner_factor=1\n" + line)
    with pytest.raises(SpiceError, match="line 4"):
        spice.header("tt", 27, kit)


def test_header_refuses_a_missing_section(kit):
    own_models(kit, ".param corner_factor=1")
    with pytest.raises(SpiceError, match="no .lib section sf"):
        spice.header("sf", 27, kit)


@pytest.mark.parametrize("corner", ["TT", "typical", "ll", "ss_mm", ""])
def test_header_refuses_unknown_corner(kit, corner):
    with pytest.raises(ValueError, match="corner"):
        spice.header(corner, 27, kit)


def test_header_refuses_high_gmin(kit):
    assert "gmin=1e-16 " in spice.header("tt", 27, kit, gmin=1e-16)
    with pytest.raises(ValueError, match="gmin"):
        spice.header("tt", 27, kit, gmin=1.1e-15)


def test_header_refuses_bad_temperature(kit):
    with pytest.raises(ValueError, match="temperature"):
        spice.header("tt", float("nan"), kit)


def test_nokit_root_fails(tmp_path):
    with pytest.raises(SpiceError, match="model library"):
        spice.models_lib(tmp_path / "nokit")


def test_nokit_from_environment_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="model library"):
        spice.header("tt", 27)


def test_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.models_lib()


# ----------------------------------------------------------------------------
# Runs with a fake ngspice
# ----------------------------------------------------------------------------

def test_run_reads_figures(kit, fake, tmp_path):
    fake(PRINTED)
    folder = tmp_path / "run"
    figures = spice.run(deck(kit), folder, ["i(vsn)"])
    assert figures == {"i(vsn)": 8.540627e-10}
    assert (folder / "deck.sp").read_text() == deck(kit)
    assert (folder / "ngspice.out").read_text() == PRINTED
    assert (folder / "called").read_text() == "-b deck.sp\n1"


def test_run_writes_extra_circuits(kit, fake, tmp_path):
    fake(PRINTED)
    circuit = "* ff\n" + spice.header("ff", 27, kit) + ".end\n"
    spice.run(deck(kit), tmp_path / "run", files={"ff.cir": circuit})
    assert (tmp_path / "run" / "ff.cir").read_text() == circuit


def test_run_nonzero_exit(kit, fake, tmp_path):
    fake(PRINTED, code=1)
    with pytest.raises(SpiceError, match="exited with 1"):
        spice.run(deck(kit), tmp_path / "run", ["i(vsn)"])


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xp dp gp sp vp sky130_fd_pr__pfet_01v9",
    "    Simulation interrupted due to Error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
    "stderr error: no such vector i(vsn)",
])
def test_run_error_line(kit, fake, tmp_path, line):
    fake(PRINTED + line + "\n")
    with pytest.raises(SpiceError):
        spice.run(deck(kit), tmp_path / "run", ["i(vsn)"])


def test_run_missing_figure(kit, fake, tmp_path):
    fake("Warning from checkvalid: vector i(vsn) is not available or has zero length.\n")
    with pytest.raises(SpiceError, match="missing"):
        spice.run(deck(kit), tmp_path / "run", ["i(vsn)"])


def test_run_timeout(kit, fake, tmp_path):
    fake(PRINTED, sleep=5)
    with pytest.raises(SpiceError, match="ran past"):
        spice.run(deck(kit), tmp_path / "run", ["i(vsn)"], timeout=0.5)


def test_run_without_ngspice(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(deck(kit), tmp_path / "run")


@pytest.mark.parametrize("change", [
    (".option gmin=1e-15 abstol=1e-16", ".option abstol=1e-16"),
    (".option gmin=1e-15 abstol=1e-16", ".option gmin=1e-12 abstol=1e-16"),
    (".option gmin=1e-15 abstol=1e-16", ".option gmin=1e-15 abstol=1e-12"),
    ("set num_threads=1", "set num_threads=4"),
])
def test_run_refuses_deck_without_settings(kit, fake, tmp_path, change):
    fake(PRINTED)
    with pytest.raises(ValueError):
        spice.run(deck(kit).replace(*change), tmp_path / "run")
    assert not (tmp_path / "run" / "called").exists()


# ----------------------------------------------------------------------------
# Deck guard
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    ("set num_threads=1", "set num_threads=1\noption gmin=1e-12"),
    ("set num_threads=1", "set num_threads=1\nset abstol=1e-12"),
    ("v1 a 0 0.3", ".option gmin=1e-9\nv1 a 0 0.3"),
    ("v1 a 0 0.3", ".opt gmin=1e-9\nv1 a 0 0.3"),
    ("v1 a 0 0.3", ".options abstol=1e-12\nv1 a 0 0.3"),
])
def test_run_refuses_later_settings(kit, fake, tmp_path, change):
    fake(PRINTED)
    with pytest.raises(ValueError):
        spice.run(deck(kit).replace(*change), tmp_path / "run")
    assert not (tmp_path / "run" / "called").exists()


GOOD = ".option gmin=1e-15 abstol=1e-16"


def guarded(kit, options=GOOD, control="set num_threads=1", title="* test deck"):
    return (f"{title}\n.lib {spice.models_lib(kit)} tt\n{options}\nv1 a 0 0.3\n"
            f".control\n{control}\nop\n.endc\n.end\n")


@pytest.mark.parametrize("options", [
    GOOD,
    ".options gmin=1e-15 abstol=1e-16",
    ".opt gmin=1e-15 abstol=1e-16",
    ".OPTION GMIN = 1E-15 ABSTOL = 1E-16",
    ".option gmin=1f abstol=0.1f",
    ".option abstol=1e-16\n+ gmin=1e-16",
    ".options gmin=1e-9 abstol=1e-16\n.option gmin=1e-15",
    GOOD + "\n* .option gmin=1e-9",
    GOOD + "\n.option reltol=1e-4 $ gmin=1e-9",
])
def test_guard_accepts(kit, tmp_path, options):
    spice.check_deck("deck.sp", guarded(kit, options), tmp_path)


@pytest.mark.parametrize("options", [
    GOOD + "\n.option gmin=1e-9",
    GOOD + "\n.options gmin=1e-9",
    GOOD + "\n.opt gmin=1e-9",
    GOOD + "\n.OPT ABSTOL=1e-12",
    GOOD + "\n+ gmin=1e-10",
    ".option abstol=1e-16\n+ gmin=1e-10",
    ".option gmin=1e-10 abstol=1e-16 gmin=1e-15",
    ".option gmin=2f abstol=1e-16",
    ".option gmin=1.1e-15 abstol=1e-16",
    ".option gmin=1e-15 abstol=1.1e-16",
    ".option gmin=abc abstol=1e-16",
    ".option gmin=0 abstol=1e-16",
    ".option gmin=1e-9 abstol=1e-16 $ gmin=1e-16",
    ".option gmin 1e-15 abstol=1e-16",
])
def test_guard_refuses_deck_options(kit, tmp_path, options):
    with pytest.raises(ValueError):
        spice.check_deck("deck.sp", guarded(kit, options), tmp_path)


@pytest.mark.parametrize("control", [
    "set num_threads=1\noption gmin=1e-12",
    "set num_threads=1\noptions abstol=1e-12",
    "set num_threads=1\nset gmin=1e-12",
    "set num_threads=1\nSET GMIN = 1e-12",
    "set num_threads=1\noption abstol=1e-16 gmin=1e-10",
    "set num_threads=1\nunset gmin",
    "set num_threads=1\nset num_threads=4",
    "option gmin=1e-16",
])
def test_guard_refuses_control_settings(kit, tmp_path, control):
    with pytest.raises(ValueError):
        spice.check_deck("deck.sp", guarded(kit, control=control), tmp_path)


def test_guard_accepts_lower_gmin_in_control(kit, tmp_path):
    deck = guarded(kit, control="set num_threads=1\nop\noption gmin=1e-16")
    spice.check_deck("deck.sp", deck, tmp_path)


def test_guard_skips_title_line(kit, tmp_path):
    deck = guarded(kit, options=".option abstol=1e-16", title=".option gmin=1e-15")
    with pytest.raises(ValueError, match="gmin"):
        spice.check_deck("deck.sp", deck, tmp_path)


def test_guard_follows_includes(kit, tmp_path):
    deck = guarded(kit, GOOD + "\n.include extra.inc")
    spice.check_deck("deck.sp", deck, tmp_path, {"extra.inc": "r1 a 0 1k\n"})
    with pytest.raises(ValueError, match="extra.inc"):
        spice.check_deck("deck.sp", deck, tmp_path, {"extra.inc": ".option gmin=1e-9\n"})
    with pytest.raises(ValueError, match="cannot be read"):
        spice.check_deck("deck.sp", deck, tmp_path)


def test_guard_refuses_an_include_of_itself(kit, tmp_path):
    deck = guarded(kit, GOOD + "\n.include loop.inc")
    with pytest.raises(ValueError, match="inside itself"):
        spice.check_deck("deck.sp", deck, tmp_path, {"loop.inc": ".include loop.inc\n"})


def test_guard_reads_only_the_chosen_lib_section(kit, tmp_path):
    library = (".lib fast\n.option gmin=1e-16\n.endl fast\n"
               ".lib slow\n.option gmin=1e-9\n.endl slow\n")
    (tmp_path / "own.lib").write_text(library)
    spice.check_deck("deck.sp", guarded(kit, GOOD + "\n.lib own.lib fast"), tmp_path)
    with pytest.raises(ValueError, match="gmin"):
        spice.check_deck("deck.sp", guarded(kit, GOOD + "\n.lib own.lib slow"), tmp_path)
    with pytest.raises(ValueError, match="no .lib section"):
        spice.check_deck("deck.sp", guarded(kit, GOOD + "\n.lib own.lib typical"), tmp_path)


def test_guard_checks_sourced_circuits(kit, tmp_path):
    deck = guarded(kit, control="set num_threads=1\nop\nremcirc\nsource ff.cir")
    circuit = "* ff\n" + spice.header("ff", 27, kit) + ".end\n"
    spice.check_deck("deck.sp", deck, tmp_path, {"ff.cir": circuit})
    with pytest.raises(ValueError, match="ff.cir"):
        spice.check_deck("deck.sp", deck, tmp_path,
                         {"ff.cir": circuit + ".option gmin=1e-12\n"})
    with pytest.raises(ValueError, match="cannot be read"):
        spice.check_deck("deck.sp", deck, tmp_path)


@pytest.mark.parametrize("token, value", [
    ("1e-15", 1e-15), ("1f", 1e-15), ("0.1F", 1e-16), ("100a", 1e-16), ("1meg", 1e6),
    ("2.5p", 2.5e-12), ("1e-15s", 1e-15), ("abc", None), ("1e-15x2", None), ("", None),
])
def test_spice_number(token, value):
    result = spice.spice_number(token)
    assert result == pytest.approx(value, rel=1e-6, abs=0) if value is not None else result is None


# ngspice itself on a reverse diode, whose current is gmin times the 1 V across it
GMIN_PROBE = "* gmin probe\nv1 a 0 -1\nd1 a 0 dm\n.model dm d is=1e-20\n{options}\n" \
             ".control\n{control}\nop\nprint i(v1)\n.endc\n.end\n"


# Included files, as each case of the guard against ngspice may use them
INCLUDED = {
    "bad.sp": ".option gmin=1e-12\n",
    "b.sp": ".option gmin=1e-12\n",
    "sub/b.sp": "* nothing\n",
    "sub/a.sp": ".include b.sp\n",
    "own.lib": ".lib fine\n.option gmin=1e-16\n.endl fine\n.lib bad\n.option gmin=1e-12\n.endl bad\n",
}


# Each case is "runs" (accepted, and ngspice keeps the limit), "refused"
# (ngspice goes above it) or "strict" (refused although ngspice keeps it,
# because ngspice keeps the first of two values on one line)
@pytest.mark.ngspice
@pytest.mark.parametrize("options, control, outcome", [
    (GOOD, "set num_threads=1", "runs"),
    (GOOD + "\n.option gmin=1e-9", "set num_threads=1", "refused"),
    (".options gmin=1e-9 abstol=1e-16\n.option gmin=1e-15", "set num_threads=1", "runs"),
    (GOOD + "\n.opt gmin=1e-10", "set num_threads=1", "refused"),
    (".option abstol=1e-16\n+ gmin=1e-11", "set num_threads=1", "refused"),
    (".option gmin=1e-11 abstol=1e-16 gmin=1e-15", "set num_threads=1", "refused"),
    (GOOD + "\n+ gmin=1e-11", "set num_threads=1", "strict"),
    (GOOD + "\n.option gmin=1e-15 gmin=1e-11", "set num_threads=1", "strict"),
    (GOOD, "set num_threads=1\noption gmin=1e-12", "refused"),
    (GOOD, "set num_threads=1\nset gmin=1e-13", "refused"),
    (GOOD + "\n* .option gmin=1e-9", "set num_threads=1", "runs"),
    (GOOD + "\n.incl bad.sp", "set num_threads=1", "refused"),
    (GOOD + "\n.includex bad.sp", "set num_threads=1", "refused"),
    (".include bad.sp\n" + GOOD + "\n.include bad.sp", "set num_threads=1", "refused"),
    (GOOD, "set num_threads=1\n.include bad.sp", "refused"),
    (GOOD + "\n.include sub/a.sp", "set num_threads=1", "refused"),
    (GOOD + "\n.libx own.lib bad", "set num_threads=1", "refused"),
    (GOOD + "\n.lib own.lib fine", "set num_threads=1", "runs"),
])
def test_guard_against_ngspice(tmp_path, options, control, outcome):
    for name, text in INCLUDED.items():
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text(text)
    deck = GMIN_PROBE.format(options=options, control=control)
    (tmp_path / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    used = spice.read_figures(result.stdout, ["i(v1)"])["i(v1)"]
    try:
        spice.check_deck("probe.sp", deck, tmp_path)
        accepted = True
    except ValueError:
        accepted = False
    assert accepted == (outcome == "runs")
    assert (used > spice.GMIN * 1.01) == (outcome == "refused"), used


# ----------------------------------------------------------------------------
# One real run
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_section_against_the_library_statement(tmp_path):
    models = spice.models_lib()
    circuit = [
        "vdd hi 0 0.3",
        "vsn sn 0 0",
        "xn hi hi sn 0 sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15",
        "xp 0 0 hi hi sky130_fd_pr__pfet_01v8 w=0.42 l=0.155",
        ".control", "set num_threads=1", "op", "print i(vsn) i(vdd)", ".endc", ".end"]
    header = spice.header("sf", -40).splitlines()
    by_section = spice.run("\n".join(["* by section"] + header + circuit) + "\n",
                           tmp_path / "section", ["i(vsn)", "i(vdd)"])
    by_statement = spice.run("\n".join(["* by statement", f".lib {models} sf"] + header[-2:]
                                        + circuit) + "\n",
                             tmp_path / "statement", ["i(vsn)", "i(vdd)"])
    assert by_section == by_statement
    assert by_section["i(vsn)"] > 1e-12


@pytest.mark.ngspice
def test_unit_currents_against_lower_gmin(tmp_path):
    text = "\n".join([
        "* nfet_01v8_lvt and pfet_01v8 at 0.3 V",
        spice.header("tt", 27).rstrip(),
        "vdd hi 0 0.3",
        "vgn gn 0 0.3",
        "vgp gp 0 0",
        "vsn sn 0 0",
        "vsp hi sp 0",
        "xn hi gn sn 0 sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15",
        "xp 0 gp sp hi sky130_fd_pr__pfet_01v8 w=0.42 l=0.155",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vsn) i(vsp)",
        "option gmin=1e-16",
        "op",
        "let lown = i(vsn)",
        "let lowp = i(vsp)",
        "print lown lowp",
        ".endc",
        ".end",
    ]) + "\n"
    figures = spice.run(text, tmp_path / "run", ["i(vsn)", "i(vsp)", "lown", "lowp"])
    pull_down, pull_up = figures["i(vsn)"], figures["i(vsp)"]

    assert 0.1e-9 < pull_down < 5e-9 and 0.1e-9 < pull_up < 5e-9
    assert abs(pull_down / figures["lown"] - 1) < 0.01
    assert abs(pull_up / figures["lowp"] - 1) < 0.01

    # Same devices in the unit study, one finger of each
    text = REPORT.read_text()
    pull_down_row = re.search(r"^one finger of 0\.515 um\s+(\S+)", text, re.M)
    lengths = text[text.index("4. Pull-up length"):text.index("5. Minimum-length pull-up")]
    pull_up_row = re.search(r"^0\.155\s+(\S+)", lengths, re.M)
    assert pull_down_row and pull_up_row
    assert abs(pull_down / (float(pull_down_row.group(1)) * 1e-9) - 1) < 0.02
    assert abs(pull_up / (float(pull_up_row.group(1)) * 1e-9) - 1) < 0.02


# ----------------------------------------------------------------------------
# Tables written by wrdata
# ----------------------------------------------------------------------------

WAVE = ("time", "v(a)")


def test_wave_of_rising_times(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-9 0.1\n2e-9 0.2\n")
    table = spice.wrdata_wave(path, WAVE, "wave")
    assert table.shape == (3, 2) and table[2, 1] == 0.2


@pytest.mark.parametrize("text, message", [
    ("time v(b)\n0 0\n1e-9 0.1\n2e-9 0.2\n", "does not name time v\\(a\\)"),
    ("v(a) time\n0 0\n1e-9 0.1\n2e-9 0.2\n", "does not name"),
    ("time v(a)\n0 0\n1e-9\n2e-9 0.2\n", "row 3 holds 1 values"),
    ("time v(a)\n0 0\n1e-9 nan\n2e-9 0.2\n", "not finite"),
    ("time v(a)\n0 0\n2e-9 0.1\n1e-9 0.2\n", "rising times"),
    ("time v(a)\n0 0\n1e-9 0.1\n", "rising times"),
    ("", "is empty"),
])
def test_wave_that_is_garbled_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.wrdata_wave(path, WAVE, "wave")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        spice.wrdata_table(tmp_path / "nokit.txt", WAVE, "table", ValueError)
