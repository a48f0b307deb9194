import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy
import pytest

from ovtri import bench, char, liberty, speed
from ovtri import edge as shaped
from ovtri import cells as c
from ovtri.bench import BenchError
from ovtri.char import CharError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
PS = 1e-12
FS = 1e-15


def near(value, rel=1e-12):
    """pytest.approx with no absolute slack, whose default of 1e-12 would pass any picosecond or femtojoule."""
    return pytest.approx(value, rel=rel, abs=0)


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: the Makefile extracts it before pytest"
    return path


# LOGIC

@pytest.mark.parametrize("function, values, expected", [
    ("A", {"A": 1}, 1),
    ("!A", {"A": 1}, 0),
    ("!A", {"A": 0}, 1),
    ("!!A", {"A": 0}, 0),
    ("A & B", {"A": 1, "B": 0}, 0),
    ("A&B", {"A": 1, "B": 1}, 1),
    ("A | B", {"A": 0, "B": 0}, 0),
    ("A | B", {"A": 0, "B": 1}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A ^ B", {"A": 1, "B": 0}, 1),
    ("1", {}, 1),
    ("0", {}, 0),
    ("!0", {}, 1),
    ("A & 1", {"A": 1}, 1),
    ("A | 0", {"A": 0}, 0),
    ("!(CLK & (A | B | C))", {"A": 0, "B": 0, "C": 1, "CLK": 1}, 0),
    ("!(CLK & (A | B | C))", {"A": 0, "B": 0, "C": 0, "CLK": 1}, 1),
    ("!(CLK & (A | B | C))", {"A": 1, "B": 1, "C": 1, "CLK": 0}, 1),
])
def test_every_operator(function, values, expected):
    assert char.evaluate(function, values) == expected


@pytest.mark.parametrize("function, expected", [
    ("1 | 0 & 0", 1),      # from the left: (1 | 0) & 0 = 0
    ("1 ^ 1 & 0", 1),      # from the left: (1 ^ 1) & 0 = 0
    ("1 | 1 ^ 1", 1),      # from the left: (1 | 1) ^ 1 = 0
    ("0 & 1 ^ 1", 1),
    ("!1 | 1", 1),         # ! on the whole: !(1 | 1) = 0
    ("!(1 | 1)", 0),
    ("(1 | 0) & 0", 0),
    ("(1 | 1) ^ 1", 0),
    ("((1))", 1),
])
def test_and_binds_before_xor_before_or(function, expected):
    assert char.evaluate(function, {}) == expected


@pytest.mark.parametrize("function, message", [
    ("A & D", "function 'A & D' names D, which has no value"),
    ("A & - B", "function 'A & - B' has '-' where an operand must be"),
    ("A & 2", "function 'A & 2' has '2' where an operand must be"),
    ("A - B", "function 'A - B' has '-' after its end"),
    ("(A & B", r"function '\(A & B' leaves a parenthesis open"),
    ("!(A | (B)", r"function '!\(A \| \(B\)' leaves a parenthesis open"),
    ("A & B)", r"function 'A & B\)' has '\)' after its end"),
    ("A B", "function 'A B' has 'B' after its end"),
    ("10", "function '10' has '0' after its end"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(CharError, match=f"^{message}$"):
        char.evaluate(function, {"A": 1, "B": 0})


@pytest.mark.parametrize("function", ["A &", "", "!", "!(A | "])
def test_function_cut_short_says_where(function):
    with pytest.raises(CharError, match=f"^function '{re.escape(function)}' ends where an operand must be$"):
        char.evaluate(function, {"A": 1})


# ARCS

def test_nor3_arcs_and_side_states():
    found = {arc.pin: arc for arc in char.arcs(c.oplnor3_1())}
    assert list(found) == ["A", "B", "C", "CLK"]
    assert {arc.sense for arc in found.values()} == {"negative_unate"}
    assert found["A"].states == ((("B", 0), ("C", 0), ("CLK", 1)),)
    assert found["C"].states == ((("A", 0), ("B", 0), ("CLK", 1)),)
    states = found["CLK"].states
    assert len(states) == 7 and len(set(states)) == 7
    for state in states:
        levels = dict(state)
        assert sorted(levels) == ["A", "B", "C"]
        assert levels["A"] | levels["B"] | levels["C"] == 1


def test_inverter_and_opl_inverter_arcs():
    assert char.arcs(c.inv_1()) == [char.Arc("A", "negative_unate", ((),))]
    assert char.arcs(c.oplinv_1()) == [char.Arc("A", "negative_unate", ((("CLK", 1),),)),
                                       char.Arc("CLK", "negative_unate", ((("A", 1),),))]


def test_positive_unate_arc():
    cell = c.Cell("and2", "A & B", ("A", "B"), "Y")
    assert char.arcs(cell) == [char.Arc("A", "positive_unate", ((("B", 1),),)),
                               char.Arc("B", "positive_unate", ((("A", 1),),))]


def test_non_unate_cell_fails():
    cell = c.Cell("xor2", "A ^ B", ("A", "B"), "Y")
    with pytest.raises(CharError, match="^xor2: pin A is not unate, which ovtri.char does not handle$"):
        char.arcs(cell)


@pytest.mark.parametrize("cell", [c.tiehi_1(), c.tielo_1(), c.tap_1()])
def test_tie_and_tap_cells_have_no_arc(cell):
    assert char.arcs(cell) == []


@pytest.mark.parametrize("cell, pins", [(c.oplnor3_1(), ["A", "B", "C"]), (c.oplinv_1(), ["A"]), (c.inv_1(), [])])
def test_data_pins_are_the_inputs_of_a_clocked_cell_but_its_clock(cell, pins):
    assert char.data_pins(cell) == pins


def test_constraint_grid_is_the_kit_one():
    assert char.constraint_grid(TYPICAL) == ((0.0186, 0.51636, 1.263, 2.5074),) * 2


def test_jobs_hold_every_arc_every_check_and_one_leakage():
    found = char.jobs(["ovtri_inv_1", "ovtri_oplnor3_1", "ovtri_tiehi_1"], [TYPICAL])
    assert sorted(found) == sorted([
        ("arc", "ovtri_inv_1", TYPICAL, "A"), ("leakage", "ovtri_inv_1", TYPICAL, ""),
        *(("arc", "ovtri_oplnor3_1", TYPICAL, pin) for pin in ("A", "B", "C", "CLK")),
        *(("check", "ovtri_oplnor3_1", TYPICAL, pin) for pin in ("A", "B", "C")),
        ("leakage", "ovtri_oplnor3_1", TYPICAL, ""), ("leakage", "ovtri_tiehi_1", TYPICAL, "")])
    assert found[0] == ("arc", "ovtri_oplnor3_1", TYPICAL, "A")
    assert found[4] == ("check", "ovtri_oplnor3_1", TYPICAL, "A")
    assert all(kind == "leakage" for kind, *_ in found[-3:])


def test_clk_a_exchange_fault_differs_where_the_issue_says():
    # the fault clk_a_exchange_nor3 puts CLK on the logic gate of A and A on the foot
    patch = (CASES / "clk_a_exchange_nor3.patch").read_text()
    assert "+MNA Y CLK n1 VSS" in patch and "+MNF n1 A VSS VSS" in patch
    design = c.oplnor3_1().function
    copy = design.replace("CLK", "@").replace("A", "CLK").replace("@", "A")
    assert copy == "!(A & (CLK | B | C))"
    vector = {"CLK": 1, "A": 0, "B": 1, "C": 0}
    assert (char.evaluate(design, vector), char.evaluate(copy, vector)) == (0, 1)


# CHOICE OF SIDE STATE

@pytest.mark.parametrize("screen, expected", [
    ({0: [70 * PS, 30 * PS], 1: [50 * PS, 20 * PS]}, [0]),
    ({0: [50 * PS, 20 * PS], 1: [70 * PS, 30 * PS]}, [1]),
    ({0: [70 * PS, 20 * PS], 1: [50 * PS, 30 * PS]}, [0, 1]),
    ({0: [50 * PS, 30 * PS], 1: [70 * PS, 20 * PS]}, [0, 1]),
    ({0: [50 * PS, 30 * PS], 1: [50 * PS, 30 * PS]}, [0]),
    ({0: [40 * PS, 30 * PS], 1: [50 * PS, 30 * PS], 2: [50 * PS, 10 * PS]}, [0, 1]),
    ({3: [40 * PS], 5: [40 * PS], 4: [30 * PS]}, [3]),
])
def test_slowest_state_at_each_screening_point(screen, expected):
    assert char.slowest(screen) == expected


@pytest.mark.parametrize("screen, message", [
    ({}, "no side state was screened"),
    ({0: [70 * PS, 30 * PS], 1: [50 * PS]}, "side states were screened at different points"),
    ({0: [], 1: []}, "side states were screened at different points"),
])
def test_bad_screen_fails(screen, message):
    with pytest.raises(CharError, match=f"^{message}$"):
        char.slowest(screen)


# LOG

GOOD_LOG = """Circuit: * ovtri_inv_1 A to Y, typ_1p20V_25C
pavg                =  7.329958e-10 from=  2.000000e-09 to=  4.000000e-09
s1p0r_delay = 6.74351E-10
other_delay = oops
s10p0r_delay = 7.5E-10
s1p0r_slew = -3.12094E-11
Note: Simulation executed from .control section
"""
NAMES = ["s1p0r_delay", "s1p0r_slew"]


def test_good_log_gives_exact_values():
    assert char.printed(GOOD_LOG, NAMES) == {"s1p0r_delay": 6.74351e-10, "s1p0r_slew": -3.12094e-11}


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("s1p0r_slew = -3.12094E-11\n", ""),
     r"measure s1p0r_slew is missing from the log \(1 missing\)"),
    # state 10 does not stand in for state 1
    ("s10p0r_delay = 1\ns10p0r_slew = 1\n", r"measure s1p0r_delay is missing from the log \(2 missing\)"),
    (GOOD_LOG + "s1p0r_delay = 6.74351E-10\n", "measure s1p0r_delay is printed twice"),
    # what ngspice echoes for a measure that failed
    (GOOD_LOG.replace("-3.12094E-11", ""), "measure s1p0r_slew is not a number: 's1p0r_slew ='"),
    (GOOD_LOG.replace("-3.12094E-11", "-3.12.094E-11"),
     "measure s1p0r_slew is not a number: 's1p0r_slew = -3.12.094E-11'"),
    (GOOD_LOG + "Error: measure  m_delay  trig(TRIG) : out of interval\n",
     re.escape("ngspice reported an error: Error: measure  m_delay  trig(TRIG) : out of interval")),
])
def test_bad_log_fails(log, message):
    with pytest.raises(BenchError, match=f"^{message}$"):
        char.printed(log, NAMES)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_measure_that_is_not_finite_fails(text):
    with pytest.raises(CharError, match=f"^measure s1p0r_slew is not a number: 's1p0r_slew = {text}'$"):
        char.printed(GOOD_LOG.replace("-3.12094E-11", text), NAMES)


# ONE RUN

VDD = 1.2
CORNER = bench.Corner(TYPICAL, "tt", VDD, 25.0)
RISE = char.Run("r", (("B", 0),), 0.174, 0.039, "rise", 2e-9, 1e-12)
FALL = char.Run("f", (("B", 0),), 0.174, 0.039, "fall", 3e-9, 1e-12)
# 20 to 80 % in one time unit, 0 to 100 % in three
EDGE = shaped.check([[0, 0], [0.5, 0.2], [1.5, 0.8], [3, 1]], "the test edge")


def measures(run, **changed):
    """Printed values of a run of an inverting arc: an input rise takes Y down, an input fall up."""
    if run.edge == "rise":
        values = {"delay": 30 * PS, "slew": 40 * PS, "supply": -1 * FS, "load": -2 * FS, "input": -3 * FS,
                  "end": 0.0, "leak": -20e-9, "start": VDD}
    else:
        values = {"delay": 50 * PS, "slew": 60 * PS, "supply": -6 * FS, "load": 4 * FS, "input": 2.5 * FS,
                  "end": VDD, "leak": -20e-9, "start": 0.0}
    values.update(changed)
    return {f"{run.label}_{name}": value for name, value in values.items()}


def test_point_of_an_inverting_arc():
    fall = char.point(measures(RISE), RISE, CORNER, "negative_unate")
    rise = char.point(measures(FALL), FALL, CORNER, "negative_unate")
    assert fall.pop("output") == "fall" and rise.pop("output") == "rise"
    # 20 nA at 1.2 V over 20 ps and 2 ns, and over 20 ps and 3 ns
    assert fall == near({"delay": 30 * PS, "slew": 40 * PS, "supply": 1.2 * FS, "leakage": 4.848e-17,
                         "load": 0.0, "charge": 3 * FS})
    assert rise == near({"delay": 50 * PS, "slew": 60 * PS, "supply": 7.2 * FS, "leakage": 7.248e-17,
                         "load": 4.8 * FS, "charge": 2.5 * FS})


def test_point_of_a_following_arc():
    rise = char.point(measures(RISE, end=VDD, start=0.0, load=4 * FS), RISE, CORNER, "positive_unate")
    fall = char.point(measures(FALL, end=0.0, start=VDD, load=-2 * FS), FALL, CORNER, "positive_unate")
    assert (rise["output"], fall["output"]) == ("rise", "fall")
    assert (rise["delay"], rise["load"], rise["charge"]) == near((30 * PS, 4.8 * FS, 3 * FS))
    assert (fall["delay"], fall["load"], fall["charge"]) == near((50 * PS, 0.0, 2.5 * FS))


@pytest.mark.parametrize("sense, edge, output", [
    ("negative_unate", "rise", "fall"),
    ("negative_unate", "fall", "rise"),
    ("positive_unate", "rise", "rise"),
    ("positive_unate", "fall", "fall"),
])
def test_output_edge_follows_the_sense(tmp_path, sense, edge, output):
    assert char.output_edge(sense, edge) == output
    run = char.Run("r", (), 0.174, 0.039, edge, 2e-9, 1e-12)
    end, start = (VDD, 0.0) if output == "rise" else (0.0, VDD)
    values = measures(run, end=end, start=start)
    assert char.point(values, run, CORNER, sense)["output"] == output
    swapped = "positive_unate" if sense == "negative_unate" else "negative_unate"
    with pytest.raises(CharError, match=f"^r: output is at {end:g} V, not settled at the end of the window, "
                                        "which is too short$"):
        char.point(values, run, CORNER, swapped)

    # the deck measures the same output edge
    deck = char.arc_deck(c.inv_1(), ["A", "Y", "VDD", "VSS"], tmp_path / "inv.spice", CORNER,
                         tmp_path / "models.lib", char.Arc("A", sense, ((),)), [run], EDGE).splitlines()
    first, last = (0.24, 0.96) if output == "rise" else (0.96, 0.24)
    assert f"meas tran m_delay trig v(a) val=0.6 {edge}=1 targ v(y) val=0.6 {output}=1" in deck
    assert f"meas tran m_first when v(y)={first:g} {output}=1" in deck
    assert f"meas tran m_last when v(y)={last:g} {output}=1" in deck


@pytest.mark.parametrize("run, changed, sense, message", [
    # edges swapped against the sense
    (RISE, {}, "positive_unate", "output is at 0 V, not settled at the end of the window, which is too short"),
    (FALL, {}, "positive_unate", "output is at 1.2 V, not settled at the end of the window, which is too short"),
    # 2.1 % of VDD from the rail
    (RISE, {"end": 0.021 * VDD}, "negative_unate",
     "output is at 0.0252 V, not settled at the end of the window, which is too short"),
    (FALL, {"end": 0.979 * VDD}, "negative_unate",
     "output is at 1.175 V, not settled at the end of the window, which is too short"),
    (RISE, {"start": 0.979 * VDD}, "negative_unate", "output starts at 1.175 V, not at the other rail"),
    (FALL, {"start": 0.021 * VDD}, "negative_unate", "output starts at 0.0252 V, not at the other rail"),
    (RISE, {"slew": 0.0}, "negative_unate", "the edge gave slew 0 s and delay 3e-11 s"),
    (FALL, {"slew": -1 * PS}, "negative_unate", "the edge gave slew -1e-12 s and delay 5e-11 s"),
    (FALL, {"delay": -2e-9}, "negative_unate", "the edge gave slew 6e-11 s and delay -2e-09 s"),
    (FALL, {"delay": -1e-9}, "negative_unate", "the edge gave slew 6e-11 s and delay -1e-09 s"),
])
def test_bad_point_fails(run, changed, sense, message):
    with pytest.raises(CharError, match=f"^{run.label}: {message}$"):
        char.point(measures(run, **changed), run, CORNER, sense)


def test_output_just_inside_the_settled_band_passes():
    # 1.9 % of VDD from the rail at both ends of both windows
    fall = char.point(measures(RISE, end=0.019 * VDD, start=0.981 * VDD), RISE, CORNER, "negative_unate")
    rise = char.point(measures(FALL, end=0.981 * VDD, start=0.019 * VDD), FALL, CORNER, "negative_unate")
    assert fall["delay"] == 30 * PS and rise["delay"] == 50 * PS
    assert char.SETTLED == 0.02


@pytest.mark.parametrize("delay", [-5 * PS, -999 * PS])
def test_early_output_of_a_slow_input_passes(delay):
    # Y may pass half VDD before a slow input does
    assert char.point(measures(FALL, delay=delay), FALL, CORNER, "negative_unate")["delay"] == delay


def test_internal_energy_leaves_out_leakage_and_load():
    # rise is 7.2 fJ from VDD less 0.07248 fJ of leakage and 4 fC at 1.2 V, fall is 1.2 fJ less 0.04848 fJ
    rise = char.point(measures(FALL), FALL, CORNER, "negative_unate")
    fall = char.point(measures(RISE), RISE, CORNER, "negative_unate")
    assert char.internal_energy(rise) == near(2.32752 * FS)
    assert char.internal_energy(fall) == near(1.15152 * FS)


# WINDOWS

def test_run_times():
    run = char.Run("r", (), 0.0186, 0.001, "rise", 1e-9, 1e-12)
    assert run.stop == near(1.02e-9)


@pytest.mark.parametrize("process, slew, load, expected", [
    # an edge of three slews, the settling time and 80 ns per pF
    ("ss", 0.0186, 0.3, 24.8558e-9),
    ("tt", 2.5074, 0.001, 7.9622e-9),
    ("ff", 0.174, 0.039, 1.992e-9),
])
def test_rough_span(process, slew, load, expected):
    assert char.rough_span(process, slew, load, EDGE) == near(expected)


@pytest.mark.parametrize("slew, load, slews, bound, span", [
    # 20 ps + 0.9 ns x 0.001/0.3 + 0.5 ns, then a 7.5222 ns edge, four bounds and 50 ps
    (2.5074, 0.001, (0.9e-9, 0.5e-9, 0.02e-9), 0.523e-9, 9.6642e-9),
    # the two slews swapped: 20 ps + 0.5 ns x 0.001/0.3 + 0.9 ns
    (2.5074, 0.001, (0.5e-9, 0.9e-9, 0.02e-9), 0.921666667e-9, 11.258866668e-9),
    # every slew whole at the far corner
    (2.5074, 0.3, (0.9e-9, 0.5e-9, 0.02e-9), 1.42e-9, 13.2522e-9),
    # 20 ps + 0.9 ns x 0.13 + 0.5 ns x 0.174/2.5074, then a 0.522 ns edge
    (0.174, 0.039, (0.9e-9, 0.5e-9, 0.02e-9), 0.171697296e-9, 1.258789184e-9),
])
def test_fitted_span(slew, load, slews, bound, span):
    found = char.fitted_span(slew, load, char.Grid(SLEWS, LOADS), slews, EDGE)
    assert found == near((span, bound), 1e-9)


@pytest.mark.parametrize("bound, expected", [
    # a tenth of the bound, whatever the input edge
    (1e-9, 100 * PS),
    (60.3 * PS, 6.03 * PS),
])
def test_largest_step(bound, expected):
    assert char.largest_step(bound) == near(expected)


@pytest.mark.parametrize("length, parts", [
    # a segment of exactly the step, or a hair over it from rounding, stays whole; one just past it is halved
    (30 * PS, 1),
    (30 * PS * (1 + 1e-12), 1),
    (30 * PS * (1 + 1e-6), 2),
    (90 * PS, 3),
    (91 * PS, 4),
])
def test_split_segment_just_past_the_step(length, parts):
    found = char.split([(10 * PS, 1.2), (10 * PS + length, 0.0)], 30 * PS)
    assert len(found) == parts + 1
    assert found[0] == (10 * PS, 1.2) and found[-1] == (near(10 * PS + length), near(0.0))
    # the corners stay on the line, equally spaced
    for k, (time, value) in enumerate(found):
        assert time == near(10 * PS + length * k / parts)
        assert value == pytest.approx(1.2 - 1.2 * k / parts, abs=1e-15)


def test_split_keeps_every_corner_of_a_bent_edge():
    corners = [(0.0, 0.0), (50 * PS, 0.24), (60 * PS, 0.96), (200 * PS, 1.2)]
    found = char.split(corners, 40 * PS)
    assert [entry for entry in found if entry in corners] == corners
    assert len(found) == 2 + 1 + 4 + 1
    assert max(b[0] - a[0] for a, b in zip(found, found[1:])) <= 40 * PS


def test_deck_edge_has_a_corner_every_third_of_its_slew():
    run = char.Run("r", (), 0.1, 0.1, "rise", 1e-9, 1e-12)
    values = [float(value) for value in char.edge_source(EDGE, run, 1.2).strip("[ ]").split()]
    times = values[::2]
    # six significant digits in the deck
    assert max(b - a for a, b in zip(times[1:], times[2:])) <= 0.1e-9 / 3 * (1 + 1e-4)
    assert (times[0], times[1], times[-1]) == (0.0, char.START_S, near(char.START_S + 0.3e-9))


# KIT GRID

@pytest.mark.parametrize("corner", list(bench.corners()))
def test_kit_grid_of_every_corner(corner):
    grid = char.kit_grid(corner)
    assert grid == char.Grid(SLEWS, LOADS)
    assert (grid.slews[0], grid.loads[0]) == (0.0186, 0.001)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="^PDK_ROOT is not set$"):
        char.kit_grid(TYPICAL)


