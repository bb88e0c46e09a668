# ----------------------------------------------------------------------------
# test_kit.py    Kit comparison bench and its page
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from lekvane import spice
from lekvane.cells import make_cell
from lekvane.characterise import kit as comparison
from lekvane.characterise.kit import Chain, Figures, KitError, Pair
from lekvane.characterise.model import Corner
from lekvane.views import kit as view

TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)

INVERTER = """\
* lekvane__inv_1, extracted by Magic
.subckt lekvane__inv_1 A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.07 pd=0.8 as=0.13 ps=1.56 w=0.515 l=0.15
X1 VDD A Y VDD sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.37 as=0.11 ps=1.37 w=0.42 l=0.155
Cw0 A VSS 2.6e-16
.ends lekvane__inv_1
"""


def netlist(tmp_path: Path, text: str = INVERTER,
            name: str = "lekvane__inv_1") -> comparison.Netlist:
    (tmp_path / f"{name}.spice").write_text(text)
    return comparison.read_netlist(name, tmp_path)


def chain(tmp_path: Path, tag: str = "o0", inverting: bool = True) -> Chain:
    return Chain(tag, "lekvane__inv_1", netlist(tmp_path), inverting, 5.0)


# ----------------------------------------------------------------------------
# Pairs, areas and netlists
# ----------------------------------------------------------------------------

def test_pairs_of_the_library():
    found = [(cell.name, name) for cell, name in comparison.pairs()]
    stems = ["inv_1", "inv_4", "buf_2", "clkbuf_8", "inv_2", "inv_8", "buf_4", "clkbuf_16"]
    assert found == [(f"lekvane__{stem}", f"sky130_fd_sc_hd__{stem}") for stem in stems]


def test_kit_areas_from_the_lef():
    sizes = comparison.lef_sizes(comparison.kit_lef())
    inv_1 = comparison.kit_area("sky130_fd_sc_hd__inv_1", sizes)
    clkbuf_16 = comparison.kit_area("sky130_fd_sc_hd__clkbuf_16", sizes)
    assert inv_1 == pytest.approx(1.38 * 2.72, rel=1e-9, abs=0)
    assert clkbuf_16 == pytest.approx(9.2 * 2.72, rel=1e-9, abs=0)
    with pytest.raises(KitError):
        comparison.kit_area("sky130_fd_sc_hd__inv_3", sizes)


@pytest.mark.parametrize("size", ["SIZE 1.38 BY ;", "SIZE 1.38 2.72 ;", "SIZE x BY 2.72 ;",
                                  "SIZE 0 BY 2.72 ;", "SIZE nan BY 2.72 ;"])
def test_garbled_lef_size(tmp_path, size):
    path = tmp_path / "cells.lef"
    path.write_text(f"MACRO cell_a\n  CLASS CORE ;\n  {size}\nEND cell_a\n")
    with pytest.raises(KitError):
        comparison.lef_sizes(path)


def test_missing_lef(tmp_path):
    with pytest.raises(KitError, match="cannot be read"):
        comparison.lef_sizes(tmp_path / "none.lef")


def test_netlist_ports_and_devices(tmp_path):
    found = netlist(tmp_path)
    assert found.ports == ("A", "Y", "VDD", "VSS")
    assert found.devices == (("sky130_fd_pr__nfet_01v8_lvt", 0.515, 0.15),
                             ("sky130_fd_pr__pfet_01v8", 0.42, 0.155))
    line = comparison.instance("x", found, "a", "y", "vdd_o0", "vss_o0")
    assert line == "xx a y vdd_o0 vss_o0 lekvane__inv_1"


@pytest.mark.parametrize("text, match", [
    (INVERTER.replace(" A Y VDD VSS", " A Y VDD VSS EN"), "no place"),
    (INVERTER.replace(" A Y VDD VSS", " A VDD VSS"), "0 output"),
    (INVERTER.replace("w=0.515 ", ""), "w and l"),
    (INVERTER.replace(".subckt lekvane__inv_1", ".subckt lekvane__inv_2"), "no .subckt"),
])
def test_bad_netlist(tmp_path, text, match):
    with pytest.raises(KitError, match=match):
        netlist(tmp_path, text)


