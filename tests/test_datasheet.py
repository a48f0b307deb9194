import os
import shlex
import struct
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

import klayout.db
import klayout.lay
import numpy
import pytest

from ovtri import bench
from ovtri import cells as c
from ovtri import datasheet as d
from ovtri import liberty
from ovtri import speed
from ovtri.datasheet import DatasheetError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
HAND = CASES / "datasheet_cases.lib"
CLOCK_ARCS = CASES / "datasheet_clock_arcs.lib"
LIB = ROOT / "lib"
GDS = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted"
PAGES = ROOT / "doc" / "datasheets"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"
NS = 1e-8                  # ns, slack on a hand-calculated figure
PNG_BYTES = 50_000
BLACK = 0x000000           # the colour of the labels and the scale bar


@pytest.fixture(scope="module")
def hand():
    return d.read_liberty(HAND)


@pytest.fixture(scope="module")
def clock_arcs():
    return d.read_liberty(CLOCK_ARCS)


@pytest.fixture(scope="module")
def found():
    return d.libraries(LIB, d.kit_folder())


@pytest.fixture(scope="module")
def ours(found):
    return found[TYPICAL][0]


@pytest.fixture(scope="module")
def kit(found):
    return found[TYPICAL][1]


def hand_table(library, name, kind="cell_rise"):
    timing, where = d.timing_group(library, name, "A")
    return d.table(library, timing, kind, where)


# the look-up that ovtri.datasheet used before it took numpy.interp, kept as the reference
def former_interpolate(grid, slew, load):
    def segment(values, value):
        assert values[0] <= value <= values[-1]
        return min(bisect_right(values, value), len(values) - 1) - 1

    i = segment(grid.slews, slew)
    j = segment(grid.loads, load)
    u = (slew - grid.slews[i]) / (grid.slews[i + 1] - grid.slews[i])
    v = (load - grid.loads[j]) / (grid.loads[j + 1] - grid.loads[j])
    rows = grid.rows
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# INTERPOLATION

@pytest.mark.parametrize("slew, load, expected", [
    (0.01, 0.004, 1.0), (0.1, 0.02, 20.0),              # corners of the grid
    (0.03, 0.008, 3.25), (0.075, 0.016, 10.25),         # middles of two squares
    (0.02, 0.006, 1.9375),                              # a quarter into the first square
])
def test_bilinear_interpolation(hand, slew, load, expected):
    assert d.interpolate(hand_table(hand, "bumpy"), slew, load) == pytest.approx(expected, rel=1e-12)


def test_own_index_wins_over_the_template(hand):
    # index_2 of the table runs to 0.6 pF, the template's to 0.02 pF
    assert d.interpolate(hand_table(hand, "own_index"), 0.03, 0.35) == pytest.approx(5.25, rel=1e-12)


@pytest.mark.parametrize("slew, load, message", [
    (0.01, 0.02 * (1 + 1e-6), r"load 0.02000002 is outside the grid \(0.004 to 0.02\)"),
    (0.01, 0.004 * (1 - 1e-6), r"load 0.003999996 is outside the grid \(0.004 to 0.02\)"),
    (0.1 * (1 + 1e-6), 0.004, r"input slew 0.1000001 is outside the grid \(0.01 to 0.1\)"),
    (0.01 * (1 - 1e-6), 0.004, r"input slew 0.00999999 is outside the grid \(0.01 to 0.1\)"),
])
def test_point_just_outside_the_grid_fails(hand, slew, load, message):
    with pytest.raises(DatasheetError, match="bumpy Y from A cell_rise: " + message):
        d.interpolate(hand_table(hand, "bumpy"), slew, load)


# tables of four cells, both kinds and both edges, from every input pin that our cells have
FORMER_TABLES = (("ovtri_inv_1", "A", "cell_rise"), ("ovtri_oplinv_1", "CLK", "fall_transition"),
                 ("ovtri_oplnor3_1", "B", "cell_fall"), ("ovtri_oplnor3_1", "C", "rise_transition"),
                 ("ovtri_oplnor3_1", "CLK", "cell_rise"), ("ovtri_oplinv_1", "A", "cell_fall"))
DRAWN_POINTS = 200


def look_up_points(grid, generator):
    """Every grid point, every middle of a grid square and of its sides, and points drawn at random."""
    slews, loads = numpy.array(grid.slews), numpy.array(grid.loads)
    slews_between = numpy.concatenate([slews, (slews[1:] + slews[:-1]) / 2])
    loads_between = numpy.concatenate([loads, (loads[1:] + loads[:-1]) / 2])
    fixed = [(slew, load) for slew in slews_between for load in loads_between]
    drawn = zip(generator.uniform(slews[0], slews[-1], DRAWN_POINTS),
                generator.uniform(loads[0], loads[-1], DRAWN_POINTS))
    return fixed + list(drawn)


def group_with(library, name, pin, kind):
    """The one timing group from pin that holds the table kind: a clock pin has an edge group per output edge."""
    timings, where = d.timing_groups(library, name, pin)
    found = [timing for timing in timings if timing.find(kind)]
    assert len(found) == 1, f"{where}: {len(found)} timing groups with {kind}"
    return found[0], where


@pytest.mark.parametrize("name, pin, kind", FORMER_TABLES)
def test_numpy_look_up_gives_the_former_values(ours, name, pin, kind):
    timing, where = group_with(ours, name, pin, kind)
    grid = d.table(ours, timing, kind, where)
    points = look_up_points(grid, numpy.random.default_rng(20))
    # the 7 by 7 grid gives 13 by 13 fixed points
    assert len(points) == 13 * 13 + DRAWN_POINTS
    for slew, load in points:
        former = former_interpolate(grid, float(slew), float(load))
        assert d.interpolate(grid, float(slew), float(load)) == pytest.approx(former, rel=1e-12, abs=0), (slew, load)


def test_numpy_look_up_is_exact_at_grid_points(ours):
    timing, where = d.timing_group(ours, "ovtri_oplnor3_1", "A")
    grid = d.table(ours, timing, "cell_rise", where)
    found = [[d.interpolate(grid, slew, load) for load in grid.loads] for slew in grid.slews]
    assert tuple(map(tuple, found)) == grid.rows


