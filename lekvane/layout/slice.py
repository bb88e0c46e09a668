# ----------------------------------------------------------------------------
# slice.py    Slice layout from a circuit description
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from lekvane.cells import Cell, Stage
from lekvane.tech.frame import Frame, frame as make_frame, SITE_WIDTH, GRID, TAP_REACH
from lekvane.tech.layers import LAYERS
from lekvane.tech.rules import RULES

NM = 1000


def nm(value: float) -> int:
    return int(round(value * NM))


def snap_down(value: int) -> int:
    step = nm(GRID)
    return value // step * step


# ----------------------------------------------------------------------------
# Rule values in nm
# ----------------------------------------------------------------------------

CONTACT = nm(RULES["licon.3"])
CONTACT_SPACE = nm(RULES["licon.2"])
CONTACT_TO_GATE = nm(RULES["licon.11"])
DIFF_ENCLOSE_SIDE = nm(RULES["licon.5a"])
DIFF_ENCLOSE_END = nm(RULES["licon.5c"])
TAP_ENCLOSE_END = nm(RULES["licon.7"])
POLY_ENCLOSE = nm(RULES["licon.8"])
POLY_ENCLOSE_END = nm(RULES["licon.8a"])
NPC_ENCLOSE = nm(RULES["npc.poly_contact"])
POLY_CONTACT_TO_DIFF = nm(RULES["licon.14"])
LI_ENCLOSE_END = nm(RULES["li.5"])
LI_SPACE = nm(RULES["li.3"])
MCON = nm(RULES["ct.1_a"])
MET1_ENCLOSE_END = nm(RULES["m1.5"])
GATE_EXTENSION = nm(RULES["poly.8"])
IMPLANT_ENCLOSE = nm(RULES["nsd.5a"])
LVTN_ENCLOSE = nm(RULES["lvtn.4b"])
DIFF_SPACE = nm(RULES["difftap.3"])

