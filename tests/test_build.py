# ----------------------------------------------------------------------------
# test_build.py    Slice command and library build
# ----------------------------------------------------------------------------

import pytest

from lekvane.build import build_library, main
from lekvane.cells import library, pitch_checks

KINDS = {"gds": "gds", "cdl": "cells", "lef": "lef"}


def views(out, name: str) -> dict[str, bool]:
    return {kind: (out / folder / f"{name}.{kind}").is_file() for kind, folder in KINDS.items()}


def slice_command(out, **options) -> list[str]:
    args = {"pitch": "2.72", "drive": "1", **options}
    return ["slice", *(w for key, value in args.items() for w in (f"--{key}", value)),
            "--out", str(out)]


# ----------------------------------------------------------------------------
# Accepted commands
# ----------------------------------------------------------------------------

def test_slice_writes_views(tmp_path):
    assert main(slice_command(tmp_path)) == 0
    assert views(tmp_path, "lekvane__inv_1") == dict.fromkeys(KINDS, True)
    lef = (tmp_path / "lef" / "lekvane__inv_1.lef").read_text()
    assert "CLASS CORE ;" in lef and "SITE unithd ;" in lef


def test_nine_tracks_is_a_block(tmp_path):
    assert main(slice_command(tmp_path, pitch="3.06")) == 0
    assert views(tmp_path, "lekvane__inv_1_t9") == dict.fromkeys(KINDS, True)
    lef = (tmp_path / "lef" / "lekvane__inv_1_t9.lef").read_text()
    assert "CLASS BLOCK ;" in lef and "SITE" not in lef
    assert "SIZE" in lef and "BY 3.060 ;" in lef


def test_pseudo_slice_at_nine_tracks(tmp_path):
    assert main(slice_command(tmp_path, pitch="3.06", drive="5", style="pseudo")) == 0
    assert views(tmp_path, "lekvane__pninv_5_t9") == dict.fromkeys(KINDS, True)
    cdl = (tmp_path / "cells" / "lekvane__pninv_5_t9.cdl").read_text()
    assert " Y VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 m=5" in cdl


def test_same_slice_twice_in_one_process(tmp_path):
    assert main(slice_command(tmp_path / "first")) == 0
    assert main(slice_command(tmp_path / "second")) == 0
    assert all(views(tmp_path / "second", "lekvane__inv_1").values())


def test_library_build(tmp_path):
    build_library(tmp_path)
    for cell in library() + pitch_checks():
        assert views(tmp_path, cell.name) == dict.fromkeys(KINDS, True)


# ----------------------------------------------------------------------------
# Refused commands
# ----------------------------------------------------------------------------

REFUSED = [
    pytest.param({"pitch": "2.70"},      "--pitch",    "2.72",      id="pitch_off_track"),
    pytest.param({"pitch": "2.38"},      "--pitch",    "2.72",      id="pitch_7_tracks"),
    pytest.param({"pitch": "abc"},       "--pitch",    "2.72",      id="pitch_garbled"),
    pytest.param({"drive": "0"},         "--drive",    "1 or more", id="drive_0"),
    pytest.param({"drive": "1.5"},       "--drive",    "1 or more", id="drive_fraction"),
    pytest.param({"drive": "x"},         "--drive",    "1 or more", id="drive_garbled"),
    pytest.param({"style": "nmos"},      "--style",    "cmos",      id="style_unknown"),
    pytest.param({"style": "pseudo", "function": "buf"}, "--function", "inv",
                 id="pseudo_buffer"),
    pytest.param({"function": "nand"},   "--function", "inv",       id="function_unknown"),
]


@pytest.mark.parametrize("options, argument, legal", REFUSED)
def test_refused(tmp_path, capsys, options, argument, legal):
    out = tmp_path / "out"
    assert main(slice_command(out, **options)) == 2
    message = capsys.readouterr().err
    assert argument in message and legal in message
    assert not out.exists() or not any(out.iterdir())


# ----------------------------------------------------------------------------
# Clock buffer and single layouts
# ----------------------------------------------------------------------------

def test_clock_buffer_stages():
    from lekvane.build import match_fanout
    from lekvane.cells import make_cell

    cell = make_cell("clkbuf", 8)
    assert cell.name == "lekvane__clkbuf_8" and cell.logic == "A" and not cell.inverting
    assert [stage.drive for stage in cell.stages] == [2, 8]
    assert [stage.output for stage in cell.stages] == ["mid", "Y"]
    assert match_fanout(cell) == 16
    assert match_fanout(make_cell("buf", 8)) is None
    assert match_fanout(make_cell("inv", 8)) is None


def test_layout_writes_one_gds(tmp_path):
    assert main(["layout", "lekvane__buf_2", "--out", str(tmp_path)]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["lekvane__buf_2.gds"]


def test_layout_refuses_unknown_cell(tmp_path, capsys):
    assert main(["layout", "lekvane__nand_2", "--out", str(tmp_path)]) == 2
    assert "no library cell lekvane__nand_2" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("error", ["DatasheetError", "LibertyError", "VerilogError", "LefError"])
def test_view_error_ends_the_build_with_a_message(monkeypatch, capsys, error):
    from lekvane import build

    kind = next(kind for kind in build.ViewError if kind.__name__ == error)

    def fails(*args, **kwargs):
        raise kind("FO4 point lies outside the tables")

    monkeypatch.setattr(build, "build_library", lambda out: None)
    monkeypatch.setattr(build, "build_models", fails)
    assert main(["library"]) == 1
    assert "lekvane: FO4 point lies outside the tables" in capsys.readouterr().err