def test_made_up_corner_fails():
    with pytest.raises(CharError, match="^kit Liberty of corner nocorner not readable"):
        char.kit_grid("nocorner")


TEMPLATE = """library (fake) {
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%s");
    index_2 ("%s");
  }
}
"""
FAKE_SLEWS = "0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64"
FAKE_LOADS = "0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128"


def fake_kit(root, text, kit="ihp-sg13g2"):
    path = root / KIT_LIBERTY.format(corner=TYPICAL).replace("ihp-sg13g2", kit)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_grid_is_read_from_the_kit_liberty(tmp_path, monkeypatch):
    fake_kit(tmp_path, TEMPLATE % (FAKE_SLEWS, FAKE_LOADS))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    grid = char.kit_grid(TYPICAL)
    assert grid.slews == (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)
    assert grid.loads == (0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128)


@pytest.mark.parametrize("text, message", [
    (TEMPLATE % (FAKE_SLEWS.replace("0.04", "0.0x4"), FAKE_LOADS), "garbled index_1 in TIMING_DELAY_7x7ds1"),
    (TEMPLATE % (FAKE_SLEWS, FAKE_LOADS + ","), "garbled index_2 in TIMING_DELAY_7x7ds1"),
    (TEMPLATE.replace('index_2 ("%s");', "") % FAKE_SLEWS, "template TIMING_DELAY_7x7ds1 lacks index_1 or index_2"),
    (TEMPLATE % (FAKE_SLEWS.rsplit(",", 1)[0], FAKE_LOADS), "is not seven rising positive values"),
    (TEMPLATE % (FAKE_SLEWS, "0.128, " + FAKE_LOADS.rsplit(",", 1)[0]), "is not seven rising positive values"),
    (TEMPLATE % ("0, " + FAKE_SLEWS.split(", ", 1)[1], FAKE_LOADS), "is not seven rising positive values"),
    ((TEMPLATE % (FAKE_SLEWS, FAKE_LOADS)).replace("ds1", "ds2"), "has no template TIMING_DELAY_7x7ds1"),
])
def test_garbled_kit_template_fails(tmp_path, monkeypatch, text, message):
    path = fake_kit(tmp_path, text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match=f"^{re.escape(str(path))}:? .*{message}"):
        char.kit_grid(TYPICAL)


