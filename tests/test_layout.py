# ----------------------------------------------------------------------------
# test_layout.py    Drawn slices against frame, rules and description
# ----------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as kdb
import pytest

from lekvane.cells import Cell, library, make_cell
from lekvane.layout.slice import LayoutError, draw
from lekvane.tech.devices import NFET_LVT
from lekvane.tech.frame import SITE_WIDTH, TAP_REACH, frame
from lekvane.tech.rules import RULES

NM = 1000
CELLS = library()
IDS = [cell.name for cell in CELLS]

# Half the spacing rule each layer keeps from the side edges
EDGE_RULE = {
    "diff.drawing":   "difftap.3",
    "tap.drawing":    "difftap.3",
    "poly.drawing":   "poly.2",
    "li1.drawing":    "li.3",
    "licon1.drawing": "licon.2",
    "mcon.drawing":   "ct.2",
    "met1.drawing":   "m1.2",
}
BANDS = ("nwell.drawing", "nsdm.drawing", "psdm.drawing", "hvtp.drawing")


def nm(value: float) -> int:
    return int(round(value * NM))


def drawn(cell: Cell):
    shapes, width = draw(cell)
    return shapes.merged(), shapes.texts, width, frame(cell.tracks)


def rails(layer: str, width: int, pitch: int, f) -> kdb.Region:
    half = nm(f.rail_width if layer == "met1.drawing" else f.rail_strap_width) // 2
    return kdb.Region([kdb.Box(0, y - half, width, y + half) for y in (0, pitch)])


def gates(regions, f, row: str) -> list[kdb.Box]:
    well = nm(f.well_bottom)
    bottom, top = (-NM, well) if row == "n" else (well, 10 * NM)
    channel = regions["poly.drawing"] & regions["diff.drawing"]
    channel &= kdb.Region(kdb.Box(-NM, bottom, 100 * NM, top))
    return sorted((polygon.bbox() for polygon in channel.each()), key=lambda box: box.left)


def with_stage(cell: Cell, **changes) -> Cell:
    stage = cell.stages[0]
    pull_down = replace(stage.pull_down, **changes.get("pull_down", {}))
    pull_up = replace(stage.pull_up, **changes.get("pull_up", {}))
    return replace(cell, stages=(replace(stage, pull_down=pull_down, pull_up=pull_up),))


# ----------------------------------------------------------------------------
# Unit against the frame
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_unit_fits_finger_limits(cell):
    f = frame(cell.tracks)
    for stage in cell.stages:
        assert stage.pull_down.width <= f.n_finger_max + 1e-9
        assert stage.pull_up.width <= f.p_finger_max + 1e-9
        for device in stage.transistors:
            assert device.width >= RULES["diff/tap.2"] - 1e-9
            assert device.length >= RULES["poly.1a"] - 1e-9


# ----------------------------------------------------------------------------
# Drawn slices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, sites", list(zip(CELLS, [4, 10, 9, 23, 6, 8, 6, 18, 13, 44], strict=True)),
                         ids=IDS)
def test_width_in_sites(cell, sites):
    regions, _, width, f = drawn(cell)
    assert width == sites * nm(SITE_WIDTH)
    assert regions["prBoundary.boundary"].bbox() == kdb.Box(0, 0, width, nm(f.pitch))


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_gates_match_description(cell):
    regions, _, _, f = drawn(cell)
    for row, devices in (("n", [stage.pull_down for stage in cell.stages]),
                         ("p", [stage.pull_up for stage in cell.stages])):
        found = gates(regions, f, row)
        series = [1] * len(devices) if row == "n" else [stage.series for stage in cell.stages]
        assert len(found) == sum(device.fingers * count for device, count in zip(devices, series))
        assert {box.height() for box in found} == {nm(device.width) for device in devices}
        assert {box.width() for box in found} == {nm(device.length) for device in devices}


@pytest.mark.parametrize("cell", [*CELLS, make_cell("inv", 3, tracks=9)],
                         ids=[*IDS, "inv_3_9_tracks"])