# FO4 FIXED POINT

def has_figures_of_handinv(found):
    # load 4 x 2.5 fF; rise slew 0.07 + 0.25 fall slew, fall slew 0.05 + 0.2 rise slew
    # give 33/380 and 25.6/380 ns, and the delays 0.06 + 0.5 x 25.6/380 and 0.04 + 0.4 x 33/380
    assert found.load == pytest.approx(0.01, rel=1e-12)
    assert found.rise_slew == pytest.approx(33 / 380, abs=NS)
    assert found.fall_slew == pytest.approx(25.6 / 380, abs=NS)
    assert found.rise == pytest.approx(0.0936842105, abs=NS)
    assert found.fall == pytest.approx(0.0747368421, abs=NS)


def test_fo4_of_a_hand_made_inverter(hand):
    has_figures_of_handinv(d.fo4(hand, "handinv"))


def test_fo4_follows_rise_and_fall_in_both_orders(hand):
    straight, swapped = d.fo4(hand, "handinv"), d.fo4(hand, "handinv_swapped")
    assert straight.rise > straight.fall and swapped.rise < swapped.fall
    assert (swapped.rise, swapped.fall) == pytest.approx((straight.fall, straight.rise), abs=NS)
    assert (swapped.rise_slew, swapped.fall_slew) == pytest.approx((straight.fall_slew, straight.rise_slew), abs=NS)


def test_fo4_of_a_positive_unate_cell_keeps_each_edge_on_its_own_slew(hand):
    # rise slew 0.07 + 0.25 rise slew and fall slew 0.05 + 0.2 fall slew
    found = d.fo4(hand, "handbuf")
    assert found.rise_slew == pytest.approx(0.07 / 0.75, abs=NS)
    assert found.fall_slew == pytest.approx(0.0625, abs=NS)
    assert found.rise == pytest.approx(0.06 + 0.5 * 0.07 / 0.75, abs=NS)
    assert found.fall == pytest.approx(0.065, abs=NS)


def test_fo4_of_our_inverter_and_the_kit_inverter(ours, kit):
    for library, name in ((ours, "ovtri_inv_1"), (kit, "sg13g2_inv_1")):
        found = d.fo4(library, name)
        assert found.rounds < d.ROUNDS
        capacitance = float(library.one("cell", name).one("pin", "A").attributes["capacitance"])
        assert found.load == pytest.approx(4 * capacitance, rel=1e-12)
        assert 0.02 < found.rise < 0.2 and 0.02 < found.fall < 0.2


# CLK ARCS, AS ONE COMBINATIONAL GROUP OR AS TWO EDGE GROUPS

@pytest.mark.parametrize("name", ["clock_combinational", "clock_edges", "clock_edges_reversed"])
def test_fo4_of_a_clock_arc_in_either_form(clock_arcs, name):
    # the tables of handinv, so its figures; the load is 4 x pin A, not 4 x CLK
    has_figures_of_handinv(d.fo4(clock_arcs, name, "CLK"))


def test_edge_groups_take_their_input_edge_from_the_timing_type(clock_arcs):
    # CLK rising makes Y rise here, so each edge keeps its own slew as in handbuf
    found = d.fo4(clock_arcs, "clock_edges_positive", "CLK")
    assert found.rise_slew == pytest.approx(0.07 / 0.75, abs=NS)
    assert found.fall_slew == pytest.approx(0.0625, abs=NS)
    assert found.rise == pytest.approx(0.06 + 0.5 * 0.07 / 0.75, abs=NS)
    assert found.fall == pytest.approx(0.065, abs=NS)


def test_edge_groups_name_their_tables(clock_arcs):
    edges, where = d.arc(clock_arcs, "clock_edges_reversed", "CLK")
    assert where == "clock_edges_reversed Y from CLK"
    assert {out: (edge.source, edge.delay.where, edge.transition.where) for out, edge in edges.items()} == {
        "rise": ("fall", f"{where} falling_edge cell_rise", f"{where} falling_edge rise_transition"),
        "fall": ("rise", f"{where} rising_edge cell_fall", f"{where} rising_edge fall_transition"),
    }


@pytest.mark.parametrize("name, message", [
    ("edge_both", r"edge_both Y from CLK rising_edge makes 2 output edges, not one"),
    ("edge_twice", r"edge_twice Y from CLK: the rising_edge and falling_edge groups both make a fall"),
    ("edge_sense", r"edge_sense Y from CLK rising_edge: timing_sense positive_unate for an output fall "
                   r"from an input rise"),
    ("edge_and_combinational", r"edge_and_combinational Y from CLK: timing groups combinational, falling_edge, "
                               r"rising_edge, not one combinational or one rising_edge and one falling_edge"),
    ("edge_alone", r"edge_alone Y from CLK: timing groups rising_edge, not one combinational or one "
                   r"rising_edge and one falling_edge"),
])
def test_broken_clock_arc_fails(clock_arcs, name, message):
    with pytest.raises(DatasheetError, match=message):
        d.fo4(clock_arcs, name, "CLK")


def test_arc_from_a_pin_with_no_timing_group_fails(clock_arcs):
    with pytest.raises(DatasheetError, match=r"clock_edges Y from A: timing groups none, not one combinational"):
        d.fo4(clock_arcs, "clock_edges", "A")


def test_arc_from_a_missing_pin_fails(hand):
    with pytest.raises(DatasheetError, match=r"handinv has no pin CLK"):
        d.fo4(hand, "handinv", "CLK")