def test_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(KitError, match="is missing"):
        comparison.compare("tt_025C_1v80", tmp_path / "run", [make_cell("inv", 1)],
                    netlists=tmp_path / "none")
    assert not (tmp_path / "run").exists()


def test_cells_without_a_namesake():
    with pytest.raises(KitError, match="has a namesake"):
        comparison.chains_of([make_cell("inv", 2, "pseudo"), make_cell("inv", 3)])


# ----------------------------------------------------------------------------
# Least and greatest
# ----------------------------------------------------------------------------

def evaluate(lines: list[str], values: dict[str, float]) -> dict[str, float]:
    scope = dict(values)
    for line in lines:
        target, expression = line.removeprefix("let ").split(" = ", 1)
        scope[target] = eval(expression, {"abs": abs}, scope)
    return scope


@pytest.mark.parametrize("values", [(3e-9, 7e-5, 2e-4), (2e-4, 7e-5, 3e-9), (7e-5, 3e-9, 2e-4)])
def test_fold_picks_least_and_greatest(values):
    names = {f"on{index}": value for index, value in enumerate(values)}
    least = evaluate(comparison.fold("weak", list(names), False), names)["weak"]
    greatest = evaluate(comparison.fold("longest", list(names), True), names)["longest"]
    assert least == pytest.approx(3e-9, rel=1e-9, abs=0)
    assert greatest == pytest.approx(2e-4, rel=1e-9, abs=0)


def test_fold_of_nothing():
    with pytest.raises(KitError):
        comparison.fold("weak", [], False)


@pytest.mark.parametrize("values, unit", [((1e-10, 2e-9), "ns"), ((2e-9, 1e-10), "ns"),
                                          ((7e-7, 2e-5), "us"), ((2e-5, 7e-7), "us"),
                                          ((4e-11, 2e-10), "ps"), ((2e-10, 4e-11), "ps")])
def test_time_unit_follows_the_longest(values, unit):
    assert view._time_unit(list(values))[0] == unit


# ----------------------------------------------------------------------------
# Delays and energy of hand waveforms
# ----------------------------------------------------------------------------

HALF = 10.0


def hand_waves(bench: Chain, first_delay: float = 2.0, second_delay: float = 4.5,
               charge: float = 5.0, leakage=(1e-3, 2e-3), input_swing: float = 1.0,
               last_level: float | None = None) -> dict[str, np.ndarray]:
    """A 1 V cycle whose input ramps over 1 s from HALF and from 2 HALF, and whose
    output moves over 1 s centred on each input mid point plus its delay."""
    time = np.round(np.arange(0.0, 3 * HALF + 1e-9, 0.01), 6)
    first_mid, second_mid = HALF + 0.5, 2 * HALF + 0.5
    a = np.interp(time, [0, HALF, HALF + 1, 2 * HALF, 2 * HALF + 1, 3 * HALF],
                  [0, 0, input_swing, input_swing, 0, 0])

    old = 1.0 if bench.inverting else 0.0
    new = 1.0 - old
    last = old if last_level is None else last_level
    first_out, second_out = first_mid + first_delay, second_mid + second_delay
    y = np.interp(time, [0, first_out - 0.5, first_out + 0.5, second_out - 0.5,
                         second_out + 0.5, 3 * HALF], [old, old, new, new, last, last])

    # Leakage steps at the input mid points, and the output rise draws the charge
    low, high = leakage
    drawn = np.interp(time, [0, first_mid - 0.01, first_mid + 0.01, second_mid - 0.01,
                             second_mid + 0.01, 3 * HALF], [low, low, high, high, low, low])
    rise_at = second_out if bench.inverting else first_out
    drawn += np.interp(time, [0, rise_at - 0.5, rise_at, rise_at + 0.5, 3 * HALF],
                       [0, 0, 2 * charge, 0, 0])

    names = bench.vectors
    return {"time": time, names[0]: a, names[1]: y, names[2]: -drawn,
            names[3]: np.zeros_like(time)}