def test_on_grid(cell):
    regions, texts, _, _ = drawn(cell)
    step = nm(0.005)
    for layer, region in regions.items():
        for polygon in region.each():
            assert all(p.x % step == 0 and p.y % step == 0 for p in polygon.each_point_hull()), layer
    assert all(x % step == 0 and y % step == 0 for _, _, x, y in texts)


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_clear_of_side_edges(cell):
    regions, _, width, f = drawn(cell)
    pitch = nm(f.pitch)
    for layer, rule in EDGE_RULE.items():
        region = regions[layer]
        if layer in ("li1.drawing", "met1.drawing"):
            region = region - rails(layer, width, pitch, f)
        box = region.bbox()
        half = nm(RULES[rule]) // 2
        assert box.left >= half and box.right <= width - half, layer


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_lvtn(cell):
    regions, _, width, f = drawn(cell)
    lvtn = regions.get("lvtn.drawing", kdb.Region())
    models = {stage.pull_down.model for stage in cell.stages}
    assert len(models) == 1
    if models != {NFET_LVT}:
        assert lvtn.is_empty()
        return
    inset = nm(0.19)
    assert lvtn.bbox().enlarged(inset, inset).inside(kdb.Box(0, 0, width, nm(f.pitch)))
    enclose = nm(0.18)
    for gate in gates(regions, f, "n"):
        assert (kdb.Region(gate.enlarged(enclose, enclose)) - lvtn).is_empty()


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_within_rails(cell):
    regions, _, width, f = drawn(cell)
    top = nm(f.pitch) + nm(0.24)
    for layer, region in regions.items():
        if layer not in BANDS:
            box = region.bbox()
            assert box.bottom >= -nm(0.24) and box.top <= top, layer
            assert box.left >= 0 and box.right <= width, layer


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_pins(cell):
    regions, texts, _, f = drawn(cell)
    assert {"A", "Y", "VDD", "VSS"} <= {label for _, label, _, _ in texts}

    n_row = kdb.Region(kdb.Box(0, 0, 100 * NM, nm(f.well_bottom)))
    contacts = regions["licon1.drawing"] & regions["diff.drawing"] & n_row
    columns = sorted({polygon.bbox().center().x for polygon in contacts.each()})
    signal_y = nm(f.signal_y)
    input_x = signal_contacts(regions, f)[0].center().x
    assert input_x <= columns[0]
    mcons = {polygon.bbox().center().x for polygon in regions["mcon.drawing"].each()
             if polygon.bbox().center().y == signal_y}
    # Split stages add the mcons of their input strap
    if tap_distances(cell)[0] == 1:
        assert mcons == {input_x, columns[-1]}
    else:
        assert {input_x, columns[-1]} < mcons

    labels = {label: (x, y) for layer, label, x, y in texts if layer == "met1.label"}
    assert labels["A"] == (input_x, signal_y)
    assert labels["Y"] == (columns[-1], signal_y)


# ----------------------------------------------------------------------------
# Gate pitch with unequal lengths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n_length, p_length", [(0.15, 0.18), (0.18, 0.15)])
def test_contacts_clear_longer_gate(n_length, p_length):
    cell = with_stage(make_cell("inv", 2),
                      pull_down={"length": n_length, "width": frame(8).n_finger_max},
                      pull_up={"length": p_length})
    regions, _, _, f = drawn(cell)
    contacts = regions["licon1.drawing"] & regions["diff.drawing"]
    for row in ("n", "p"):
        for gate in gates(regions, f, row):
            space = nm(RULES["licon.11"])
            assert (kdb.Region(gate.enlarged(space, 0)) & contacts).is_empty()


# ----------------------------------------------------------------------------
# Descriptions the layout refuses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n_fingers", [1, 3])
def test_finger_ratio_refused(n_fingers):
    cell = with_stage(make_cell("inv", 1), pull_down={"fingers": n_fingers})
    with pytest.raises(LayoutError):
        draw(cell)


@pytest.mark.parametrize("device, extra, fails", [
    ("pull_down", 0.0, False), ("pull_down", 0.005, True),
    ("pull_up", 0.0, False), ("pull_up", 0.005, True),
])
def test_finger_width_limit(device, extra, fails):
    f = frame(8)
    limit = {"pull_down": f.n_finger_max, "pull_up": f.p_finger_max}
    widths = {"pull_down": {"width": f.n_finger_max}, "pull_up": {}}
    widths[device] = {"width": round(limit[device] + extra, 4)}
    cell = with_stage(make_cell("inv", 1), **widths)
    if fails:
        with pytest.raises(LayoutError):
            draw(cell)
    else:
        draw(cell)


def tap_distances(cell) -> tuple[int, float]:
    """Tap columns of a slice and the farthest any diffusion lies from one (um)."""
    shapes, _ = draw(cell)
    regions = shapes.merged()
    taps = sorted((tap.bbox().left, tap.bbox().right) for tap in regions["tap.drawing"].each())
    columns = sorted(set(taps))
    farthest = 0
    for island in regions["diff.drawing"].each():
        box = island.bbox()
        for x in range(box.left, box.right + 1, 50):
            nearest = min(max(left - x, x - right, 0) for left, right in columns)
            farthest = max(farthest, nearest)
    return len(columns), farthest / 1000


@pytest.mark.parametrize("drive, columns", [(16, 1), (17, 2), (40, 3)])
def test_tap_reach(drive, columns):
    count, farthest = tap_distances(make_cell("inv", drive))
    assert count == columns
    assert farthest <= TAP_REACH


def signal_contacts(regions, f) -> list[kdb.Box]:
    """Poly contacts on the signal track, left to right."""
    signal_y = nm(f.signal_y)
    contacts = regions["licon1.drawing"] - regions["diff.drawing"] - regions["tap.drawing"]
    return sorted((polygon.bbox() for polygon in contacts.each()
                   if polygon.bbox().center().y == signal_y), key=lambda box: box.left)


def joined(region: kdb.Region, points: list[kdb.Point]) -> bool:
    return any(all(polygon.inside(point) for point in points) for polygon in region.each())