# a negative_unate arc: rise from the fall slew, fall from the rise slew
def recomputed_fo4(library, name, pin):
    """The FO4 fixed point on the raw tables with the former look-up, in ns."""
    load = 4 * float(library.one("cell", name).one("pin", "A").attributes["capacitance"])
    grid = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        timing, where = group_with(library, name, pin, kind)
        # the rise comes from a falling input, and the fall from a rising one
        expected = ("combinational", "falling_edge" if "rise" in kind else "rising_edge")
        assert timing.attributes["timing_type"] == expected[pin == "CLK"], (where, kind)
        if pin != "CLK":
            assert timing.attributes["timing_sense"] == "negative_unate"
        grid[kind] = d.table(library, timing, kind, where)
    rise_slew = fall_slew = grid["rise_transition"].slews[0]
    for _ in range(d.ROUNDS):
        rise_slew, fall_slew = (former_interpolate(grid["rise_transition"], fall_slew, load),
                                former_interpolate(grid["fall_transition"], rise_slew, load))
    return (former_interpolate(grid["cell_rise"], fall_slew, load),
            former_interpolate(grid["cell_fall"], rise_slew, load))


def test_clock_arc_of_our_opl_inverter_recomputed_from_the_liberty(found):
    # rise and fall (ps) on the committed Liberty, to the page's 0.1 ps
    pinned = {TYPICAL: (89.1, 85.5), SLOW: (143.7, 141.1), FAST: (57.5, 55.8)}
    for corner, (rise, fall) in pinned.items():
        ours = found[corner][0]
        derived = d.fo4(ours, "ovtri_oplinv_1", "CLK")
        again = recomputed_fo4(ours, "ovtri_oplinv_1", "CLK")
        assert (derived.rise, derived.fall) == pytest.approx(again, abs=NS)
        assert (round(derived.rise * 1e3, 1), round(derived.fall * 1e3, 1)) == (rise, fall)
    sheet = d.sheet(c.by_name("ovtri_oplinv_1"), found)
    lines = d.page(sheet, "the command", "The run.").splitlines()
    assert "| FO4 rise delay from CLK, A high | ps | 89.1 | - | 143.7 | - | 57.5 | - |" in lines
    assert "| FO4 fall delay from CLK, A high | ps | 85.5 | - | 141.1 | - | 55.8 | - |" in lines


# BROKEN LIBERTY

@pytest.mark.parametrize("name, message", [
    ("oscillating", r"oscillating Y from A: the FO4 slew has no fixed point after 100 rounds \(last step 0.09 ns\)"),
    ("garbled", r"garbled Y from A cell_rise: table cell_rise has a value that is not a number"),
    ("short_row", r"short_row Y from A cell_rise: row 2 has 2 values for 3 loads"),
    ("two_rows", r"two_rows Y from A cell_rise: 2 rows of values for 3 input slews"),
    ("transposed", r"transposed Y from A cell_rise: template transposed_3x3 has variables "
                   r"total_output_net_capacitance, input_net_transition, not input_net_transition, "
                   r"total_output_net_capacitance"),
    ("flat_index", r"flat_index Y from A cell_rise: index_1 is not at least two rising values"),
    ("non_unate", r"non_unate Y from A: timing_sense non_unate has no FO4"),
    ("bumpy", r"bumpy Y from A cell_fall: timing \(\) has 0 groups cell_fall, not one"),
    ("nokit_inv_1", r"Liberty datasheet_cases has 0 cells nokit_inv_1, not one"),
])
def test_broken_cell_fails(hand, name, message):
    with pytest.raises(DatasheetError, match=message):
        d.fo4(hand, name)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"nothing.lib: no such Liberty"):
        d.read_liberty(tmp_path / "nothing.lib")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', r"time_unit is 1ps, not 1ns"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", r"capacitive_load_unit is 1 ff, not 1 pf"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', r"leakage_power_unit is 1nW, not 1pW"),
    ("  cell (handinv) {\n", "  cell (handinv) {\n  {\n", r"expected '\(', found 'area'"),
])
def test_unreadable_liberty_fails(tmp_path, old, new, message):
    text = HAND.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=r"changed.lib: " + message):
        d.read_liberty(path)


def test_table_value_that_is_not_finite_fails(tmp_path):
    # the first row of handinv's cell_rise table, the first table after the cell's name
    text = HAND.read_text()
    start = text.index("cell (handinv) {")
    at = text.index('"0.041, 0.073, 0.105"', start)
    path = tmp_path / "nan.lib"
    path.write_text(text[:at] + '"0.041, nan, 0.105"' + text[at + len('"0.041, 0.073, 0.105"'):])
    with pytest.raises(DatasheetError, match=r"^handinv Y from A cell_rise: table cell_rise has a value that is not "
                                             r"a finite number$"):
        d.fo4(d.read_liberty(path), "handinv")


# LEAKAGE

def test_leakage_by_clock_level_in_both_orders(hand):
    assert d.leakage(hand, "handopl") == d.Leakage(1.0, 20.0, 60.0)
    assert d.leakage(hand, "handopl_reversed") == d.Leakage(1.0, 60.0, 20.0)


def test_leakage_of_a_cell_with_no_clock(hand):
    assert d.leakage(hand, "handinv") == d.Leakage(1.0)


@pytest.mark.parametrize("name, message", [
    ("three_states", r"three_states has 1 leakage states with CLK low and 2 with CLK high"),
    ("or_state", r"or_state leakage_power: cannot read condition 'A\|CLK'"),
    ("no_clock_state", r"no_clock_state leakage_power: condition '!A' does not name CLK"),
])
def test_broken_leakage_fails(hand, name, message):
    with pytest.raises(DatasheetError, match=message):
        d.leakage(hand, name)


def test_our_leakage_means_split_the_cell_figure(ours):
    # every state once, so the two means average to cell_leakage_power
    for name in ("ovtri_oplinv_1", "ovtri_oplnor3_1"):
        found = d.leakage(ours, name)
        assert (found.clock_low + found.clock_high) / 2 == pytest.approx(found.cell, rel=1e-5)