@pytest.mark.parametrize("inverting", [True, False])
@pytest.mark.parametrize("first_delay, second_delay", [(2.0, 4.5), (4.5, 2.0)])
def test_delays_and_energy_of_a_hand_cycle(tmp_path, inverting, first_delay, second_delay):
    bench = chain(tmp_path, inverting=inverting)
    waves = hand_waves(bench, first_delay, second_delay)
    figures = comparison.chain_figures(bench, waves, HALF, 1.0)

    # An inverter's output falls on the input's rise, which comes first
    rise, fall = (second_delay, first_delay) if inverting else (first_delay, second_delay)
    assert figures.rise == pytest.approx(rise, rel=1e-6, abs=0)
    assert figures.fall == pytest.approx(fall, rel=1e-6, abs=0)

    # 5 C drawn over the rise at 1 V, halved, with the leakage of both states removed
    assert figures.energy == pytest.approx(2.5, rel=1e-6, abs=0)
    assert figures.area == 5.0 and figures.half == HALF


def test_crossing_that_never_happens(tmp_path):
    bench = chain(tmp_path)
    with pytest.raises(KitError, match="no rising crossing"):
        comparison.chain_figures(bench, hand_waves(bench, input_swing=0.4), HALF, 1.0)


def test_output_that_has_not_settled(tmp_path):
    bench = chain(tmp_path)
    with pytest.raises(KitError, match="too short"):
        comparison.chain_figures(bench, hand_waves(bench, last_level=0.9), HALF, 1.0)


@pytest.mark.parametrize("inverting", [True, False])
def test_settling_just_past_the_limit(tmp_path, inverting):
    bench = chain(tmp_path, inverting=inverting)
    rail = 1.0 if inverting else 0.0
    toward = -1.0 if inverting else 1.0
    outside = rail + toward * (comparison.SETTLED + 0.001)
    with pytest.raises(KitError, match="too short"):
        comparison.chain_figures(bench, hand_waves(bench, last_level=outside), HALF, 1.0)

    inside = rail + toward * (comparison.SETTLED - 0.001)
    figures = comparison.chain_figures(bench, hand_waves(bench, last_level=inside), HALF, 1.0)
    assert figures.half == HALF


def test_leakage_that_is_not_drawn(tmp_path):
    bench = chain(tmp_path)
    with pytest.raises(KitError, match="leakage"):
        comparison.chain_figures(bench, hand_waves(bench, leakage=(1e-3, -1e-3)), HALF, 1.0)


def test_transient_that_stops_early(tmp_path):
    bench = chain(tmp_path)
    with pytest.raises(KitError, match="stops at"):
        comparison.chain_figures(bench, hand_waves(bench), 1.01 * HALF, 1.0)


# ----------------------------------------------------------------------------
# Deck and run, with ngspice stood in for
# ----------------------------------------------------------------------------

def fake_pairs(tmp_path: Path) -> list[tuple[Chain, Chain]]:
    return [(chain(tmp_path, "o0"), chain(tmp_path, "k0"))]


def fanouts(text: str, tag: str) -> dict[str, int]:
    """Inputs on every node of one chain, from its instance lines."""
    count: dict[str, int] = {}
    for line in text.splitlines():
        if line.startswith(f"x{tag}_"):
            node = line.split()[1]
            count[node] = count.get(node, 0) + 1
    return count


def outputs(text: str, tag: str, node: str) -> list[str]:
    """Outputs of the cells whose input is the node."""
    return [line.split()[2] for line in text.splitlines()
            if line.startswith(f"x{tag}_") and line.split()[1] == node]


def test_bench_deck_passes_the_guard(tmp_path, kit):
    chains = [item for pair in fake_pairs(tmp_path) for item in pair]
    text = comparison.bench_deck(TT, chains, kit)
    spice.check_deck("deck.sp", text, tmp_path)
    assert "set num_threads=1" in text
    assert text.count("\nxo0_") == comparison.stage_count() == 53
    assert text.count("\nxk0_") == 53
    assert "alter @iin_o0[pwl]" in text and "tran $&step $&stop" in text
    assert text.index("option method=gear") < text.index("tran $&step $&stop")