@pytest.mark.parametrize("slews, loads", [
    (FAKE_SLEWS.replace("0.02", "0.01"), FAKE_LOADS),
    (FAKE_SLEWS, FAKE_LOADS.replace("0.064", "0.032")),
])
def test_repeated_index_value_fails(tmp_path, monkeypatch, slews, loads):
    path = fake_kit(tmp_path, TEMPLATE % (slews, loads))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match=f"^{re.escape(str(path))}: template TIMING_DELAY_7x7ds1 is not seven "
                                        "rising positive values$"):
        char.kit_grid(TYPICAL)


def test_liberty_of_another_kit_is_not_read(tmp_path, monkeypatch):
    fake_kit(tmp_path, TEMPLATE % (FAKE_SLEWS, FAKE_LOADS), kit="nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match=f"^kit Liberty of corner {TYPICAL} not readable .*ihp-sg13g2"):
        char.kit_grid(TYPICAL)


# JOBS

def test_missing_extracted_netlist_fails(tmp_path):
    message = f"^extracted netlist {re.escape(str(tmp_path))}/none/ovtri_inv_1.spice not found; run `make extract`$"
    for kind, pin in (("arc", "A"), ("leakage", "")):
        with pytest.raises(CharError, match=message):
            char.job(kind, "ovtri_inv_1", TYPICAL, pin, tmp_path / "out", tmp_path / "none")
    with pytest.raises(CharError, match=message):
        char.characterise(["ovtri_inv_1"], [TYPICAL], tmp_path / "out", extracted=tmp_path / "none", workers=1)


@pytest.mark.parametrize("name, pin", [("ovtri_inv_1", "B"), ("ovtri_oplnor3_1", "Y"), ("ovtri_tiehi_1", "A")])
def test_pin_with_no_arc_fails(tmp_path, name, pin):
    extracted(name)
    with pytest.raises(CharError, match=f"^{name} has no arc from pin {pin}$"):
        char.job("arc", name, TYPICAL, pin, tmp_path / "out", EXTRACTED)
    assert not (tmp_path / "out").exists()


def fake_ngspice(folder, monkeypatch, script):
    """Puts an ngspice on PATH that runs script in the run folder."""
    tools = folder / "bin"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text(f"#!/bin/sh\ntest -f run.sp && test -f .spiceinit || exit 9\n{script}\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script, message", [
    ("exit 1", "ngspice exited with 1, see .*/leakage/run.log$"),
    ("echo 'Error: no such vector a'\necho 'leak0_p = 1e-11'\necho 'leak1_p = 2e-11'",
     "ngspice reported an error: Error: no such vector a, see .*/leakage/run.log$"),
    ("echo 'leak0_p = 1e-11'", r"measure leak1_p is missing from the log \(1 missing\), see "),
    ("echo 'leak0_p = 1e-11'\necho 'leak1_p = -2e-12'",
     r"^ovtri_inv_1: leakage of state A is negative \(-2e-12 W\)$"),
])
def test_failed_leakage_run_fails(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    extracted("ovtri_inv_1")
    with pytest.raises(BenchError, match=message):
        char.job("leakage", "ovtri_inv_1", TYPICAL, "", tmp_path / "out", EXTRACTED)
    init = (tmp_path / "out" / "runs" / TYPICAL / "ovtri_inv_1" / "leakage" / ".spiceinit").read_text()
    assert "set num_threads=1" in init


def test_failed_arc_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: measure  m_delay  trig(TRIG) : out of interval'")
    extracted("ovtri_inv_1")
    with pytest.raises(BenchError, match=r"^ngspice reported an error: Error: measure  m_delay  trig\(TRIG\) : out of "
                                         r"interval, see .*/ovtri_inv_1/A/run.log$"):
        char.job("arc", "ovtri_inv_1", TYPICAL, "A", tmp_path / "out", EXTRACTED)


# ONE NGSPICE PROCESS FOR A DECK AND THE LINES PIPED AFTER IT

READY_DECK = '* t\n.control\necho "a_x = 1"\n.endc\n.end\n'
# answers the session's echoes, and each line of a sourced script but its first with a figure of that name
PIPE_SCRIPT = ('test "$1" = -p || exit 8\n'
               'echo "a_x = 1"\n'
               'while read -r line; do case "$line" in\n'
               '  quit) exit {status};;\n'
               '  echo\\ *) eval "$line";;\n'
               '  source\\ *) tail -n +2 "${{line#source }}" | while read -r name; do echo "$name = 2"; done;;\n'
               '  *) exit 7;;\n'
               'esac; done')


def pipe_ngspice(folder, monkeypatch, status=0):
    fake_ngspice(folder, monkeypatch, PIPE_SCRIPT.format(status=status))


def test_piped_lines_follow_the_deck_in_one_process(tmp_path, monkeypatch):
    pipe_ngspice(tmp_path, monkeypatch)
    seen = []

    def answer(log):
        seen.append(log)
        return "b_y\nc_z\n"

    log = bench.converse(READY_DECK, tmp_path / "run", [], answer)
    assert seen == ["a_x = 1\n"]
    assert bench.figures(log.read_text()) == {"a_x": 1.0, "b_y": 2.0, "c_z": 2.0}
    assert (tmp_path / "run" / "piped.sp").read_text() == "*ng_script\nb_y\nc_z\n"
    assert (tmp_path / "run" / "run.sp").read_text() == READY_DECK


def test_piped_run_that_fails_at_its_end_fails(tmp_path, monkeypatch):
    pipe_ngspice(tmp_path, monkeypatch, status=3)
    with pytest.raises(BenchError, match=r"^ngspice exited with 3, see .*/run/run.log$"):
        bench.converse(READY_DECK, tmp_path / "run", [], lambda log: "b_y\n")
    assert (tmp_path / "run" / "run.log").read_text() == "a_x = 1\nb_y = 2\n"


@pytest.mark.parametrize("script, message", [
    ("echo 'a_x = 1'", r"^ngspice stopped before its reply, see .*/run/run.log$"),
    ("echo 'Error: no such vector a'\nexit 1", r"^ngspice reported an error: Error: no such vector a, see .*/run.log$"),
    ("exit 4", r"^ngspice exited with 4 before its reply, see .*/run/run.log$"),
])
def test_deck_that_ends_before_ready_fails(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    asked = []
    with pytest.raises(BenchError, match=message):
        bench.converse(READY_DECK, tmp_path / "run", [], asked.append)
    assert asked == []


def test_answer_that_fails_stops_ngspice(tmp_path, monkeypatch):
    pipe_ngspice(tmp_path, monkeypatch)

    def answer(log):
        raise CharError("no screening")

    with pytest.raises(CharError, match="^no screening$"):
        bench.converse(READY_DECK, tmp_path / "run", [], answer, timeout=20)
    assert (tmp_path / "run" / "run.log").read_text() == "a_x = 1\n"
    assert not (tmp_path / "run" / "piped.sp").exists()


@pytest.mark.parametrize("script", ["exec sleep 5", 'read -r line\neval "$line"\nexec sleep 5'])
def test_hung_ngspice_is_stopped_in_either_part(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(BenchError, match=r"^ngspice gave no reply in 0.5 s, see .*/run/run.log$"):
        bench.converse(READY_DECK, tmp_path / "run", [], lambda log: "b_y\n", timeout=0.5)


def test_failed_run_fails_the_whole_characterisation(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 1")
    extracted("ovtri_inv_1")
    with pytest.raises(BenchError, match=r"^ngspice exited with 1 before its reply, see .*/ovtri_inv_1/A/run.log$"):
        char.characterise(["ovtri_inv_1"], [TYPICAL], tmp_path / "out", workers=1)
    assert not list((tmp_path / "out").glob("*.json"))


# SCREEN AND SWEEP ON A FAKE NGSPICE

FAKE = CASES / "char_fake_ngspice.py"
WIDE = c.Cell("ovtri_wide", "!(A & (B | C | D | E))", ("A", "B", "C", "D", "E"), "Y")
SMALL = char.Grid((0.1, 1.0), (0.01, 0.1))
# delays as base, per pF and per ns of input slew, by output edge and the levels of B, C, D, E
WIDE_DELAYS = {
    "fall": {"1011": (20 * PS, 1000 * PS, 0.0), "0010": (21 * PS, 0.0, 100 * PS),
             # slowest only at the third screening point, which fits the windows alone
             "0001": (200 * PS, -1000 * PS, -100 * PS)},
    "rise": {"1011": (60 * PS, 0.0, 0.0)},
}


def fake_spice(folder, monkeypatch, delays=None):
    fake_ngspice(folder, monkeypatch, f'exec {sys.executable} {FAKE} "$@"')
    monkeypatch.setenv("CHAR_FAKE_DELAYS", json.dumps(delays or {}))


def blocks(path):
    """Lines of each transient of a deck, by the label of its measures."""
    found = {}
    for block in path.read_text().split("destroy all\n")[:-1]:
        lines = block.splitlines()
        (label,) = {match.group(1) for match in map(re.compile(r'^echo "(\w+)_\w+ = ').match, lines) if match}
        found[label] = lines
    return found


def test_states_1_and_10_are_told_apart(tmp_path, monkeypatch):
    fake_spice(tmp_path, monkeypatch, WIDE_DELAYS)
    (arc, *_) = char.arcs(WIDE)
    assert len(arc.states) == 15
    assert (dict(arc.states[1]), dict(arc.states[10])) == ({"B": 0, "C": 0, "D": 1, "E": 0},
                                                          {"B": 1, "C": 0, "D": 1, "E": 1})
    found = char.characterise_arc(WIDE, [*WIDE.inputs, "Y", "VDD", "VSS"], tmp_path / "wide.spice", CORNER, SMALL,
                                  arc, tmp_path / "runs", [], tmp_path / "models.lib", EDGE)
    assert found["screened"] == {"rise": [dict(arc.states[10])], "fall": [dict(arc.states[1]), dict(arc.states[10])]}

    # at input slews 0.1 and 1 ns and loads 0.01 and 0.1 pF, state 10 gives 30 and 120 ps, state 1 31 and 121 ps
    tables = found["tables"]
    assert tables["fall"]["state"] == [[1, 10], [1, 1]]
    assert tables["fall"]["delay"] == [[near(31 * PS, 1e-5), near(120 * PS, 1e-5)], [near(121 * PS, 1e-5)] * 2]
    assert tables["rise"]["state"] == [[10, 10], [10, 10]]
    assert tables["rise"]["delay"] == [[60 * PS] * 2] * 2
    for edge in ("rise", "fall"):
        assert found["capacitance"][edge] == near({"mean": 2.5 * FS, "low": 2.5 * FS, "high": 2.5 * FS})

    # 15 states at three points and two edges, then three chosen states at four points
    screen, sweep = blocks(tmp_path / "runs" / "run.sp"), blocks(tmp_path / "runs" / "piped.sp")
    assert len(screen) == 90 and {"s1p0r", "s10p0r", "s14p2f"} <= set(screen)
    # a window of 4.7 ns at 0.1 ns and 0.1 pF in 300 steps, where the states are compared, and of 1.1 ns at the
    # third point in 100, which only fits windows
    assert "tran 1.567e-11 4.721e-09" in screen["s1p0r"] and "tran 1.1e-11 1.121e-09" in screen["s1p2r"]
    assert sorted(sweep) == sorted(f"s{state}{out}x{i}y{j}" for state, out in ((1, "f"), (10, "f"), (10, "r"))
                                   for i in range(2) for j in range(2))

    # screened slews of state 10 falling: 42, 33 and 15 ps, so a bound of 15 + 42 + 3.3 ps at 0.1 ns and
    # 0.1 pF, and a window of the test edge's 300 ps, four bounds and 50 ps; the edge's corners are split to
    # 33.3 ps at most, and the largest step is a tenth of the bound
    assert sweep["s10fx0y1"][:7] == ["alter @vin[pwl] = [ 0 0 2e-11 0 4.5e-11 0.12 7e-11 0.24 1.03333e-10 0.48 "
                                     "1.36667e-10 0.72 1.7e-10 0.96 2e-10 1.008 2.3e-10 1.056 2.6e-10 1.104 "
                                     "2.9e-10 1.152 3.2e-10 1.2 ]",
                                     "alter cl 1e-13", "alter vb 1.2", "alter vc 0", "alter vd 1.2", "alter ve 1.2",
                                     "tran 6.03e-12 6.122e-10"]


def test_arc_of_one_state_screens_to_fit_windows_only(tmp_path, monkeypatch):
    fake_spice(tmp_path, monkeypatch)
    (arc,) = char.arcs(c.inv_1())
    found = char.characterise_arc(c.inv_1(), ["A", "Y", "VDD", "VSS"], tmp_path / "inv.spice", CORNER, SMALL, arc,
                                  tmp_path / "runs", [], tmp_path / "models.lib", EDGE)
    assert found["screened"] == {"rise": [{}], "fall": [{}]}
    screen = blocks(tmp_path / "runs" / "run.sp")
    # 4.7 ns at the first point, 3.8 ns at the second and 1.1 ns at the third, each in 100 steps
    assert [[line for line in screen[f"s0p{position}f"] if line.startswith("tran ")] for position in range(3)] == [
        ["tran 4.7e-11 4.721e-09"], ["tran 3.8e-11 3.821e-09"], ["tran 1.1e-11 1.121e-09"]]


def test_timed_job_counts_the_cpu_of_its_runs(tmp_path, monkeypatch):
    fake_spice(tmp_path, monkeypatch)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result, seconds = char.timed_job("leakage", "ovtri_inv_1", TYPICAL, "", tmp_path / "out", EXTRACTED)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert result == [{"state": {"A": 0}, "power": 1e-11}, {"state": {"A": 1}, "power": 2e-11}]
    assert seconds > 0
    assert seconds == pytest.approx(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, abs=1e-9)


def job_of_fixed_cpu(*entry):
    return char.job(*entry), 1.5


def test_characterise_on_a_fake_ngspice(tmp_path, monkeypatch):
    fake_spice(tmp_path, monkeypatch)
    monkeypatch.setattr(char, "timed_job", job_of_fixed_cpu)
    cpu = {}
    found = char.characterise(["ovtri_inv_1", "ovtri_tiehi_1"], [TYPICAL, SLOW], tmp_path / "out", workers=1,
                              cpu=cpu)
    assert list(found) == [TYPICAL, SLOW]
    for corner in (TYPICAL, SLOW):
        gate, tie = found[corner]["cells"]
        vdd = found[corner]["corner"]["vdd"]
        assert tie["leakage"] == [{"state": {}, "power": 1e-11}] and tie["arcs"] == []
        (arc,) = gate["arcs"]
        assert arc["tables"]["rise"]["delay"] == [[25 * PS] * 7] * 7
        assert arc["tables"]["fall"]["state"] == [[0] * 7] * 7
        # 3 fC over the swing
        assert arc["capacitance"]["fall"]["mean"] == near(3 * FS / vdd)

    # an arc and a leakage job of the inverter and a leakage job of the tie cell at each corner
    assert cpu == {"ovtri_inv_1": 6.0, "ovtri_tiehi_1": 3.0, "arc": 3.0, "leakage": 6.0}


# REAL RUN

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    extracted("ovtri_inv_1")
    cpu = {}
    found = char.characterise(["ovtri_inv_1"], [TYPICAL], tmp_path_factory.mktemp("char"), workers=1, cpu=cpu)
    (cell,) = found[TYPICAL]["cells"]
    return found[TYPICAL], cell, cpu


def kit_inverter():
    path = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY.format(corner=TYPICAL)
    return liberty.read(path.read_text())


def test_inverter_tables_are_seven_by_seven(inverter):
    data, cell, _ = inverter
    assert data["grid"] == {"slews": list(SLEWS), "loads": list(LOADS)}
    assert data["corner"] == {"name": TYPICAL, "process": "tt", "vdd": 1.2, "temp": 25.0}
    (arc,) = cell["arcs"]
    assert (arc["pin"], arc["sense"]) == ("A", "negative_unate")
    for edge in ("rise", "fall"):
        for kind in ("delay", "slew", "energy", "state"):
            table = arc["tables"][edge][kind]
            assert len(table) == 7 and all(len(row) == 7 for row in table), f"{edge} {kind}"
    # one state, with no side input
    assert arc["states"] == [{}] and arc["screened"] == {"rise": [{}], "fall": [{}]}
    assert arc["tables"]["rise"]["state"] == arc["tables"]["fall"]["state"] == [[0] * 7] * 7


def test_inverter_cpu_is_counted(inverter):
    _, _, cpu = inverter
    assert sorted(cpu) == ["arc", "leakage", "ovtri_inv_1"] and cpu["ovtri_inv_1"] > 0
    assert cpu["ovtri_inv_1"] == pytest.approx(cpu["arc"] + cpu["leakage"])


def test_inverter_delays_rise_with_load(inverter):
    _, cell, _ = inverter
    (arc,) = cell["arcs"]
    for edge in ("rise", "fall"):
        for kind in ("delay", "slew"):
            for i, row in enumerate(arc["tables"][edge][kind]):
                assert all(a < b for a, b in zip(row, row[1:])), f"{edge} {kind} row {i}: {row}"


def test_inverter_first_delays(inverter):
    # the fresh run gave 22.9 ps rising and 21.2 ps falling, the kit's sg13g2_inv_1 20.6 and 19.9 ps
    _, cell, _ = inverter
    tables = cell["arcs"][0]["tables"]
    assert 21 * PS < tables["rise"]["delay"][0][0] < 24.5 * PS
    assert 19.5 * PS < tables["fall"]["delay"][0][0] < 23 * PS


def test_inverter_against_the_kit_inverter(inverter):
    # sg13g2_inv_1 has the same widths, and the fresh run came within 11.6 % of its delays and 16.8 % of its slews
    _, cell, _ = inverter
    kit = kit_inverter()
    tables = cell["arcs"][0]["tables"]
    for name, edge, kind, tolerance in (("cell_rise", "rise", "delay", 0.13), ("cell_fall", "fall", "delay", 0.13),
                                        ("rise_transition", "rise", "slew", 0.18),
                                        ("fall_transition", "fall", "slew", 0.18)):
        expected = liberty.arc_table(kit, "sg13g2_inv_1", "Y", "A", name)
        for i in range(7):
            for j in range(7):
                assert tables[edge][kind][i][j] * 1e9 == pytest.approx(expected[i][j], rel=tolerance), \
                    f"{name} [{i}][{j}]"


def test_inverter_pin_and_leakage(inverter):
    _, cell, _ = inverter
    (arc,) = cell["arcs"]
    for edge in ("rise", "fall"):
        capacitance = arc["capacitance"][edge]
        assert 2.5 * FS < capacitance["low"] <= capacitance["mean"] <= capacitance["high"] < 5 * FS
    assert [entry["state"] for entry in cell["leakage"]] == [{"A": 0}, {"A": 1}]
    for entry in cell["leakage"]:
        assert 10e-12 < entry["power"] < 200e-12


def test_committed_typical_liberty_is_a_fresh_run(inverter):
    data, fresh, _ = inverter
    committed = liberty.read((ROOT / "lib" / f"ovtri_{TYPICAL}.lib").read_text())
    expected = liberty.read(liberty.render({**data, "cells": [fresh]}))
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        found, fresh_rows = (sum(liberty.arc_table(library, "ovtri_inv_1", "Y", "A", name), [])
                             for library in (committed, expected))
        assert found == pytest.approx(fresh_rows, rel=0.01, abs=1e-5), name
    states = {cell: {g.attributes["when"]: float(g.attributes["value"]) for g in
                     library.one("cell", "ovtri_inv_1").find("leakage_power")}
              for cell, library in (("committed", committed), ("fresh", expected))}
    assert states["committed"] == pytest.approx(states["fresh"], rel=0.01), states
    pins = [library.one("cell", "ovtri_inv_1").one("pin", "A").attributes for library in (committed, expected)]
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert float(pins[0][name]) == pytest.approx(float(pins[1][name]), rel=0.01), name


# LEAKAGE BY A SECOND METHOD

HELD = {"A": 0, "B": 1, "C": 1, "CLK": 1}


def held_transient(cell, ports, netlist, corner, folder):
    """Mean power of every source over the second half of 4 ns with the inputs held at HELD."""
    models, osdi = bench.kit_files()
    nets = {pin: pin.lower() for pin in cell.inputs} | {"Y": "y", "VDD": "vdd", "VSS": "vss"}
    sources = [("vdd", "vdd"), ("vss", "vss")] + [(pin.lower(), f"v{pin.lower()}") for pin in cell.inputs]
    lines = [
        "* ovtri_oplnor3_1 held at !A&B&C&CLK", *bench.header(corner, models), f".include {netlist.resolve()}",
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        *(f"V{pin.lower()} {pin.lower()} 0 {level * corner.vdd:g}" for pin, level in HELD.items()),
        speed.instance("dut", cell.name, ports, nets),
        ".control", "tran 10p 4n",
        "let power = -(" + " + ".join(f"v({node}) * i({source})" for node, source in sources) + ")",
        "meas tran held avg power from=2n to=4n",
        'echo "held_power = $&held"', ".endc", ".end",
    ]
    log = bench.simulate("\n".join(lines) + "\n", folder, osdi).read_text()
    bench.check_log(log)
    found = re.findall(r"^held_power = (\S+)$", log, re.M)
    assert len(found) == 1, f"held_power printed {len(found)} times, see {folder}/run.log"
    return float(found[0])


def test_hot_leakage_against_a_held_transient(tmp_path):
    cell = c.oplnor3_1()
    corner = bench.corner_by_name(SLOW)
    models, osdi = bench.kit_files()
    netlist = extracted(cell.name)
    ports = speed.ports(netlist.read_text(), cell.name, netlist)
    found = char.characterise_leakage(cell, ports, netlist, corner, tmp_path / "op", osdi, models)
    assert [entry["state"] for entry in found] == char.input_states(cell.inputs)
    (operating,) = [entry["power"] for entry in found if entry["state"] == HELD]
    transient = held_transient(cell, ports, netlist, corner, tmp_path / "tran")
    figures = f"operating point {operating:.6g} W, held transient {transient:.6g} W"
    # about 0.73 nW, of which the three high inputs carry 2.3 %, so the ratio is held to 0.5 %
    assert 0.4e-9 < operating < 1.5e-9, figures
    assert 0.4e-9 < transient < 1.5e-9, figures
    assert operating / transient == pytest.approx(1.0, abs=0.005), figures


# ONE POINT AGAINST A REAL DRIVER

DRIVEN = (1, 1)            # grid point (input slew 96.6 ps, load 23.4 fF) of the rising output
EXTRA_FF = tuple(range(0, 65, 5))    # capacitance beside the pin, swept to find the index slew
DRIVER_RAMP = 60 * PS


def driven_deck(extra_ff):
    """ovtri_inv_1 driven by the extracted sg13g2_inv_1 with extra capacitance on the pin, one run each."""
    corner = bench.corner_by_name(TYPICAL)
    models, _ = bench.kit_files()
    driver, cell = extracted("sg13g2_inv_1"), extracted("ovtri_inv_1")
    nets = {"A": "in", "Y": "a", "VDD": "vdd", "VSS": "vss"}
    lines = [
        "* ovtri_inv_1 driven by sg13g2_inv_1", *bench.header(corner, models),
        f".include {driver.resolve()}", f".include {cell.resolve()}", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        # the driver's input rises, so the pin falls and Y rises
        f"Vin in 0 pwl(0 0 100p 0 {100 * PS + DRIVER_RAMP:g} {corner.vdd:g})",
        speed.instance("driver", "sg13g2_inv_1", speed.ports(driver.read_text(), "sg13g2_inv_1", driver), nets),
        speed.instance("dut", "ovtri_inv_1", speed.ports(cell.read_text(), "ovtri_inv_1", cell),
                       {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}),
        "Cx a 0 1f", f"Cl y 0 {LOADS[DRIVEN[1]] * 1e-12:g}", ".control"]
    for index, extra in enumerate(extra_ff):
        lines += [f"alter cx {extra * FS:.6g}", "tran 0.1p 1.5n 0 0.1p",
                  f"meas tran first when v(a)={0.8 * corner.vdd:g} fall=1",
                  f"meas tran last when v(a)={0.2 * corner.vdd:g} fall=1",
                  f"meas tran delay trig v(a) val={0.5 * corner.vdd:g} fall=1 targ v(y) val={0.5 * corner.vdd:g} rise=1",
                  f'echo "c{index}_last = $&last"', f'echo "c{index}_first = $&first"',
                  f'echo "c{index}_delay = $&delay"', "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def driven(folder, extra_ff):
    _, osdi = bench.kit_files()
    log = bench.simulate(driven_deck(extra_ff), folder, osdi).read_text()
    names = [f"c{index}_{name}" for index in range(len(extra_ff)) for name in ("last", "first", "delay")]
    found = bench.figures(log, names)
    return [(found[f"c{index}_last"] - found[f"c{index}_first"], found[f"c{index}_delay"])
            for index in range(len(extra_ff))]


def test_one_point_against_a_real_driver(inverter, tmp_path):
    # 27.98 fF beside the pin gave 96.60 ps, and a delay of 128.15 ps against 129.60 ps in the table
    _, cell, _ = inverter
    target = SLEWS[DRIVEN[0]] * 1e-9
    swept = driven(tmp_path / "sweep", [float(extra) for extra in EXTRA_FF])
    slews = [slew for slew, _ in swept]
    assert all(a < b for a, b in zip(slews, slews[1:])) and slews[0] < target < slews[-1], slews
    extra = float(numpy.interp(target, slews, EXTRA_FF))
    ((slew, delay),) = driven(tmp_path / "final", [extra])
    table = cell["arcs"][0]["tables"]["rise"]["delay"][DRIVEN[0]][DRIVEN[1]]
    figures = f"{extra:.2f} fF beside the pin, input slew {slew / PS:.2f} ps, delay {delay / PS:.2f} ps, " \
              f"table {table / PS:.2f} ps"
    assert slew == pytest.approx(target, rel=0.005), figures
    assert delay == pytest.approx(table, rel=0.03), figures


def test_command_prints_each_opl_cells_latest_input_check(tmp_path, monkeypatch, capsys):
    def values(offset):
        return [[(offset - 4 * i - j) * PS for j in range(4)] for i in range(4)]

    def found(names, corners, out, extracted, workers=None, cpu=None):
        cpu.update({"ovtri_oplnor3_1": 2.0, "check": 1.5, "arc": 0.5})
        cell = {"name": "ovtri_oplnor3_1", "checks": [{"pin": "A", "values": values(-10)},
                                                      {"pin": "B", "values": values(-20)}]}
        return {TYPICAL: {"constraint": [[0.0186, 0.51636], [0.0186, 0.6]], "cells": [cell]}}

    monkeypatch.setattr(char, "characterise", found)
    assert char.main(["--cells", "ovtri_oplnor3_1", "--corners", TYPICAL, "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["ovtri.char: ngspice CPU s by kind of job: arc 0.5, check 1.5",
                          "ovtri.char: ovtri_oplnor3_1 at typ_1p20V_25C: latest input check A, -15.0 ps at 0.51636 ns "
                          "and 0.6 ns"]