# PAGES

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_page_of_an_opl_cell(found):
    text = d.page(d.sheet(c.by_name("ovtri_oplinv_1"), found), "the command", "The run.")
    lines = text.splitlines()
    assert lines[0] == "<!-- Generated by `the command`. Do not edit. -->"
    assert lines[2] == "# ovtri_oplinv_1"
    assert lines[4] == ("The cell computes Y = `!(CLK & A)`. CLK low precharges Y and holds it high, and with CLK "
                        "high the cell computes its function of A. The Liberty marks the cell dont_use, so synthesis "
                        "never maps logic onto it. CLK is a clock pin whose rising edge launches the fall of the "
                        "output and whose falling edge launches its rise, and `python -m ovtri.sdc` writes the "
                        "constraints of a netlist that uses the cell.")
    assert "| pin | direction | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |" in lines
    capacitances = []
    for corner in (TYPICAL, SLOW, FAST):
        pin = found[corner][0].one("cell", "ovtri_oplinv_1").one("pin", "CLK").attributes
        rise, fall = float(pin["rise_capacitance"]) * 1e3, float(pin["fall_capacitance"]) * 1e3
        capacitances.append(f"{rise:.2f} / {fall:.2f}")
    assert f"| CLK | input | {' | '.join(capacitances)} |" in lines
    assert "| CLK | input | 5.22 / 5.09 | 5.03 / 4.91 | 5.42 / 5.29 |" in lines
    assert "| area (um2) | 19.35 | 5.44 |" in lines
    assert ("| figure | unit | ours typ_1p20V_25C | kit typ_1p20V_25C | ours slow_1p08V_125C | kit slow_1p08V_125C "
            "| ours fast_1p32V_m40C | kit fast_1p32V_m40C |") in lines
    delays = []
    for corner in (TYPICAL, SLOW, FAST):
        ours, kit = found[corner]
        delays += [f"{d.fo4(ours, 'ovtri_oplinv_1').fall * 1e3:.1f}", f"{d.fo4(kit, 'sg13g2_inv_1').fall * 1e3:.1f}"]
    assert f"| FO4 fall delay from A, CLK high | ps | {' | '.join(delays)} |" in lines
    leak = [d.leakage(found[corner][0], "ovtri_oplinv_1").clock_high for corner in (TYPICAL, SLOW, FAST)]
    assert (f"| leakage, mean of the states with CLK high | pW | {leak[0]:.1f} | - | {leak[1]:.1f} | - "
            f"| {leak[2]:.1f} | - |") in lines
    assert ("At each corner our ovtri_oplinv_1 stands beside the kit's sg13g2_inv_1. An FO4 delay is read from the "
            "tables of its arc at a load of 4 times the capacitance of pin A, with the arc's own output slew as its "
            "input slew. The kit's sg13g2_inv_1 has no CLK pin, so its CLK figures are shown as -. The latest fall "
            "of a data input is its Liberty check against CLK (non_seq_setup_rising): the output, held high with "
            "1 fF on it, keeps 0.7 VDD if the input falls no later than this after CLK's rise, both at 50 % of "
            "VDD. The kit's sg13g2_inv_1 has no such check, so it is shown as -.") in lines
    checks = [-liberty.values(found[corner][0].one("cell", "ovtri_oplinv_1").one("pin", "A").one("timing")
                              .one("fall_constraint"))[1][1] * 1e3 for corner in (TYPICAL, SLOW, FAST)]
    assert (f"| latest fall of A after CLK rises, both in 516 ps | ps | {checks[0]:.1f} | - | {checks[1]:.1f} | - "
            f"| {checks[2]:.1f} | - |") in lines
    assert lines[-1] == "The run."


def test_input_check_is_read_at_the_middle_of_the_grid(found):
    ours = found[TYPICAL][0]
    assert d.input_check(ours, "ovtri_oplnor3_1", "B") * 1e3 == pytest.approx(156.1, abs=0.5)
    # a point between the grid's, by hand from its four neighbours
    table = liberty.values(ours.one("cell", "ovtri_oplinv_1").one("pin", "A").one("timing").one("fall_constraint"))
    slews = (0.0186, 0.51636)
    share = (0.3 - slews[0]) / (slews[1] - slews[0])
    low = table[0][0] + share * (table[0][1] - table[0][0])
    high = table[1][0] + share * (table[1][1] - table[1][0])
    assert d.input_check(ours, "ovtri_oplinv_1", "A", slew=0.3) == pytest.approx(-(low + share * (high - low)))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("timing_type : non_seq_setup_rising;", "timing_type : non_seq_hold_rising;", 1),
     "ovtri_oplinv_1 pin A: 0 non_seq_setup_rising groups, not one against CLK"),
    (lambda text: text.replace("variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;"),
     "ovtri_oplinv_1 pin A non_seq_setup_rising fall_constraint: template ovtri_constraint_4x4 has variables "
     "related_pin_transition, related_pin_transition, not constrained_pin_transition, related_pin_transition"),
])
def test_garbled_input_check_fails(found, edit, message):
    text = (ROOT / "lib" / f"ovtri_{TYPICAL}.lib").read_text()
    with pytest.raises(d.DatasheetError) as error:
        d.input_check(liberty.read(edit(text)), "ovtri_oplinv_1", "A")
    assert str(error.value) == message


def test_page_of_the_nor3_names_the_side_states(found):
    lines = d.page(d.sheet(c.by_name("ovtri_oplnor3_1"), found), "the command", "The run.").splitlines()
    labels = [line.split(" | ")[0] for line in lines if line.startswith("| FO4 ")]
    assert labels == ["| FO4 load, 4 x capacitance of A",
                      "| FO4 rise delay from A, CLK high, B and C low",
                      "| FO4 fall delay from A, CLK high, B and C low",
                      "| FO4 rise delay from B, CLK high, A and C low",
                      "| FO4 fall delay from B, CLK high, A and C low",
                      "| FO4 rise delay from C, CLK high, A and B low",
                      "| FO4 fall delay from C, CLK high, A and B low",
                      "| FO4 rise delay from CLK, A, B or C high, slowest of 7 states",
                      "| FO4 fall delay from CLK, A, B or C high, slowest of 7 states"]


def test_page_of_the_tap_has_no_pin_and_no_fo4(found):
    text = d.page(d.sheet(c.by_name("ovtri_tap_1"), found), "the command", "The run.")
    assert "The cell has no logic function and no signal pin." in text
    assert "FO4" not in text and "| pin |" not in text and "capacitance" not in text
    assert "| figure | ovtri_tap_1 | sg13g2_fill_1 |" in text
    assert "| leakage, cell_leakage_power | pW | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |" in text