# Drive 16 fits one run within tap reach, drive 17 is split by an inner tap
@pytest.mark.parametrize("drive, runs", [(16, 1), (17, 2)])
def test_split_stage_strapped_in_metal(drive, runs):
    regions, _, _, f = drawn(make_cell("inv", drive))
    contacts = signal_contacts(regions, f)
    assert len(contacts) == runs

    # Every run's input contact carries an mcon, all on one met1 shape
    centres = [box.center() for box in contacts]
    mcons = regions["mcon.drawing"]
    assert all(any(m.inside(point) for m in mcons.each()) for point in centres)
    assert joined(regions["met1.drawing"], centres)

    # Output bars stop at the tap column and meet in met1 over the drains
    signal_y = nm(f.signal_y)
    bars = [polygon for polygon in regions["li1.drawing"].each()
            if polygon.inside(kdb.Point(centres[0].x + 2 * nm(0.43), signal_y))
            or (runs > 1 and polygon.inside(kdb.Point(centres[1].x + 2 * nm(0.43), signal_y)))]
    assert len({id(bar) for bar in bars}) == len(bars)
    strap_y = signal_y + 2 * nm(0.34)
    straps = [box for box in (polygon.bbox() for polygon in regions["met1.drawing"].each())
              if box.bottom < strap_y < box.top and box.top < nm(f.pitch) - nm(0.24)]
    assert len(straps) == runs - 1


def test_clock_buffer_16_runs_all_strapped():
    cell = make_cell("clkbuf", 16)
    regions, _, _, f = drawn(cell)
    count, farthest = tap_distances(cell)
    assert count == 2 and farthest <= TAP_REACH

    # Stage 0, then the two runs of stage 1 across the inner tap column
    contacts = signal_contacts(regions, f)
    assert len(contacts) == 3
    assert joined(regions["met1.drawing"], [box.center() for box in contacts[1:]])
    assert not joined(regions["met1.drawing"], [box.center() for box in contacts[:2]])


def test_tap_column_between_stages():
    count, farthest = tap_distances(make_cell("buf", 20))
    assert count >= 2 and farthest <= TAP_REACH


# ----------------------------------------------------------------------------
# Pseudo-NMOS load
# ----------------------------------------------------------------------------

PSEUDO = [cell for cell in CELLS if cell.style == "pseudo"]
PSEUDO_IDS = [cell.name for cell in PSEUDO]


def polygon_at(region: kdb.Region, x: int, y: int) -> kdb.Polygon | None:
    point = kdb.Point(x, y)
    return next((polygon for polygon in region.each() if polygon.inside(point)), None)


def test_library_holds_both_pseudo_cells():
    assert PSEUDO_IDS == ["lekvane__pninv_1", "lekvane__pninv_2"]


@pytest.mark.parametrize("cell", PSEUDO, ids=PSEUDO_IDS)
def test_load_gates_apart_from_input(cell):
    regions, _, _, f = drawn(cell)
    poly = regions["poly.drawing"]
    n_gates = gates(regions, f, "n")
    p_gates = gates(regions, f, "p")
    input_poly = polygon_at(poly, n_gates[0].center().x, n_gates[0].center().y)
    load_poly = polygon_at(poly, p_gates[0].center().x, p_gates[0].center().y)
    assert all(input_poly.inside(gate.center()) for gate in n_gates)
    assert all(load_poly.inside(gate.center()) for gate in p_gates)
    assert not any(input_poly.inside(gate.center()) for gate in p_gates)
    assert kdb.Region(input_poly).separation_check(kdb.Region(load_poly), nm(RULES["poly.2"])) \
        .is_empty()


@pytest.mark.parametrize("cell", PSEUDO, ids=PSEUDO_IDS)
def test_load_gate_tied_to_vss(cell):
    regions, texts, width, f = drawn(cell)
    p_gates = gates(regions, f, "p")
    load_poly = kdb.Region(polygon_at(regions["poly.drawing"], p_gates[0].center().x,
                                      p_gates[0].center().y))

    # One poly contact, off the diffusion, in li1 joined to the VSS rail only
    contacts = (regions["licon1.drawing"] & load_poly) - regions["diff.drawing"]
    assert contacts.count() == 1
    centre = contacts.bbox().center()
    li = polygon_at(regions["li1.drawing"], centre.x, centre.y)
    assert li.inside(kdb.Point(width // 2, 0))
    assert not li.inside(kdb.Point(width // 2, nm(f.pitch)))
    labels = {label: kdb.Point(x, y) for layer, label, x, y in texts if layer == "li1.label"}
    assert not li.inside(labels["Y"]) and not li.inside(labels["A"])


@pytest.mark.parametrize("width, fails", [(0.495, False), (0.5, True)])
def test_load_width_against_input_bar(width, fails):
    cell = with_stage(make_cell("inv", 1, "pseudo"), pull_up={"width": width})
    if fails:
        with pytest.raises(LayoutError, match="input's poly bar"):
            draw(cell)
    else:
        draw(cell)