def test_every_stage_around_the_cell_under_test_sees_four(tmp_path, kit):
    text = comparison.bench_deck(TT, [chain(tmp_path, "o0")], kit)
    count = fanouts(text, "o0")

    # Shaper, driver, cell under test and every copy beside them
    assert count["o0_d"] == count["o0_a"] == count["o0_y"] == comparison.FANOUT
    for node in ("o0_d", "o0_a", "o0_y"):
        for out in outputs(text, "o0", node):
            assert count.get(out) == comparison.FANOUT, out


def test_bench_with_an_unloaded_copy_fails_the_fanout_check(tmp_path, kit):
    text = comparison.bench_deck(TT, [chain(tmp_path, "o0")], kit)
    cut = "\n".join(line for line in text.splitlines()
                    if not line.startswith("xo0_load_y1_"))
    count = fanouts(cut, "o0")
    assert any(count.get(out) != comparison.FANOUT for out in outputs(cut, "o0", "o0_y"))


def fake_output(figures: dict[str, str]) -> str:
    return "".join(f"echo '{name} = {value}'\n" for name, value in figures.items())


GOOD_FIGURES = {"on0": "2.7e-04", "on1": "7.3e-05", "weak_o0": "7.3e-05",
                "half_o0": "10", "weak_k0": "7.3e-05", "half_k0": "10", "stop": "30"}

# Each chain's header, as its own deck asks for it
HEADER = ("head=\"time $(sed -n 's/^wrdata [^ ]* //p' deck.sp)\"\n"
          f"printf '%s\\n' \"$head\" > {comparison.WAVEFORMS}\n")


def test_garbled_figure(tmp_path, kit, tool):
    tool("ngspice", "#!/bin/sh\n" + fake_output(dict(GOOD_FIGURES, on1="7.3e-05x")))
    with pytest.raises(spice.SpiceError, match="on1 has no number"):
        comparison.run_bench(TT, fake_pairs(tmp_path), tmp_path / "run", kit)


def test_garbled_waveform(tmp_path, kit, tool):
    rows = "0 0 0 0 0\\n1 0 0 0 x\\n"
    tool("ngspice", "#!/bin/sh\n" + fake_output(GOOD_FIGURES) + HEADER
         + f"printf '{rows}' >> {comparison.WAVEFORMS}\n")
    with pytest.raises(KitError, match="not a number"):
        comparison.run_bench(TT, fake_pairs(tmp_path), tmp_path / "run", kit)


def test_waveform_of_another_chain(tmp_path, kit, tool):
    tool("ngspice", "#!/bin/sh\n" + fake_output(GOOD_FIGURES)
         + f"printf 'time v(x_a) v(x_y) i(vdd_x) i(vss_x)\\n0 0 0 0 0\\n' > "
         f"{comparison.WAVEFORMS}\n")
    with pytest.raises(KitError, match="header"):
        comparison.run_bench(TT, fake_pairs(tmp_path), tmp_path / "run", kit)


def test_waveform_never_written(tmp_path, kit, tool):
    tool("ngspice", "#!/bin/sh\n" + fake_output(GOOD_FIGURES))
    with pytest.raises(KitError, match="cannot be read"):
        comparison.run_bench(TT, fake_pairs(tmp_path), tmp_path / "run", kit)


def test_each_chain_runs_in_a_folder_of_its_own(tmp_path, kit, tool):
    tool("ngspice", "#!/bin/sh\n" + fake_output(GOOD_FIGURES))
    with pytest.raises(KitError):
        comparison.run_bench(TT, fake_pairs(tmp_path), tmp_path / "run", kit)
    decks = sorted(path.parent.name for path in (tmp_path / "run").glob("*/deck.sp"))
    assert decks == ["k0", "o0"]
    for tag, other in (("o0", "k0"), ("k0", "o0")):
        text = (tmp_path / "run" / tag / "deck.sp").read_text()
        assert text.count(f"\nx{tag}_") == 53 and f"\nx{other}_" not in text


