# ----------------------------------------------------------------------------
# slice.py    Slice layout from a circuit description
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from lekvane.cells import Cell, Stage
from lekvane.tech.devices import NFET_LVT
from lekvane.tech.frame import (Frame, frame as make_frame, width_for, GRID, MET1_PITCH,
                                 SITE_WIDTH, TAP_REACH)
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
MET1_SPACE = nm(RULES["m1.2"])
GATE_EXTENSION = nm(RULES["poly.8"])
POLY_WIDTH = nm(RULES["poly.1a"])
POLY_SPACE = nm(RULES["poly.2"])
POLY_TO_DIFF = nm(RULES["poly.4"])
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

    def region(self, layer: str, region: kdb.Region) -> None:
        self.regions.setdefault(layer, kdb.Region()).insert(region)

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
    """One run of a stage's fingers on a single diffusion, between taps."""

    stage: Stage
    columns: list[int]
    gates: list[int]        # left edges
    p_gates: list[int]
    has_input: bool
    input_x: int            # input contact, on the first column unless a wider load moves it
    load: "LoadPlan | None" = None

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


def column_pitch(stage: Stage) -> int:
    """Contact, the longer gate crossing the n-row and two contact-to-gate gaps.

    A pseudo-NMOS load sits in the p-row on gates of its own, so only the
    pull-down sets the pitch of its stage.
    """
    if stage.style == "cmos" and stage.pull_down.fingers != 2 * stage.pull_up.fingers:
        raise LayoutError(
            f"stage {stage.index}: a CMOS stage draws two pull-down fingers a pull-up finger")
    gate = nm(stage.pull_down.length)
    if stage.style == "cmos":
        gate = max(gate, nm(stage.pull_up.length))
    return CONTACT + 2 * CONTACT_TO_GATE + gate


