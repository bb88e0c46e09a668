# ----------------------------------------------------------------------------
# test_frame.py    Slice frame against the kit's row conventions
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import astuple
from pathlib import Path

import klayout.db as kdb
import pytest

from lekvane.tech.frame import (FrameError, GRID, MET1_PITCH, SITE_WIDTH, frame,
                                tracks_for, width_for)
from lekvane.tech.gen_layers import pdk_root
from lekvane.tech.rules import RULES

KIT_GDS  = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_TLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
INV      = "sky130_fd_sc_hd__inv_1"
TAP      = "sky130_fd_sc_hd__tapvpwrvgnd_1"

MET1  = (68, 20)
NWELL = (64, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
HVTP  = (78, 44)
LI1_LABEL = (67, 5)


# ----------------------------------------------------------------------------
# Kit reading
# ----------------------------------------------------------------------------

def kit_root() -> Path:
    return pdk_root(os.environ.get("PDK_ROOT") or "/opt/pdk")


def read_kit() -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(kit_root() / KIT_GDS))
    return layout


def boxes(layout: kdb.Layout, cell: str, layer: tuple[int, int]) -> list[tuple[float, ...]]:
    index = layout.find_layer(*layer)
    assert index is not None, f"kit GDS has no layer {layer}"
    region = kdb.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        found.append(tuple(round(v * layout.dbu, 3)
                           for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(found, key=lambda b: b[1])


def on_grid(value: float) -> bool:
    return abs(round(value / GRID) * GRID - value) < 1e-9


def numbers(item) -> list[float]:
    flat = []
    for value in astuple(item):
        flat += list(value) if isinstance(value, tuple) else [value]
    return [float(v) for v in flat] + [item.n_finger_max, item.p_finger_max]


@pytest.fixture(scope="module")
def kit():
    return read_kit()


# ----------------------------------------------------------------------------
# Frame against the kit
# ----------------------------------------------------------------------------

def test_height_is_eight_tracks(kit):
    rails = boxes(kit, INV, MET1)
    assert [(b[1], b[3]) for b in rails] == [(-0.24, 0.24), (2.48, 2.96)]
    centres = [round((b[1] + b[3]) / 2, 3) for b in rails]
    assert frame(8).pitch == pytest.approx(8 * MET1_PITCH) == pytest.approx(2.72)
    assert centres == [0.0, pytest.approx(frame(8).pitch)]
    assert frame(8).rail_width == pytest.approx(rails[0][3] - rails[0][1])


def test_well_edge(kit):
    (well,) = boxes(kit, INV, NWELL)
    assert well[1] == 1.305 == frame(8).well_bottom
    assert -well[0] == pytest.approx(frame(8).well_overhang) == pytest.approx(0.19)
    assert well[3] - frame(8).pitch == pytest.approx(frame(8).well_overhang)


def test_tap_cell_implant_bands(kit):
    nsdm = boxes(kit, TAP, NSDM)
    psdm = boxes(kit, TAP, PSDM)
    assert (nsdm[0][1], nsdm[0][3]) == (-0.19, 0.19)
    assert (psdm[-1][1], psdm[-1][3]) == (2.53, 2.91)
    f = frame(8)
    assert f.nsdm_band_top == pytest.approx(nsdm[0][3])
    assert -f.well_overhang == pytest.approx(nsdm[0][1])
    assert f.psdm_band_bottom == pytest.approx(psdm[-1][1])


def test_device_implants_clear_kit_taps(kit):
    n_tap_bottom = boxes(kit, TAP, NSDM)[-1][1]
    p_tap_top = boxes(kit, TAP, PSDM)[0][3]
    assert (n_tap_bottom, p_tap_top) == (1.395, 0.975)
    f = frame(8)
    assert f.n_implant_top + RULES["nsdm.1"] <= n_tap_bottom + 1e-9
    assert f.p_implant_bottom - RULES["psdm.1"] >= p_tap_top - 1e-9
    assert f.n_tap_implant_bottom == pytest.approx(n_tap_bottom)


def test_hvtp_strip_meets_kit_band(kit):
    f = frame(8)
    for cell in (INV, TAP):
        (band,) = boxes(kit, cell, HVTP)
        assert band[3] == pytest.approx(f.pitch)
        assert band[1] == pytest.approx(f.tap_hvtp_bottom)
    assert f.pitch - f.hvtp_bottom >= RULES["hvtp.1"] - 1e-9
    assert f.hvtp_bottom - f.p_row[1] == pytest.approx(RULES["hvtp.4"] / 2)


def test_signal_track_is_kit_pin_row(kit):
    index = kit.find_layer(*LI1_LABEL)
    rows = {round(shape.text_trans.disp.y * kit.dbu, 3)
            for shape in kit.cell(INV).each_shape(index) if shape.is_text()
            and shape.text_string == "A"}
    assert rows == {frame(8).signal_y}


def test_site_width():
    text = (kit_root() / KIT_TLEF).read_text()
    site = re.search(r"^SITE unithd\s*$(.*?)^END unithd", text, re.M | re.S)
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", site[1])
    assert float(size[1]) == SITE_WIDTH == 0.46
    assert float(size[2]) == pytest.approx(frame(8).pitch)


# ----------------------------------------------------------------------------
# Frame values
# ----------------------------------------------------------------------------

def test_eight_tracks_on_grid():
    assert all(on_grid(v) for v in numbers(frame(8)))


@pytest.mark.parametrize("tracks", [9, 12])
def test_taller_frames(tracks):
    f = frame(tracks)
    assert all(on_grid(v) for v in numbers(f))
    assert f.pitch == pytest.approx(tracks * MET1_PITCH)
    rows = [0, f.nsdm_band_top, f.n_row[0], f.n_row[1], f.n_implant_top,
            f.well_bottom, f.p_row[0], f.p_row[1], f.psdm_band_bottom, f.pitch]
    assert rows == sorted(rows) and len(set(rows)) == len(rows)
    assert f.p_implant_bottom < f.p_row[0] and f.n_implant_top > f.n_row[1]
    assert f.well_bottom - f.n_row[1] >= RULES["diff/tap.9"] - 1e-9
    assert f.p_row[0] - f.well_bottom >= RULES["diff/tap.8"] - 1e-9


@pytest.mark.parametrize("tracks", [7, 8.5, True, "8", None])
def test_bad_tracks_refused(tracks):
    with pytest.raises(FrameError):
        frame(tracks)


# A pitch may lie 1e-6 of a track off the grid, 0.34 pm
@pytest.mark.parametrize("pitch, tracks", [(2.72, 8), (3.06, 9), (8 * MET1_PITCH, 8), (5.44, 16),
                                           (2.72 + 3e-7, 8)])
def test_tracks_of_a_pitch(pitch, tracks):
    assert tracks_for(pitch) == tracks


@pytest.mark.parametrize("pitch, message", [
    pytest.param(2.38,           "is 7 tracks",   id="7_tracks"),
    pytest.param(2.72 + 4e-7,    "whole number",  id="just_off_track"),
    pytest.param(2.70,           "whole number",  id="off_track"),
    pytest.param("2.72",         "number of um",  id="text"),
    pytest.param(True,           "number of um",  id="bool"),
    pytest.param(float("nan"),   "number of um",  id="nan"),
    pytest.param(float("inf"),   "number of um",  id="inf"),
])
def test_bad_pitch_refused(pitch, message):
    with pytest.raises(FrameError, match=message):
        tracks_for(pitch)


@pytest.mark.parametrize("extent, sites", [(0.46, 1), (0.465, 2), (0.455, 1), (1.84, 4)])
def test_width_in_whole_sites(extent, sites):
    assert width_for(extent) == pytest.approx(sites * SITE_WIDTH)