def test_page_of_a_tie_cell_has_leakage_by_corner(found):
    text = d.page(d.sheet(c.by_name("ovtri_tiehi_1"), found), "the command", "The run.")
    assert "| Y | output | - | - | - |" in text and "Input capacitances" not in text and "FO4" not in text
    assert "| leakage, cell_leakage_power | pW | 14.8 | 58.1 | 5.1 | 14.3 | 41.3 | 230.9 |" in text


@pytest.mark.parametrize("name, pin, words", [
    ("ovtri_inv_1", "A", ""),
    ("ovtri_oplinv_1", "A", "CLK high"),
    ("ovtri_oplinv_1", "CLK", "A high"),
    ("ovtri_oplnor3_1", "B", "CLK high, A and C low"),
    ("ovtri_oplnor3_1", "CLK", "A, B or C high, slowest of 7 states"),
])
def test_side_state_of_our_arcs(name, pin, words):
    assert d.side_state(c.by_name(name), pin) == words


@pytest.mark.parametrize("function, inputs, words", [
    ("!(CLK & !(A & B))", ("A", "B", "CLK"), "A or B low, slowest of 3 states"),
    ("!(CLK & (A | (B & C)))", ("A", "B", "C", "CLK"), "slowest of 5 states"),
    ("!(CLK & A & B)", ("A", "B", "CLK"), "A and B high"),
])
def test_side_state_of_made_up_clock_arcs(function, inputs, words):
    assert d.side_state(c.Cell("made_up", function, inputs, "Y"), "CLK") == words


def test_pin_that_never_switches_the_output_fails():
    with pytest.raises(DatasheetError, match=r"made_up: no state of the other inputs lets A switch Y"):
        d.side_state(c.Cell("made_up", "!CLK", ("A", "CLK"), "Y"), "A")


def test_opl_sentence_needs_clk_low_to_hold_the_output_high():
    assert d.precharge(c.by_name("ovtri_inv_1")) == ""
    assert d.precharge(c.by_name("ovtri_oplnor3_1")) == ("CLK low precharges Y and holds it high, and with CLK "
                                                        "high the cell computes its function of A, B and C.")
    with pytest.raises(DatasheetError, match=r"made_up: CLK low does not hold Y high in '!\(CLK \| A\)'"):
        d.precharge(c.Cell("made_up", "!(CLK | A)", ("A", "CLK"), "Y"))


def test_kit_liberty_of_another_corner_fails(ours, hand):
    with pytest.raises(DatasheetError, match=r"the kit's Liberty datasheet_cases is at 1.08 V and 125 C, "
                                             r"ours at 1.2 V and 25 C"):
        d.same_corner(ours, hand)


@pytest.mark.parametrize("corner, message", [
    (SLOW, r"Liberty ovtri_typ_1p20V_25C is at 1.2 V and 25 C, the corner slow_1p08V_125C at 1.08 V and 125 C"),
    (FAST, r"Liberty ovtri_typ_1p20V_25C is at 1.2 V and 25 C, the corner fast_1p32V_m40C at 1.32 V and -40 C"),
])
def test_liberty_away_from_its_corner_fails(ours, corner, message):
    d.at_corner(ours, bench.corner_by_name(TYPICAL))
    with pytest.raises(DatasheetError, match=message):
        d.at_corner(ours, bench.corner_by_name(corner))


def test_cell_missing_from_the_kit_liberty_fails(found):
    described = c.by_name("ovtri_inv_1")
    described.nearest_kit = "nokit_inv_1"
    with pytest.raises(DatasheetError, match=r"Liberty sg13g2_stdcell_typ_1p20V_25C has 0 cells nokit_inv_1"):
        d.sheet(described, found)


@pytest.mark.parametrize("name, kit, message", [
    ("ovtri_oplnor3_1", "sg13g2_inv_1", r"the kit's sg13g2_inv_1 has no pin B of ovtri_oplnor3_1"),
    ("ovtri_inv_1", "sg13g2_tiehi", r"the kit's sg13g2_tiehi has no pin A of ovtri_inv_1"),
])
def test_kit_cell_without_the_pin_fails(found, name, kit, message):
    described = c.by_name(name)
    described.nearest_kit = kit
    with pytest.raises(DatasheetError, match=message):
        d.sheet(described, found)


def test_area_is_one_figure_at_every_corner():
    def cell(area):
        return liberty.Group("cell", ["made_up"], {"area": area})

    assert d.one_area({TYPICAL: cell("2.5"), SLOW: cell("2.5")}, "made_up") == 2.5
    for areas, text in ((("2.5", "2.75"), "2.5 um2 at typ_1p20V_25C, 2.75 um2 at slow_1p08V_125C"),
                        (("2.75", "2.5"), "2.75 um2 at typ_1p20V_25C, 2.5 um2 at slow_1p08V_125C")):
        with pytest.raises(DatasheetError, match=f"made_up has the areas {text}"):
            d.one_area({TYPICAL: cell(areas[0]), SLOW: cell(areas[1])}, "made_up")


def test_liberty_pins_other_than_the_description_fail(found):
    described = c.by_name("ovtri_inv_1")
    described.inputs = ("A", "B")
    with pytest.raises(DatasheetError, match=r"ovtri_inv_1: the Liberty has pins A, Y, the cell description A, B, Y"):
        d.sheet(described, found)


def test_liberty_function_other_than_the_description_fails(found):
    described = c.by_name("ovtri_inv_1")
    described.function = "A"
    with pytest.raises(DatasheetError, match=r"ovtri_inv_1: the Liberty's function '!A' at typ_1p20V_25C is not "
                                             r"the cell description's 'A'"):
        d.sheet(described, found)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"ovtri_inv_1.gds: no such GDS"):
        d.gds_path(tmp_path, "ovtri_inv_1")


def test_garbled_gds_fails(tmp_path):
    message = r"datasheet_garbled_gds.txt: KLayout cannot read it \(Stream has unknown format\)"
    with pytest.raises(DatasheetError, match=message):
        d.draw(CASES / "datasheet_garbled_gds.txt", "datasheet_garbled", tmp_path / "garbled.png", d.layer_properties())
    assert not list(tmp_path.iterdir())