def plan_stage(stage: Stage, first_x: int, units: int, has_input: bool) -> StagePlan:
    pitch = column_pitch(stage)
    n_gates = 2 * units
    columns = [first_x + k * pitch for k in range(n_gates + 1)]
    gates = [columns[k] + CONTACT // 2 + CONTACT_TO_GATE for k in range(n_gates)]
    p_gates = p_finger_gates(n_gates, units)
    return StagePlan(stage, columns, gates, p_gates, has_input, first_x)


# ----------------------------------------------------------------------------
# Placement of a pseudo-NMOS stage
# ----------------------------------------------------------------------------

@dataclass
class LoadPlan:
    """Load stacks in the p-row over their pull-down, output column at the right."""

    stage: Stage
    columns: list[int]       # contacted, right to left
    gates: list[int]         # left edges, right to left
    contact_x: int           # gate contact in the gap between the rows

    def is_output(self, k: int) -> bool:
        return k % 2 == 0

    @property
    def output_columns(self) -> list[int]:
        return [x for k, x in enumerate(self.columns) if self.is_output(k)]

    @property
    def right(self) -> int:
        """Least extent of the slice that holds the gate contact's poly pad."""
        return self.contact_x + CONTACT // 2 + POLY_ENCLOSE + POLY_SPACE // 2


def stack_pitch(stage: Stage) -> int:
    """Distance between the contacted columns at the two ends of one load stack.

    The inner nodes of a stack take no contact, so its gates lie at the poly
    spacing.
    """
    series = stage.series
    return (CONTACT + 2 * CONTACT_TO_GATE + series * nm(stage.pull_up.length)
            + (series - 1) * POLY_SPACE)


def unit_fingers(stage: Stage) -> int:
    """Pull-down fingers under one load stack."""
    fingers, stacks = stage.pull_down.fingers, stage.pull_up.fingers
    if fingers % stacks:
        raise LayoutError(f"stage {stage.index}: {fingers} pull-down fingers do not share "
                          f"evenly among {stacks} load stacks")
    return fingers // stacks


def plan_pseudo(stage: Stage, first_x: int, units: int) -> StagePlan:
    """Pull-down and load of a run of a pseudo-NMOS stage, right ends on one column.

    The input contact stays on the first column. Where the load is the wider
    of the two, the pull-down moves right under the load's right end, so the
    run takes the load's width. A load that ends on an output column on the
    left keeps that column's li1 clear of the input pad.
    """
    pitch = column_pitch(stage)
    n_gates = unit_fingers(stage) * units
    load_span = units * stack_pitch(stage)
    if units % 2 == 0:
        load_span += CONTACT + LI_SPACE
    right = first_x + max(n_gates * pitch, load_span)
    columns = [right - (n_gates - k) * pitch for k in range(n_gates + 1)]
    gates = [columns[k] + CONTACT // 2 + CONTACT_TO_GATE for k in range(n_gates)]
    plan = StagePlan(stage, columns, gates, [], True, first_x)
    plan.load = plan_load(plan, units)
    return plan


def plan_load(plan: StagePlan, units: int) -> LoadPlan:
    """Columns and gates of the load, the rightmost column on the pull-down's last.

    The load's gates meet in a poly bar above its diffusion, and a poly strip
    beyond its right end carries them down to a contact in the gap, clear of
    the input's poly bar and of the output bar in li1.
    """
    stage = plan.stage
    half_contact = CONTACT // 2
    length = nm(stage.pull_up.length)
    right = plan.last_x
    columns = [right - k * stack_pitch(stage) for k in range(units + 1)]
    gates = []
    for x in columns[:-1]:
        first = x - half_contact - CONTACT_TO_GATE - length
        gates += [first - k * (length + POLY_SPACE) for k in range(stage.series)]

    # A drain in the last pull-down column has li1 widened at its sides
    drain_side = LI_ENCLOSE_END if (len(plan.columns) - 1) % 2 else 0
    contact_x = right + 2 * half_contact + drain_side + LI_SPACE
    return LoadPlan(stage, columns, gates, contact_x)


def pseudo_units(stage: Stage, first_x: int, remaining: int, reach_end: int) -> int:
    """Most units of drive of a pseudo-NMOS run that end within tap reach."""
    margin = CONTACT // 2 + DIFF_ENCLOSE_SIDE
    for units in range(remaining, 0, -1):
        plan = plan_pseudo(stage, first_x, units)
        if max(plan.last_x + margin, plan.load.right) <= reach_end:
            return units
    return 0


def pseudo_misfit(cell: Cell, stage: Stage, first_x: int, reach_end: int) -> str:
    pull_down = column_pitch(stage) * unit_fingers(stage)
    return (f"{cell.name}: one unit of the pseudo-NMOS stage, {pull_down / NM:g} um of "
            f"pull-down under a load stack of {stage.series} fingers in series "
            f"{stack_pitch(stage) / NM:g} um long, does not fit the "
            f"{(reach_end - first_x) / NM:g} um within tap reach")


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

def place(cell: Cell, frame: Frame | None = None) -> tuple[list[StagePlan], list[int]]:
    """Runs of every stage and the left edges of the tap columns."""
    frame = frame or make_frame(cell.tracks)
    half_contact = CONTACT // 2
    diff_margin = half_contact + DIFF_ENCLOSE_SIDE

    # Stage placement, with a tap column inserted wherever the next
    # diffusion would lie beyond the latch-up reach of the last one
    tap_lefts = [nm(frame.tap_x[0])]
    reach_end = nm(frame.tap_x[1]) + nm(TAP_REACH)
    first_x = nm(frame.tap_x[1]) + DIFF_SPACE + diff_margin
    plans: list[StagePlan] = []
    for stage in cell.stages:
        if stage.style == "pseudo" and stage is not cell.stages[-1]:
            raise LayoutError(f"{cell.name}: the load's gate contact and npc lie right of "
                              "its stage, so a pseudo-NMOS stage must be the last")
        pitch_x = column_pitch(stage)
        remaining = stage.pull_up.fingers
        has_input = True
        while remaining:
            fresh = not plans or plans[-1].last_x < tap_lefts[-1]

            # The load's gate contact lies right of its run, so every run of a
            # pseudo-NMOS stage after the first starts past a tap column.
            if stage.style == "pseudo":
                after_load = not fresh and plans[-1].load is not None
                units = 0 if after_load else pseudo_units(stage, first_x, remaining, reach_end)
            else:
                units = min(remaining, (reach_end - first_x - diff_margin) // (2 * pitch_x))
            if units < 1:
                if fresh and stage.style == "pseudo":
                    raise LayoutError(pseudo_misfit(cell, stage, first_x, reach_end))
                if fresh:
                    raise LayoutError(f"{cell.name}: one unit does not fit within tap reach")
                tap_left = plans[-1].last_x + diff_margin + DIFF_SPACE
                if plans[-1].load is not None:
                    tap_left = max(tap_left, plans[-1].load.contact_x + half_contact + LI_SPACE)
                tap_lefts.append(tap_left)
                reach_end = tap_left + CONTACT + nm(TAP_REACH)
                first_x = tap_left + CONTACT + DIFF_SPACE + diff_margin
                continue
            if stage.style == "pseudo":
                plan = plan_pseudo(stage, first_x, units)
            else:
                plan = plan_stage(stage, first_x, units, has_input)
            plans.append(plan)
            remaining -= units
            first_x = plan.last_x + STAGE_GAP

    return plans, tap_lefts


def draw(cell: Cell, frame: Frame | None = None) -> tuple[Shapes, int]:
    """Shapes of a slice and its width in nm."""
    frame = frame or make_frame(cell.tracks)
    shapes = Shapes()
    pitch = nm(frame.pitch)

    n_bottom = nm(frame.n_row[0])
    p_bottom = nm(frame.p_row[0])
    half_contact = CONTACT // 2
    signal_y = nm(frame.signal_y)
    diff_margin = half_contact + DIFF_ENCLOSE_SIDE
    plans, tap_lefts = place(cell, frame)

    extent = plans[-1].last_x + diff_margin + EDGE_CLEARANCE
    for plan in plans:
        if plan.load is not None:
            extent = max(extent, plan.load.right)
    width = nm(width_for(extent / NM))

    # Device rows
    for plan in plans:
        n_width = nm(plan.stage.pull_down.width)
        p_width = nm(plan.stage.pull_up.width)
        if n_width > nm(frame.n_finger_max):
            raise LayoutError(f"pull-down finger {n_width} nm exceeds the n-row")
        if p_width > nm(frame.p_finger_max):
            raise LayoutError(f"pull-up finger {p_width} nm exceeds the p-row")
        draw_stage(shapes, frame, plan, n_bottom, n_bottom + n_width, p_bottom, p_bottom + p_width)
        if plan.load is not None:
            draw_load(shapes, frame, plan.load, width)

    # Gates of one CMOS stage joined across tap columns. A pseudo-NMOS run
    # has its load's gate contact on that track, so its runs meet in met1 only.
    for left, right in zip(plans, plans[1:]):
        if right.stage is left.stage and left.load is None:
            bar_bottom = signal_y - half_contact - POLY_ENCLOSE
            shapes.box("poly.drawing", left.gates[-1], bar_bottom,
                       right.gates[0] + nm(right.stage.pull_down.length),
                       bar_bottom + CONTACT + 2 * POLY_ENCLOSE)

    # Inner nodes and output
    for index, stage in enumerate(cell.stages):
        runs = [plan for plan in plans if plan.stage is stage]
        if index + 1 < len(cell.stages):
            following = next(plan for plan in plans if plan.stage is cell.stages[index + 1])
            output_right = following.input_x + half_contact
            shapes.text("li1.label", stage.output, runs[0].columns[1], signal_y)
        else:
            output_right = runs[-1].last_x + half_contact

        # A stage split by tap columns has an output bar and an input contact
        # in each run. Its inputs are strapped in met1 on the signal track and
        # its outputs one track above the p-row drains, so no run hangs on the
        # poly bar alone.
        for k, run in enumerate(runs):
            left = output_left(run)
            right = output_right if k + 1 == len(runs) else run.last_x + half_contact
            shapes.box("li1.drawing", left, signal_y - half_contact, right, signal_y + half_contact)
        if len(runs) > 1:
            strap_runs(shapes, frame, runs, index == 0)

    for tap_left in tap_lefts:
        draw_tap_column(shapes, frame, tap_left)
    draw_rails(shapes, frame, width)
    draw_wells_and_implants(shapes, frame, width, tap_lefts[1:])
    draw_pins(shapes, frame, plans)

    shapes.box("prBoundary.boundary", 0, 0, width, pitch)
    return shapes, width


def output_left(run: StagePlan) -> int:
    """Left end of a run's output bar, at its first drain or its load's leftmost output."""
    half_contact = CONTACT // 2
    left = run.columns[1] - half_contact
    if run.load is not None:
        left = min(left, run.load.output_columns[-1] - half_contact)
        pad_right = run.input_x + half_contact
        if left - pad_right < LI_SPACE:
            raise LayoutError(f"stage {run.stage.index}: the load's output column comes "
                              f"{left - pad_right} nm from the input pad in li1")
    return left


def p_drains(plan: StagePlan) -> list[int]:
    """Columns of a run whose li1 rises from the output bar into the p-row."""
    if plan.load is not None:
        return sorted(plan.load.output_columns)
    found = set()
    for k in plan.p_gates:
        for column in (k - 1, k):
            if column % 4 != 2:
                found.add(plan.columns[column])
    return sorted(found)


def strap_runs(shapes: Shapes, frame: Frame, runs: list[StagePlan], is_input_pin: bool) -> None:
    half_contact = CONTACT // 2
    signal_y = nm(frame.signal_y)
    pad = MCON // 2 + MET1_ENCLOSE_END

    # Inputs on the signal track, part of the A pin in the first stage
    layers = ("met1.drawing", "met1.pin") if is_input_pin else ("met1.drawing",)
    for run in runs:
        shapes.square("mcon.drawing", run.input_x, signal_y, MCON)
    for layer in layers:
        shapes.box(layer, runs[0].input_x - pad, signal_y - pad,
                   runs[-1].input_x + pad, signal_y + pad)

    # Outputs two tracks up, over the pull-up drains
    strap_y = signal_y + 2 * nm(MET1_PITCH)
    rail_bottom = nm(frame.pitch) - nm(frame.rail_width) // 2
    if strap_y + pad + MET1_SPACE > rail_bottom:
        raise LayoutError("no room for the output strap under the VDD rail")
    for left, right in zip(runs, runs[1:]):
        ends = (p_drains(left)[-1], p_drains(right)[0])
        for x in ends:
            shapes.box("li1.drawing", x - half_contact, signal_y, x + half_contact,
                       strap_y + MCON // 2)
            shapes.square("mcon.drawing", x, strap_y, MCON)
        shapes.box("met1.drawing", ends[0] - pad, strap_y - pad, ends[1] + pad, strap_y + pad)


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
    shapes.box("poly.drawing", plan.gates[0], bar_bottom, plan.gates[-1] + gate_length, bar_top)
    if not plan.has_input:
        draw_lvtn(shapes, plan, n_bottom, n_top)
        return
    input_x = plan.input_x
    pad_left = input_x - half_contact - POLY_ENCLOSE_END
    shapes.box("poly.drawing", pad_left, bar_bottom, plan.gates[0], bar_top)
    shapes.box("licon1.drawing", input_x - half_contact, contact_bottom,
               input_x + half_contact, contact_top)
    shapes.box("npc.drawing", input_x - half_contact - NPC_ENCLOSE, contact_bottom - NPC_ENCLOSE,
               input_x + half_contact + NPC_ENCLOSE, contact_top + NPC_ENCLOSE)
    shapes.box("li1.drawing", input_x - half_contact, contact_bottom - LI_ENCLOSE_END,
               input_x + half_contact, contact_top + LI_ENCLOSE_END)

    draw_lvtn(shapes, plan, n_bottom, n_top)


def draw_load(shapes: Shapes, frame: Frame, load: LoadPlan, width: int) -> None:
    """Load fingers at the top of the p-row, gates joined above and tied to VSS."""
    half_contact = CONTACT // 2
    diff_margin = half_contact + DIFF_ENCLOSE_SIDE
    length = nm(load.stage.pull_up.length)
    rail_strap = nm(frame.rail_strap_width) // 2
    signal_y = nm(frame.signal_y)
    columns = load.columns

    # The diffusion sits at the top of the row so that the gates end well
    # above the input's poly bar in the gap.
    top = nm(frame.p_row[1])
    bottom = top - nm(load.stage.pull_up.width)
    shapes.box("diff.drawing", columns[-1] - diff_margin, bottom, columns[0] + diff_margin, top)
    contacts = contact_rows(bottom, top, DIFF_ENCLOSE_END)
    li_bottom = contacts[0] - LI_ENCLOSE_END
    li_top = contacts[-1] + CONTACT + LI_ENCLOSE_END
    for k, x in enumerate(columns):
        for y in contacts:
            shapes.box("licon1.drawing", x - half_contact, y, x + half_contact, y + CONTACT)
        if load.is_output(k):
            shapes.box("li1.drawing", x - half_contact, signal_y - half_contact,
                       x + half_contact, li_top)
        else:
            shapes.box("li1.drawing", x - half_contact, li_bottom,
                       x + half_contact, nm(frame.pitch) + rail_strap)

    # Gates and the bar above the diffusion
    bar_bottom = top + POLY_TO_DIFF
    bar_top = bar_bottom + POLY_WIDTH
    if bar_top - top < GATE_EXTENSION:
        raise LayoutError("the load's gate bar leaves its gates too short")
    gate_bottom = bottom - GATE_EXTENSION
    input_bar_top = signal_y + half_contact + POLY_ENCLOSE
    if gate_bottom - input_bar_top < POLY_SPACE:
        raise LayoutError(f"load gates come {gate_bottom - input_bar_top} nm from the "
                          "input's poly bar")
    for x in load.gates:
        shapes.box("poly.drawing", x, gate_bottom, x + length, bar_top)
    strip_left = columns[0] + diff_margin + POLY_TO_DIFF
    shapes.box("poly.drawing", load.gates[-1], bar_bottom, strip_left + POLY_WIDTH, bar_top)

    # Gate contact in the gap, tied down to the VSS rail in li1
    x = load.contact_x
    contact_bottom = signal_y - half_contact
    contact_top = contact_bottom + CONTACT
    pad_left = x - half_contact - POLY_ENCLOSE
    if pad_left < strip_left:
        raise LayoutError("the load's gate contact lies left of its poly strip")
    shapes.box("poly.drawing", strip_left, contact_bottom - POLY_ENCLOSE_END,
               strip_left + POLY_WIDTH, bar_top)
    shapes.box("poly.drawing", pad_left, contact_bottom - POLY_ENCLOSE_END,
               x + half_contact + POLY_ENCLOSE, contact_top + POLY_ENCLOSE_END)
    shapes.box("licon1.drawing", x - half_contact, contact_bottom, x + half_contact, contact_top)

    # The kit's cells run their npc band to both side edges, so a band that
    # stops short of the edge would lie closer than npc.2 to a neighbour's.
    shapes.box("npc.drawing", x - half_contact - NPC_ENCLOSE, contact_bottom - NPC_ENCLOSE,
               width, contact_top + NPC_ENCLOSE)
    shapes.box("li1.drawing", x - half_contact, -rail_strap,
               x + half_contact, contact_top + LI_ENCLOSE_END)


def draw_lvtn(shapes: Shapes, plan: StagePlan, n_bottom: int, n_top: int) -> None:
    # Low-Vt pull-downs only
    if plan.stage.pull_down.model != NFET_LVT:
        return
    gate_length = nm(plan.stage.pull_down.length)
    shapes.box("lvtn.drawing", plan.gates[0] - LVTN_ENCLOSE, n_bottom - LVTN_ENCLOSE,
               plan.gates[-1] + gate_length + LVTN_ENCLOSE, n_top + LVTN_ENCLOSE)


def draw_tap_column(shapes: Shapes, frame: Frame, left: int) -> None:
    half_contact = CONTACT // 2
    x = left + half_contact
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
                            inner_taps: list[int]) -> None:
    pitch = nm(frame.pitch)
    overhang = nm(frame.well_overhang)
    tap_edge = nm(frame.tap_implant_edge)
    band_top = nm(frame.nsdm_band_top)
    band_bottom = nm(frame.psdm_band_bottom)
    p_tap_implant_top = nm(frame.p_tap[1]) + IMPLANT_ENCLOSE
    n_tap_implant_bottom = nm(frame.n_tap_implant_bottom)

    shapes.box("nwell.drawing", -overhang, nm(frame.well_bottom), width + overhang, pitch + overhang)

    # Edge bands, as painted by the kit's cells
    shapes.box("nsdm.drawing", 0, -overhang, width, band_top)
    shapes.box("psdm.drawing", 0, band_bottom, width, pitch + overhang)

    # Tap columns: implants, and hvtp as the kit's tap cell paints it
    columns = [(0, tap_edge, 0, nm(frame.tap_width))]
    for left in inner_taps:
        hvtp_margin = (nm(frame.tap_width) - CONTACT) // 2
        columns.append((left - IMPLANT_ENCLOSE, left + CONTACT + IMPLANT_ENCLOSE,
                        left - hvtp_margin, left + CONTACT + hvtp_margin))
    n_cuts = kdb.Region()
    p_cuts = kdb.Region()
    for implant_left, implant_right, hvtp_left, hvtp_right in columns:
        shapes.box("psdm.drawing", implant_left, band_top, implant_right, p_tap_implant_top)
        shapes.box("nsdm.drawing", implant_left, n_tap_implant_bottom, implant_right, band_bottom)
        shapes.box("hvtp.drawing", hvtp_left, nm(frame.tap_hvtp_bottom), hvtp_right, pitch)
        n_cuts.insert(kdb.Box(implant_left, band_top, implant_right, nm(frame.n_implant_top)))
        p_cuts.insert(kdb.Box(implant_left, nm(frame.p_implant_bottom), implant_right, band_bottom))

    # hvtp strip along the top edge
    shapes.box("hvtp.drawing", 0, nm(frame.hvtp_bottom), width, pitch)

    # Device implants, open over the tap columns
    n_device = kdb.Region(kdb.Box(tap_edge, -overhang, width, nm(frame.n_implant_top)))
    p_device = kdb.Region(kdb.Box(tap_edge, nm(frame.p_implant_bottom), width, pitch + overhang))
    shapes.region("nsdm.drawing", n_device - n_cuts)
    shapes.region("psdm.drawing", p_device - p_cuts)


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