EDGE_CLEARANCE = nm(RULES["difftap.3"]) // 2
STAGE_GAP = DIFF_SPACE + 2 * (CONTACT // 2 + DIFF_ENCLOSE_SIDE)


class LayoutError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Shape collection
# ----------------------------------------------------------------------------

@dataclass
class Shapes:
    regions: dict[str, kdb.Region] = field(default_factory=dict)
    texts: list[tuple[str, str, int, int]] = field(default_factory=list)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.regions.setdefault(layer, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))

    def square(self, layer: str, xc: int, yc: int, size: int) -> None:
        self.box(layer, xc - size // 2, yc - size // 2, xc + size // 2, yc + size // 2)

    def text(self, layer: str, label: str, x: int, y: int) -> None:
        self.texts.append((layer, label, x, y))

    def merged(self) -> dict[str, kdb.Region]:
        return {layer: region.merged() for layer, region in self.regions.items()}


# ----------------------------------------------------------------------------
# Placement of one CMOS stage
# ----------------------------------------------------------------------------

@dataclass
class StagePlan:
    stage: Stage
    columns: list[int]
    gates: list[int]        # left edges
    p_gates: list[int]

    @property
    def input_x(self) -> int:
        return self.columns[0]

    @property
    def last_x(self) -> int:
        return self.columns[-1]


def p_finger_gates(n_gates: int, p_fingers: int) -> list[int]:
    """Gate indices (1-based) that also cross the p-row.

    Pull-up fingers sit on gates 2 and 3 of every group of four, so two
    fingers share a VDD source and each p-diffusion island ends on drains.
    """
    picked = [k for k in range(1, n_gates + 1) if k % 4 in (2, 3)]
    if len(picked) != p_fingers:
        raise LayoutError(
            f"{n_gates} pull-down fingers cannot carry {p_fingers} pull-up fingers")
    return picked


def plan_stage(stage: Stage, first_x: int) -> StagePlan:
    n_gates = stage.pull_down.fingers
    if n_gates != 2 * stage.pull_up.fingers:
        raise LayoutError(
            f"stage {stage.index}: the slice draws two pull-down fingers a pull-up finger")

    # Contacted pitch: contact, the longer gate and two contact-to-gate gaps
    gate = max(nm(stage.pull_down.length), nm(stage.pull_up.length))
    pitch = CONTACT + 2 * CONTACT_TO_GATE + gate
    columns = [first_x + k * pitch for k in range(n_gates + 1)]
    gates = [columns[k] + CONTACT // 2 + CONTACT_TO_GATE for k in range(n_gates)]
    p_gates = p_finger_gates(n_gates, stage.pull_up.fingers)
    return StagePlan(stage, columns, gates, p_gates)


def contact_rows(bottom: int, top: int, enclose: int) -> list[int]:
    """Bottom edges of contacts stacked evenly within a vertical extent."""
    room = top - bottom - 2 * enclose
    count = (room + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE)
    if count < 1:
        raise LayoutError(f"no room for a contact in {top - bottom} nm")
    span = count * CONTACT + (count - 1) * CONTACT_SPACE
    first = bottom + enclose + snap_down((room - span) // 2)
    return [first + i * (CONTACT + CONTACT_SPACE) for i in range(count)]


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------

def draw(cell: Cell, frame: Frame | None = None) -> tuple[Shapes, int]:
    """Shapes of a slice and its width in nm."""
    frame = frame or make_frame(cell.tracks)
    shapes = Shapes()
    pitch = nm(frame.pitch)

    n_bottom = nm(frame.n_row[0])
    p_bottom = nm(frame.p_row[0])
    half_contact = CONTACT // 2
    signal_y = nm(frame.signal_y)

    # Stage placement
    first_x = nm(frame.tap_x[1]) + DIFF_SPACE + DIFF_ENCLOSE_SIDE + half_contact
    plans = []
    for stage in cell.stages:
        plan = plan_stage(stage, first_x)
        plans.append(plan)
        first_x = plan.last_x + STAGE_GAP

    # One tap column serves the slice, so its reach bounds the drive
    far_diffusion = plans[-1].last_x + half_contact + DIFF_ENCLOSE_SIDE
    reach = far_diffusion - nm(frame.tap_x[1])
    if reach > nm(TAP_REACH):
        raise LayoutError(
            f"{cell.name}: diffusion lies {reach / NM:.2f} um from the tap column, "
            f"more than the {TAP_REACH:g} um latch-up reach of a single tap column")

    extent = far_diffusion + EDGE_CLEARANCE
    site = nm(SITE_WIDTH)
    width = -(-extent // site) * site

    # Device rows
    for plan in plans:
        n_width = nm(plan.stage.pull_down.width)
        p_width = nm(plan.stage.pull_up.width)
        if n_width > nm(frame.n_finger_max):
            raise LayoutError(f"pull-down finger {n_width} nm exceeds the n-row")
        if p_width > nm(frame.p_finger_max):
            raise LayoutError(f"pull-up finger {p_width} nm exceeds the p-row")
        draw_stage(shapes, frame, plan, n_bottom, n_bottom + n_width, p_bottom, p_bottom + p_width)

    # Inner nodes and output
    for index, plan in enumerate(plans):
        output_left = plan.columns[1] - half_contact
        if index + 1 < len(plans):
            output_right = plans[index + 1].input_x + half_contact
        else:
            output_right = plan.last_x + half_contact
        shapes.box("li1.drawing", output_left, signal_y - half_contact,
                   output_right, signal_y + half_contact)
        if index + 1 < len(plans):
            shapes.text("li1.label", plan.stage.output, plan.columns[1], signal_y)

    draw_taps(shapes, frame)
    draw_rails(shapes, frame, width)
    draw_wells_and_implants(shapes, frame, width, plans)
    draw_pins(shapes, frame, plans)

    shapes.box("prBoundary.boundary", 0, 0, width, pitch)
    return shapes, width


def draw_stage(shapes: Shapes, frame: Frame, plan: StagePlan,
               n_bottom: int, n_top: int, p_bottom: int, p_top: int) -> None:
    half_contact = CONTACT // 2
    gate_length = nm(plan.stage.pull_down.length)
    p_gate_length = nm(plan.stage.pull_up.length)
    columns = plan.columns
    diff_margin = half_contact + DIFF_ENCLOSE_SIDE

    # n-diffusion and its contacts
    shapes.box("diff.drawing", columns[0] - diff_margin, n_bottom,
               columns[-1] + diff_margin, n_top)
    n_contacts = contact_rows(n_bottom, n_top, DIFF_ENCLOSE_END)
    for x in columns:
        for y in n_contacts:
            shapes.box("licon1.drawing", x - half_contact, y, x + half_contact, y + CONTACT)
    n_li_top = n_contacts[-1] + CONTACT + LI_ENCLOSE_END

    # p-diffusion islands, one for each pair of pull-up gates
    p_contacts = contact_rows(p_bottom, p_top, DIFF_ENCLOSE_END)
    p_li_top = p_contacts[-1] + CONTACT + LI_ENCLOSE_END
    p_li_bottom = p_contacts[0] - LI_ENCLOSE_END
    islands: list[list[int]] = []
    for k in plan.p_gates:
        if islands and islands[-1][-1] == k - 1:
            islands[-1].append(k)
        else:
            islands.append([k])
    p_columns: dict[int, str] = {}
    for island in islands:
        left = island[0] - 1
        right = island[-1]
        shapes.box("diff.drawing", columns[left] - diff_margin, p_bottom,
                   columns[right] + diff_margin, p_top)
        for column in range(left, right + 1):
            p_columns[column] = "VDD" if column % 4 == 2 else plan.stage.output
            for y in p_contacts:
                x = columns[column]
                shapes.box("licon1.drawing", x - half_contact, y, x + half_contact, y + CONTACT)

    # Column wiring in li1
    rail_strap = nm(frame.rail_strap_width) // 2
    signal_y = nm(frame.signal_y)
    for column, x in enumerate(columns):
        left, right = x - half_contact, x + half_contact
        if column % 2 == 0:
            shapes.box("li1.drawing", left, -rail_strap, right, n_li_top)
        else:
            # Drains take li1 wide enough to enclose the contacts at the
            # sides, so it can stop at the lowest contact, clear of the strap.
            shapes.box("li1.drawing", x - half_contact - LI_ENCLOSE_END, n_contacts[0],
                       x + half_contact + LI_ENCLOSE_END, n_li_top)
            shapes.box("li1.drawing", left, n_contacts[0], right, signal_y + half_contact)
        kind = p_columns.get(column)
        if kind == "VDD":
            shapes.box("li1.drawing", left, p_li_bottom, right, nm(frame.pitch) + rail_strap)
        elif kind is not None:
            shapes.box("li1.drawing", left, signal_y - half_contact, right, p_li_top)

    # Gates, joined by a poly bar between the rows
    contact_bottom = signal_y - half_contact
    contact_top = contact_bottom + CONTACT
    bar_bottom = contact_bottom - POLY_ENCLOSE
    bar_top = contact_top + POLY_ENCLOSE
    if (contact_bottom - POLY_CONTACT_TO_DIFF < n_top
            or contact_top + POLY_CONTACT_TO_DIFF > p_bottom
            or contact_bottom - LI_ENCLOSE_END - LI_SPACE < n_li_top
            or contact_top + LI_SPACE > p_li_bottom):
        raise LayoutError("no room for the input contact and output bar between the rows")
    for k, x in enumerate(plan.gates, start=1):
        shapes.box("poly.drawing", x, n_bottom - GATE_EXTENSION, x + gate_length, bar_top)
        if k in plan.p_gates:
            shapes.box("poly.drawing", x, bar_bottom, x + p_gate_length, p_top + GATE_EXTENSION)
    input_x = plan.input_x
    pad_left = input_x - half_contact - POLY_ENCLOSE_END
    shapes.box("poly.drawing", pad_left, bar_bottom, plan.gates[-1] + gate_length, bar_top)
    shapes.box("licon1.drawing", input_x - half_contact, contact_bottom,
               input_x + half_contact, contact_top)
    shapes.box("npc.drawing", input_x - half_contact - NPC_ENCLOSE, contact_bottom - NPC_ENCLOSE,
               input_x + half_contact + NPC_ENCLOSE, contact_top + NPC_ENCLOSE)
    shapes.box("li1.drawing", input_x - half_contact, contact_bottom - LI_ENCLOSE_END,
               input_x + half_contact, contact_top + LI_ENCLOSE_END)

    # lvtn over the pull-down gates
    lvtn_left = plan.gates[0] - LVTN_ENCLOSE
    lvtn_right = plan.gates[-1] + gate_length + LVTN_ENCLOSE
    shapes.box("lvtn.drawing", lvtn_left, n_bottom - LVTN_ENCLOSE,
               lvtn_right, n_top + LVTN_ENCLOSE)


def draw_taps(shapes: Shapes, frame: Frame) -> None:
    half_contact = CONTACT // 2
    left, right = (nm(v) for v in frame.tap_x)
    x = (left + right) // 2
    rail_strap = nm(frame.rail_strap_width) // 2
    pitch = nm(frame.pitch)

    # p-tap in the n-row
    bottom, top = (nm(v) for v in frame.p_tap)
    shapes.box("tap.drawing", x - half_contact, bottom, x + half_contact, top)
    contacts = contact_rows(bottom, top, TAP_ENCLOSE_END)
    for y in contacts:
        shapes.box("licon1.drawing", x - half_contact, y, x + half_contact, y + CONTACT)
    shapes.box("li1.drawing", x - half_contact, -rail_strap,
               x + half_contact, contacts[-1] + CONTACT + LI_ENCLOSE_END)

    # n-tap in the p-row
    bottom, top = (nm(v) for v in frame.n_tap)
    shapes.box("tap.drawing", x - half_contact, bottom, x + half_contact, top)
    contacts = contact_rows(bottom, top, TAP_ENCLOSE_END)
    for y in contacts:
        shapes.box("licon1.drawing", x - half_contact, y, x + half_contact, y + CONTACT)
    shapes.box("li1.drawing", x - half_contact, contacts[0] - LI_ENCLOSE_END,
               x + half_contact, pitch + rail_strap)


def draw_rails(shapes: Shapes, frame: Frame, width: int) -> None:
    pitch = nm(frame.pitch)
    rail = nm(frame.rail_width) // 2
    strap = nm(frame.rail_strap_width) // 2
    site = nm(SITE_WIDTH)
    for y, net in ((0, "VSS"), (pitch, "VDD")):
        shapes.box("li1.drawing", 0, y - strap, width, y + strap)
        shapes.box("met1.drawing", 0, y - rail, width, y + rail)
        shapes.box("met1.pin", 0, y - rail, width, y + rail)
        for i in range(width // site):
            shapes.square("mcon.drawing", i * site + site // 2, y, MCON)
        shapes.text("met1.label", net, site // 2, y)


def draw_wells_and_implants(shapes: Shapes, frame: Frame, width: int,
                            plans: list[StagePlan]) -> None:
    pitch = nm(frame.pitch)
    overhang = nm(frame.well_overhang)
    tap_edge = nm(frame.tap_implant_edge)

    shapes.box("nwell.drawing", -overhang, nm(frame.well_bottom), width + overhang, pitch + overhang)

    # Edge bands, as painted by the kit's cells
    shapes.box("nsdm.drawing", 0, -overhang, width, nm(frame.nsdm_band_top))
    shapes.box("psdm.drawing", 0, nm(frame.psdm_band_bottom), width, pitch + overhang)

    # Tap column implants
    shapes.box("psdm.drawing", 0, nm(frame.nsdm_band_top), tap_edge, nm(frame.p_tap[1]) + IMPLANT_ENCLOSE)
    shapes.box("nsdm.drawing", 0, nm(frame.n_tap_implant_bottom), tap_edge, nm(frame.psdm_band_bottom))

    # hvtp along the top edge and over the tap column, as the kit paints it
    shapes.box("hvtp.drawing", 0, nm(frame.hvtp_bottom), width, pitch)
    shapes.box("hvtp.drawing", 0, nm(frame.tap_hvtp_bottom), nm(frame.tap_width), pitch)

    # Device implants
    shapes.box("nsdm.drawing", tap_edge, -overhang, width, nm(frame.n_implant_top))
    shapes.box("psdm.drawing", tap_edge, nm(frame.p_implant_bottom), width, pitch + overhang)

    # One lvtn region across all stages, held clear of the side edges
    lvtn = shapes.regions.pop("lvtn.drawing", kdb.Region()).merged()
    if not lvtn.is_empty():
        box = lvtn.bbox()
        inset = nm(frame.lvtn_inset)
        shapes.box("lvtn.drawing", max(box.left, inset), box.bottom,
                   min(box.right, width - inset), box.top)


def draw_pins(shapes: Shapes, frame: Frame, plans: list[StagePlan]) -> None:
    signal_y = nm(frame.signal_y)
    half_contact = CONTACT // 2
    pad = MCON // 2 + MET1_ENCLOSE_END
    for net, x in (("A", plans[0].input_x), ("Y", plans[-1].last_x)):
        shapes.square("mcon.drawing", x, signal_y, MCON)
        shapes.box("met1.drawing", x - pad, signal_y - pad, x + pad, signal_y + pad)
        shapes.box("met1.pin", x - pad, signal_y - pad, x + pad, signal_y + pad)
        shapes.box("li1.pin", x - half_contact, signal_y - half_contact,
                   x + half_contact, signal_y + half_contact)
        shapes.text("li1.label", net, x, signal_y)
        shapes.text("met1.label", net, x, signal_y)