# ----------------------------------------------------------------------------
# Page and datasheet section
# ----------------------------------------------------------------------------

def pair(corner_name: str = "tt_025C_1v80", energy: float = 1.9e-14) -> Pair:
    corner = Corner(corner_name, "tt", 1.8 if corner_name.endswith("1v80") else 0.4, 25.0)
    ours = Figures("lekvane__inv_1", "o0", 5.0048, 1.98e-10, 4.54e-11, energy, 4.9e-9)
    theirs = Figures("sky130_fd_sc_hd__inv_1", "k0", 3.7536, 1.21e-10, 8.49e-11, 1.87e-14,
                     2.7e-9)
    return Pair(corner, ours, theirs)


def test_page_and_section():
    results = {"tt_025C_1v80": [pair()], "tt_025C_0v40": [pair("tt_025C_0v40")]}
    rows = [line.split() for line in view.page(results, "make library").splitlines()]
    assert ["lekvane__inv_1", "sky130_fd_sc_hd__inv_1", "5.00", "3.75", "1.33"] in rows
    assert ["tt_025C_1v80", "lekvane__inv_1", "ps", "198.0", "121.0", "45.40", "84.90",
            "19.00", "18.70"] in rows

    lines = view.section("lekvane__inv_1", comparison.for_cell(results, "lekvane__inv_1"), 5)
    assert lines[0] == "5. Comparison with sky130_fd_sc_hd__inv_1"
    assert sum(line.startswith("tt_025C_") for line in lines) == 2


@pytest.mark.parametrize("energy", [math.nan, 0.0, -1e-15, math.inf])
def test_page_refuses_a_figure_that_is_not_a_positive_number(energy):
    with pytest.raises(view.KitPageError):
        view.page({"tt_025C_1v80": [pair(energy=energy)]}, "make library")


def test_page_refuses_pairs_that_differ_between_corners():
    other = pair("tt_025C_0v40")
    other = Pair(other.corner, other.ours, Figures("sky130_fd_sc_hd__inv_2", "k0", 3.7536,
                                                   1e-10, 1e-10, 1e-14, 1e-9))
    with pytest.raises(view.KitPageError, match="differ"):
        view.page({"tt_025C_1v80": [pair()], "tt_025C_0v40": [other]}, "make library")


# ----------------------------------------------------------------------------
# The inv_1 pair: energy against the charge of the rise
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_1_run(tmp_path_factory):
    for name in ("lekvane__inv_1", "sky130_fd_sc_hd__inv_1"):
        path = comparison.EXTRACTED / f"{name}.spice"
        assert path.is_file(), (f"{path} is missing: run make library first (the kit cells "
                                "also by python -m lekvane.views.kit --extract)")
    folder = tmp_path_factory.mktemp("kit") / "tt_025C_1v80"
    found = comparison.compare("tt_025C_1v80", folder, [make_cell("inv", 1)])
    waves = {}
    for figures in (found[0].ours, found[0].kit):
        path = folder / figures.tag / comparison.WAVEFORMS
        lines = spice.wrdata_lines(path, "waveform")
        rows = spice.wrdata_rows(path, lines, "waveform")
        waves[figures.tag] = {name: rows[:, column] for column, name in enumerate(lines[0])}
    return found[0], waves


def charge(time, current, start, stop) -> float:
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


@pytest.mark.ngspice
def test_inv_1_pair_energy_against_the_rise(inv_1_run):
    found, waves = inv_1_run
    for figures in (found.ours, found.kit):
        wave = waves[figures.tag]
        time, half = wave["time"], figures.half

        # The output of an inverter rises in the third half, and nearly all of
        # a cycle's energy is drawn there
        drawn = -wave[f"i(vdd_{figures.tag})"]
        rise = charge(time, drawn, 2 * half, 3 * half) * 1.8 / 2
        assert figures.energy == pytest.approx(rise, rel=0.1, abs=0), figures.cell
    assert found.ours.area == pytest.approx(5.0048, rel=1e-6, abs=0)
    assert found.kit.area == pytest.approx(3.7536, rel=1e-6, abs=0)