def test_gds_of_another_cell_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"ovtri_inv_1.gds: top cells are ovtri_inv_1, not ovtri_tap_1"):
        d.draw(d.gds_path(GDS, "ovtri_inv_1"), "ovtri_tap_1", tmp_path / "tap.png", d.layer_properties())


def test_picture_keeps_the_cell_shape(tmp_path):
    png = tmp_path / "inv.png"
    d.draw(d.gds_path(GDS, "ovtri_inv_1"), "ovtri_inv_1", png, d.layer_properties(), annotated=True)
    width, height = png_size(png)
    assert height == d.PICTURE_HEIGHT
    # ovtri_inv_1 spans 2.70 by 5.65 um with its n-well, and 0.7 um below it hold the scale bar
    assert width == round(d.PICTURE_HEIGHT * 2.70 / 6.35)
    assert png.stat().st_size < PNG_BYTES


def test_plain_picture_is_the_cell_alone(tmp_path):
    # the block's picture is drawn plain, with no margin and no scale bar
    png = tmp_path / "inv.png"
    d.draw(d.gds_path(GDS, "ovtri_inv_1"), "ovtri_inv_1", png, d.layer_properties())
    assert png_size(png) == (round(d.PICTURE_HEIGHT * 2.70 / 5.65), d.PICTURE_HEIGHT)


def test_picture_of_a_narrow_cell_holds_its_labels(tmp_path):
    # ovtri_tap_1 is 1.26 um wide, and its VDD label starts 0.63 um from its left edge
    png = tmp_path / "tap.png"
    d.draw(d.gds_path(GDS, "ovtri_tap_1"), "ovtri_tap_1", png, d.layer_properties(), annotated=True)
    assert png_size(png) == (round(d.PICTURE_HEIGHT * (0.63 + 3 * d.CHARACTER_UM) / 6.35), d.PICTURE_HEIGHT)


def labels(name):
    layout = klayout.db.Layout()
    layout.read(str(d.gds_path(GDS, name)))
    shapes = layout.top_cell().shapes(layout.find_layer(8, 25))
    return {shape.text_string: (shape.text.x * layout.dbu, shape.text.y * layout.dbu) for shape in shapes.each()}


def black(png, left, bottom, right, top, frame):
    """Black pixels of a picture of frame (um) inside a box (um)."""
    pixels = klayout.lay.PixelBuffer.read_png(str(png))
    scale = pixels.height() / frame.height()
    columns = range(max(0, int((left - frame.left) * scale)), min(pixels.width(), int((right - frame.left) * scale)))
    rows = range(max(0, int((frame.top - top) * scale)), min(pixels.height(), int((frame.top - bottom) * scale)))
    return [(x, y) for x in columns for y in rows if pixels.pixel(x, y) & 0xffffff == BLACK]


@pytest.mark.parametrize("name", ["ovtri_oplnor3_1", "ovtri_tap_1"])
def test_picture_shows_the_pin_names(tmp_path, name):
    layout = klayout.db.Layout()
    layout.read(str(d.gds_path(GDS, name)))
    frame = d.framed(layout, layout.top_cell())
    shown = tmp_path / "shown.png"
    d.draw(d.gds_path(GDS, name), name, shown, d.layer_properties(), annotated=True)

    # the same cell without its labels, whose frame keeps its left and top edges and its scale
    layout.clear_layer(layout.find_layer(8, 25))
    (tmp_path / "bare").mkdir()
    layout.write(str(tmp_path / "bare" / f"{name}.gds"))
    hidden = tmp_path / "hidden.png"
    d.draw(d.gds_path(tmp_path / "bare", name), name, hidden, d.layer_properties(), annotated=True)

    found = labels(name)
    assert {"VDD", "VSS"} <= set(found)
    for text, (x, y) in found.items():
        # one character's box right above the label's origin, clear of its neighbours 0.48 um away
        box = (x, y, x + d.CHARACTER_UM, y + d.TEXT_UM)
        assert len(black(shown, *box, frame)) > 20, text
        assert black(hidden, *box, frame) == [], text


def test_picture_has_a_scale_bar_of_one_micron(tmp_path):
    layout = klayout.db.Layout()
    layout.read(str(d.gds_path(GDS, "ovtri_oplnor3_1")))
    frame = d.framed(layout, layout.top_cell())
    png = tmp_path / "nor3.png"
    d.draw(d.gds_path(GDS, "ovtri_oplnor3_1"), "ovtri_oplnor3_1", png, d.layer_properties(), annotated=True)

    # the bar runs along the margin's upper half, its label below
    bar = black(png, frame.left, frame.bottom + d.MARGIN_UM / 2, frame.right, frame.bottom + d.MARGIN_UM, frame)
    assert bar
    row = max({y for x, y in bar}, key=lambda y: sum(1 for x, other in bar if other == y))
    columns = [x for x, y in bar if y == row]
    scale = d.PICTURE_HEIGHT / frame.height()
    assert max(columns) - min(columns) == pytest.approx(d.SCALE_UM * scale, abs=2)
    assert min(columns) == pytest.approx(d.MARGIN_UM / 4 * scale, abs=2)
    assert len(black(png, frame.left, frame.bottom, frame.right, frame.bottom + d.MARGIN_UM / 2, frame)) > 20


def test_committed_pages_are_current(tmp_path, monkeypatch):
    # the pages are regenerated with the run they name, so only the folder in their command differs
    pages = sorted(PAGES.glob("*.md"))
    assert [page.stem for page in pages] == sorted(cell.name for cell in c.library())
    command = shlex.split(pages[0].read_text().splitlines()[0].split("`")[1])
    run = command[command.index("--run") + 1]
    monkeypatch.chdir(ROOT)
    assert d.main(["--lib", "lib", "--gds", "build/gds", "--out", str(tmp_path), "--run", run]) == 0
    for page in pages:
        committed, fresh = page.read_text().splitlines(), (tmp_path / page.name).read_text().splitlines()
        assert committed[0] == fresh[0].replace(shlex.quote(str(tmp_path)), "doc/datasheets")
        assert committed[1:] == fresh[1:], page.name
        assert (PAGES / f"{page.stem}.png").stat().st_size < PNG_BYTES
        assert png_size(PAGES / f"{page.stem}.png") == png_size(tmp_path / f"{page.stem}.png")


# COMMAND LINE

def corner_folder(folder, pattern, files):
    """A Liberty folder of links, one per corner, to the given files (None leaves the corner out)."""
    folder.mkdir()
    for corner, source in files.items():
        if source is not None:
            (folder / pattern.format(corner=corner)).symlink_to(source)
    return folder


def ours_at(corner):
    return LIB / d.OWN_LIBERTY.format(corner=corner)


def kit_at(corner):
    return d.kit_folder() / d.KIT_LIBERTY.format(corner=corner)


def garbled(folder, source):
    folder.mkdir(exist_ok=True)
    text = source.read_text()
    path = folder / "garbled.lib"
    path.write_text(text[:len(text) // 2])
    return path


@pytest.mark.parametrize("case, message", [
    ("no_lib", "nothing/ovtri_typ_1p20V_25C.lib: no such Liberty"),
    ("no_slow", "ours/ovtri_slow_1p08V_125C.lib: no such Liberty"),
    ("no_kit_fast", "kit/sg13g2_stdcell_fast_1p32V_m40C.lib: no such Liberty"),
    ("typ_as_slow", "the kit's Liberty sg13g2_stdcell_slow_1p08V_125C is at 1.08 V and 125 C, ours at 1.2 V and 25 C"),
    ("both_typ_as_slow", "Liberty ovtri_typ_1p20V_25C is at 1.2 V and 25 C, the corner slow_1p08V_125C at 1.08 V "
                         "and 125 C"),
    ("garbled_fast", "ours/ovtri_fast_1p32V_m40C.lib: expected ';', found 'the end'"),
    ("ours_as_kit", "Liberty ovtri_typ_1p20V_25C has 0 cells sg13g2_inv_1, not one"),
    ("no_gds", "nothing/ovtri_inv_1.gds: no such GDS"),
])
def test_command_fails_loudly(case, message, tmp_path, capsys, monkeypatch):
    corners = (TYPICAL, SLOW, FAST)
    ours = {corner: ours_at(corner) for corner in corners}
    kit = {corner: kit_at(corner) for corner in corners}
    arguments = []
    if case == "no_lib":
        arguments = ["--lib", "nothing"]
    elif case == "no_gds":
        arguments = ["--gds", "nothing"]
    else:
        if case == "no_slow":
            ours[SLOW] = None
        elif case == "no_kit_fast":
            kit[FAST] = None
        elif case == "typ_as_slow":
            ours[SLOW] = ours[TYPICAL]
        elif case == "both_typ_as_slow":
            ours[SLOW], kit[SLOW] = ours[TYPICAL], kit[TYPICAL]
        elif case == "garbled_fast":
            ours[FAST] = garbled(tmp_path / "sources", ours[FAST])
        elif case == "ours_as_kit":
            kit = dict(ours)
        arguments = ["--lib", str(corner_folder(tmp_path / "ours", d.OWN_LIBERTY, ours)),
                     "--kit-lib", str(corner_folder(tmp_path / "kit", d.KIT_LIBERTY, kit))]
    out = tmp_path / "out"
    monkeypatch.chdir(ROOT)
    assert d.main(arguments + ["--out", str(out), "--run", "a run"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("ovtri.datasheet: ") and message in error, error
    assert not out.exists()


def test_module_without_pdk_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["PYTHONPATH"] = str(ROOT)
    command = [sys.executable, "-m", "ovtri.datasheet", "--out", str(tmp_path), "--run", "a run"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 2
    assert result.stderr == "ovtri.datasheet: PDK_ROOT is not set\n"


# SECOND SIMULATION OF THE FO4 FIGURES

# inputs held at their non-controlling level, by cell and driven pin
FO4_SIDES = {("ovtri_inv_1", "A"): {}, ("ovtri_oplnor3_1", "A"): {"B": "vss", "C": "vss", "CLK": "vdd"},
             ("ovtri_oplinv_1", "A"): {"CLK": "vdd"}, ("ovtri_oplinv_1", "CLK"): {"A": "vdd"}}
CHAINS = (("ovtri_inv_1", "A"), ("ovtri_oplnor3_1", "A"), ("ovtri_oplinv_1", "CLK"))
# On the Liberty of the shaped input edge the chains come out below the tables: ovtri_inv_1 67.6 ps rising
# and 68.7 ps falling against 77.0 and 74.8 ps, ovtri_oplnor3_1 180.6 and 147.4 ps against 212.1 and 154.6 ps,
# and the CLK chain of ovtri_oplinv_1 83.4 and 78.8 ps against 89.1 and 85.5 ps. A factor of 2 fails. A swap
# of rise and fall is caught by the NOR3's fall, because its two tables differ by 37 %.
FO4_TOLERANCE = 0.10
WINDOW_S = 1.5e-9          # one input edge each, the slower NOR3 chain settles in 1.2 ns
RAMP_S = 100e-12
FIRST_S = 100e-12
PRINT_S = 0.5e-12
SETTLED = 0.02             # share of VDD from the rail at a window's end
FIGURES = ("fo4_rise", "fo4_fall", "y_low", "y_high")


def fo4_deck(name, pin, netlist, corner, models):
    """A copy of the cell drives the cell, which drives four copies, and every copy sees four more.

    The chain is driven at pin, and the loads at A, so that the cell's load is that of the Liberty's
    FO4. On a CLK chain the driving copy sees one CLK pin and three A pins.
    """
    cell_ports = speed.ports(netlist.read_text(), name, netlist)

    def copies(copy, a, y, count=1, driven=pin):
        nets = {driven: a, "Y": y, "VDD": "vdd", "VSS": "vss", **FO4_SIDES[name, driven]}
        return speed.instance(copy, name, cell_ports, nets, count)

    half = corner.vdd / 2
    second = FIRST_S + WINDOW_S
    lines = [f"* FO4 of {name}", *bench.header(corner, models), f".include {netlist.resolve()}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vin in 0 pwl(0 0 {FIRST_S:g} 0 {FIRST_S + RAMP_S:g} {{vdd}} {second:g} {{vdd}} "
             f"{second + RAMP_S:g} 0)"]

    # Every load drives four loads of its own. With open outputs the loads switch early and their
    # Miller charge slows the cell's fall by 17 % against the tables.
    for copy, a, y, others in (("shape", "in", "n1", 3), ("drive", "n1", "n2", 3), ("dut", "n2", "y", 4)):
        lines += [copies(copy, a, y), copies(f"{copy}_load", y, f"{y}_l", others, "A"),
                  copies(f"{copy}_far", f"{y}_l", f"{y}_ll", 4 * others, "A")]

    lines += [".control",
              f"tran {PRINT_S:g} {2 * WINDOW_S:g} 0 {PRINT_S:g}",
              f"meas tran fall_delay trig v(n2) val={half:g} rise=1 targ v(y) val={half:g} fall=1",
              f"meas tran rise_delay trig v(n2) val={half:g} td={WINDOW_S:g} fall=1 "
              f"targ v(y) val={half:g} td={WINDOW_S:g} rise=1",
              f"meas tran low find v(y) at={WINDOW_S:g}",
              f"meas tran high find v(y) at={2 * WINDOW_S:g}",
              'echo "fo4_rise = $&rise_delay"', 'echo "fo4_fall = $&fall_delay"',
              'echo "y_low = $&low"', 'echo "y_high = $&high"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_fo4(name, pin, folder):
    """Rise and fall delay of the cell's FO4 chain driven at pin, in ns."""
    netlist = EXTRACTED / f"{name}.spice"
    assert netlist.is_file(), f"{netlist} is missing: the Makefile extracts it before pytest"
    corner = bench.corner_by_name(TYPICAL)
    models, osdi = bench.kit_files()
    log = bench.simulate(fo4_deck(name, pin, netlist, corner, models), folder, osdi).read_text()
    bench.check_log(log)
    # ngspice also prints each measure with its trig and targ times, which are not figures
    found = bench.figures("\n".join(line for line in log.splitlines() if line.startswith(FIGURES)))
    assert sorted(found) == sorted(FIGURES), log
    assert found["y_low"] < SETTLED * corner.vdd and found["y_high"] > (1 - SETTLED) * corner.vdd, found
    return {"rise": found["fo4_rise"] * 1e9, "fall": found["fo4_fall"] * 1e9}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return {(name, pin): simulated_fo4(name, pin, tmp_path_factory.mktemp(f"{name}_{pin}")) for name, pin in CHAINS}


@pytest.mark.parametrize("name, pin, edge", [
    pytest.param("ovtri_inv_1", "A", "rise", marks=pytest.mark.xfail(strict=True, reason=(
        "the chain rises in 67.6 ps, 12.2 % short of the Liberty's 77.0 ps, whose lumped load of four full "
        "Miller pin capacitances is heavier than four switching copies"))),
    ("ovtri_inv_1", "A", "fall"),
    pytest.param("ovtri_oplnor3_1", "A", "rise", marks=pytest.mark.xfail(strict=True, reason=(
        "the chain of the NOR3 order kept at 45 ps rises in 180.6 ps, 14.9 % short of the Liberty's 212.1 ps"))),
    ("ovtri_oplnor3_1", "A", "fall"),
    ("ovtri_oplinv_1", "CLK", "rise"),
    ("ovtri_oplinv_1", "CLK", "fall"),
])
def test_simulated_fo4_matches_the_liberty(simulated, ours, name, pin, edge):
    derived = d.fo4(ours, name, pin)
    found = simulated[name, pin]
    assert found[edge] == pytest.approx(getattr(derived, edge), rel=FO4_TOLERANCE), found


@pytest.mark.xfail(strict=True, reason=(
    "the NOR3 chain rises in 180.6 ps, nearer the Liberty's fall of 154.6 ps than its rise of 212.1 ps"))
def test_simulated_fo4_keeps_rise_and_fall_apart(simulated, ours):
    # the Liberty gives 212.1 ps rising and 154.6 ps falling, the chain 180.6 and 147.4 ps
    found = simulated["ovtri_oplnor3_1", "A"]
    derived = d.fo4(ours, "ovtri_oplnor3_1")
    assert derived.rise > 1.3 * derived.fall
    figures = f"simulated {found}, Liberty rise {derived.rise:.4g} and fall {derived.fall:.4g} ns"
    assert abs(found["rise"] - derived.rise) < abs(found["rise"] - derived.fall), figures
    assert abs(found["fall"] - derived.fall) < abs(found["fall"] - derived.rise), figures


# USE IN TOOLS

def test_a_static_cell_has_no_use_sentence(found):
    cells = {corner: d.cell_group(ours, "ovtri_inv_1") for corner, (ours, _) in found.items()}
    assert d.use(cells, "ovtri_inv_1") == ""


def test_use_sentence_of_a_clocked_cell(found):
    cells = {corner: d.cell_group(ours, "ovtri_oplnor3_1") for corner, (ours, _) in found.items()}
    assert d.use(cells, "ovtri_oplnor3_1").startswith("The Liberty marks the cell dont_use, so synthesis never "
                                                     "maps logic onto it. CLK is a clock pin whose rising edge")


@pytest.mark.parametrize("attribute, pin", [("dont_use", None), ("clock", "CLK")])
def test_corners_that_disagree_on_use_fail(found, attribute, pin):
    text = (LIB / f"ovtri_{SLOW}.lib").read_text()
    cells = {corner: d.cell_group(ours, "ovtri_oplinv_1") for corner, (ours, _) in found.items()}
    changed = liberty.read(text).one("cell", "ovtri_oplinv_1")
    target = changed.one("pin", pin) if pin else changed
    del target.attributes[attribute]
    cells[SLOW] = changed
    with pytest.raises(DatasheetError, match="^ovtri_oplinv_1: the corners' Liberty disagree on dont_use or the "
                                             "clock pins$"):
        d.use(cells, "ovtri_oplinv_1")

