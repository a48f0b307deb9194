import json
import math
import os
import re
import sys
from pathlib import Path

import pytest

from ovtri import bench, char, checks, liberty, speed
from ovtri import cells as c
from ovtri import edge as shaped
from ovtri.checks import CheckError, Window

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
CHAR = ROOT / "build" / "char"
TYPICAL = "typ_1p20V_25C"
PS = 1e-12
FLOOR = checks.FLOOR


def near(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=1e-18)


# SEARCH ON MADE-UP SAG CURVES

def sag(boundary, knee=20 * PS):
    """A probe whose lowest held output crosses the floor at boundary, and the delays it was called with."""
    calls = []

    def probe(delay):
        calls.append(delay)
        return FLOOR + 0.6 * math.tanh((boundary - delay) / knee)

    return probe, calls


SPAN = Window(-100 * PS, 100 * PS)


def test_search_finds_a_boundary_near_its_guess():
    probe, calls = sag(50 * PS)
    found = checks.search(probe, 40 * PS, 20 * PS, SPAN)
    assert len(calls) == 4
    assert found.delay == pytest.approx(50 * PS, abs=0.05 * PS)
    assert found.delay <= 50 * PS
    assert found.tried == tuple(zip(calls, map(lambda delay: sag(50 * PS)[0](delay), calls)))
    # 0.977 VDD at 40 ps and a first slope of 0.4 VDD in 20 ps give a step of 13.864 ps
    assert [round(delay / PS, 3) for delay in calls] == [40.0, 53.864, 49.812, 50.002]
    assert found.bracket == pytest.approx(calls[3] - calls[2])


def test_search_finds_a_boundary_just_inside_the_late_end():
    probe, calls = sag(99 * PS)
    found = checks.search(probe, 60 * PS, 40 * PS, SPAN)
    # 1.276 VDD at 60 ps asks for a step of 57.6 ps, held to one knee width of 40 ps
    assert [round(delay / PS, 3) for delay in calls][:3] == [60.0, 100.0, 98.022]
    assert found.delay == pytest.approx(99 * PS, abs=0.05 * PS)


def test_boundary_just_past_the_late_end_fails():
    probe, calls = sag(101 * PS)
    with pytest.raises(CheckError, match=r"^every delay tried kept the floor, up to the window's end \(2 tries\)$"):
        checks.search(probe, 60 * PS, 40 * PS, SPAN)
    assert calls[-1] == pytest.approx(SPAN.late, abs=1e-15)


def test_search_finds_a_boundary_just_inside_the_early_end():
    probe, calls = sag(-99 * PS)
    found = checks.search(probe, -60 * PS, 40 * PS, SPAN)
    assert [round(delay / PS, 3) for delay in calls][:3] == [-60.0, -100.0, -98.022]
    assert found.delay == pytest.approx(-99 * PS, abs=0.05 * PS)


def test_boundary_just_before_the_early_end_fails():
    probe, calls = sag(-101 * PS)
    with pytest.raises(CheckError, match=r"^no delay tried kept the floor, down to the window's end \(2 tries\)$"):
        checks.search(probe, -60 * PS, 40 * PS, SPAN)
    assert calls[-1] == pytest.approx(SPAN.early, abs=1e-15)


def test_search_that_runs_out_of_tries_fails_and_names_its_last_try():
    probe, calls = sag(95 * PS)
    with pytest.raises(CheckError, match=r"^every delay tried kept the floor, up to 10\.0 ps \(4 tries\)$"):
        checks.search(probe, -50 * PS, 20 * PS, SPAN)
    # a flat curve takes the flattest slope allowed, and each step is one knee width
    assert [round(delay / PS, 3) for delay in calls] == [-50.0, -30.0, -10.0, 10.0]


def test_search_never_tries_outside_the_window():
    probe, calls = sag(0.0)
    checks.search(probe, 500 * PS, 100 * PS, SPAN)
    assert calls[0] == SPAN.late
    assert all(SPAN.early <= delay <= SPAN.late for delay in calls)


def test_search_takes_at_most_the_tries_it_is_given():
    probe, calls = sag(50 * PS)
    found = checks.search(probe, 40 * PS, 20 * PS, SPAN, tries=3)
    assert len(calls) == 3 and len(found.tried) == 3


# BOUNDARY AND WORST

@pytest.mark.parametrize("tried", [
    [(10, 0.9), (30, 0.5), (20, 0.8), (40, 0.2)],
    [(40, 0.2), (20, 0.8), (30, 0.5), (10, 0.9)],
])
def test_boundary_lies_between_the_latest_kept_and_the_earliest_sagged_delay(tried):
    delay, width = checks.boundary(tried)
    assert (delay, width) == (pytest.approx(20 + 10 / 3), 10)


@pytest.mark.parametrize("tried, expected", [
    ([(10, 0.7), (20, 0.6)], (10, 10)),
    ([(10, 0.9), (20, 0.5), (30, 0.8)], (15, 10)),
    ([(10, 0.9), (20, 0.9)], None),
    ([(10, 0.5), (20, 0.6)], None),
    ([(10, 0.5), (20, 0.9)], None),
])
def test_boundary_at_the_floor_and_without_a_bracket(tried, expected):
    found = checks.boundary(tried)
    assert found == (None if expected is None else pytest.approx(expected))


def grid(value):
    return [[value if (row, column) == (1, 1) else -1.0 for column in range(4)] for row in range(4)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pin_is_the_largest_check_in_either_order(order):
    found = [{"pin": "A", "values": grid(-0.1e-9)}, {"pin": "B", "values": grid(-0.2e-9)}][::order]
    assert checks.worst(found, 1, 1) == ("A", -0.1e-9)
    assert checks.worst(found, 0, 0) == ("B", -1.0)


def test_worst_with_no_check_fails():
    with pytest.raises(CheckError, match="^no check to choose from$"):
        checks.worst([], 1, 1)


def test_window_by_hand():
    # 50 % at 0.7425 and 100 % at 2.6013 of the edge's 20 to 80 % time; input 0.1 ns, CLK 0.2 ns
    span = checks.window(0.1, 0.2, shaped.read(), "tt")
    assert span.early == near(-(0.7425 * 0.2 + (2.6013 - 0.7425) * 0.1) * 1e-9 - 20 * PS, 1e-4)
    assert span.late == near(((2.6013 - 0.7425) * 0.2 + 0.7425 * 0.1) * 1e-9 + 200 * PS, 1e-4)
    assert (round(span.early / PS, 2), round(span.late / PS, 2)) == (-354.38, 646.01)


# THE WHOLE GRID ON A FAKE NGSPICE

def fake_ngspice(folder, monkeypatch, missing=""):
    tools = folder / "bin"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text(f'#!/bin/sh\ntest "$1" = -p && test -f .spiceinit || exit 9\n'
                    f'exec {sys.executable} {CASES / "checks_fake_ngspice.py"}\n')
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("CHECKS_FAKE_MISSING", missing)


def fake_grid(tmp_path):
    cell = c.described("ovtri_oplinv_1")
    corner = bench.corner_by_name(TYPICAL)
    return checks.characterise(cell, ["A", "CLK", "Y", "VDD", "VSS"], tmp_path / "cell.spice", corner,
                               char.constraint_grid(TYPICAL), 0.001, "A", (), tmp_path / "run", [],
                               tmp_path / "models.lib", shaped.read())


def test_grid_on_a_fake_sag_takes_rows_by_the_input_and_columns_by_the_clock(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    found = fake_grid(tmp_path)
    slews = char.constraint_grid(TYPICAL)[0]
    # the fake's boundary is 30 ps + 0.1 of the input's 20 to 80 % time + 0.02 of CLK's, stated 3 ps earlier
    for row, slew_in in enumerate(slews):
        for column, slew_clock in enumerate(slews):
            expected = 3 * PS - (30 * PS + 0.1 * slew_in * 1e-9 + 0.02 * slew_clock * 1e-9)
            assert found["values"][row][column] == pytest.approx(expected, abs=0.5 * PS)
    assert round(found["values"][3][0] / PS, 1) == -278.1
    assert round(found["values"][0][3] / PS, 1) == -79.0
    assert all(len(point["tried"]) == 4 for row in found["points"] for point in row)
    assert {key: found[key] for key in ("pin", "related", "type", "edge", "load")} == {
        "pin": "A", "related": "CLK", "type": "non_seq_setup_rising", "edge": "fall", "load": 0.001}
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("missing", ["low", "cross"])
def test_run_that_ends_without_its_figure_fails(tmp_path, monkeypatch, missing):
    fake_ngspice(tmp_path, monkeypatch, missing)
    with pytest.raises(CheckError, match=rf"^ovtri_oplinv_1 A typ_1p20V_25C at 0\.0186 ns, 0\.0186 ns: measure "
                                         rf"{missing} is missing from the log \(1 missing\), see .*/run/run\.log$"):
        fake_grid(tmp_path)


def test_pin_with_several_sensitising_states_is_refused(tmp_path):
    wide = c.Cell("ovtri_wide", "!(CLK & (A & B | C))", ("A", "B", "C", "CLK"), "Y", clock="CLK")
    assert len(char.arcs(wide)[2].states) == 3
    with pytest.raises(char.CharError, match="^ovtri_wide pin C: 3 side states sensitise it, and the input "
                                             "check takes the one state of a pin$"):
        char.characterise_check(wide, [], tmp_path / "cell.spice", bench.corner_by_name(TYPICAL),
                                char.kit_grid(TYPICAL), "C", tmp_path, [], tmp_path / "models.lib")


# OWN TEST OF THE CHECK THAT THE LIBERTY WRITES NOW, IN A FRESH TRANSIENT

def written_now():
    path = CHAR / f"{TYPICAL}.json"
    assert path.is_file(), f"{path} is missing: `make lib` writes it before pytest"
    return liberty.read(liberty.render(json.loads(path.read_text())))


def held(cell, pin, slew_in, slew_clock, delay, folder):
    """Lowest output, as a share of VDD, once CLK starts to rise, with pin falling delay after CLK's 50 %."""
    corner = bench.corner_by_name(TYPICAL)
    models, osdi = bench.kit_files()
    shape, vdd = shaped.read(), corner.vdd
    netlist = EXTRACTED / f"{cell.name}.spice"
    clock_start = 0.1e-9 + shape.length(slew_in) * 1e-9
    clock = shape.stretched(clock_start, slew_clock * 1e-9, 0.0, vdd)
    in_start = clock_start + shape.middle(slew_clock) * 1e-9 + delay - shape.middle(slew_in) * 1e-9
    data = shape.stretched(in_start, slew_in * 1e-9, vdd, 0.0)
    stop = max(clock[-1][0], data[-1][0]) + 1e-9
    (arc,) = [arc for arc in char.arcs(cell) if arc.pin == pin]
    (state,) = arc.states
    nets = {name: name.lower() for name in cell.inputs}
    nets.update({cell.output: "y", "VDD": "vdd", "VSS": "vss"})
    lines = [f"* own check of {cell.name} {pin}", *bench.header(corner, models), f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vclk clk 0 " + speed.pwl([(0.0, 0.0), *clock]),
             f"Vdata {pin.lower()} 0 " + speed.pwl([(0.0, vdd), *data]),
             *(f"Vside{name} {name.lower()} 0 {level * vdd:g}" for name, level in state if name != cell.clock),
             "Cl y 0 1f", speed.instance("dut", cell.name, speed.ports(netlist.read_text(), cell.name, netlist), nets),
             ".control", f"tran 1p {stop:.6g}", f"meas tran m_low min v(y) from={clock_start:.6g} to={stop:.6g}",
             'echo "low = $&m_low"', ".endc", ".end"]
    log = bench.simulate("\n".join(lines) + "\n", folder, osdi)
    return bench.figures(log.read_text(), ["low"])["low"] / vdd


# (cell, pin, row, column) of the point; the check (ps) and the lowest held output (VDD) at it and 10 ps
# later, typ_1p20V_25C, from the Liberty of the checks' first run; the second point's slews differ, so that
# rows and columns swapped show
OWN = [
    ("ovtri_oplinv_1", "A", 1, 1, -120.8, 0.716, 0.652),
    ("ovtri_oplinv_1", "A", 3, 0, -152.0, 0.709, 0.683),
    ("ovtri_oplnor3_1", "A", 1, 1, -168.0, 0.713, 0.667),
    ("ovtri_oplnor3_1", "B", 1, 1, -156.1, 0.714, 0.664),
    ("ovtri_oplnor3_1", "C", 1, 1, -141.6, 0.716, 0.660),
]


@pytest.fixture(scope="module")
def library():
    return written_now()


@pytest.mark.parametrize("name, pin, row, column, check_ps, at_vdd, later_vdd", OWN,
                         ids=[f"{name}-{pin}-{row}-{column}" for name, pin, row, column, *_ in OWN])
def test_output_holds_at_the_stated_check_and_sags_10_ps_later(library, tmp_path, name, pin, row, column, check_ps,
                                                                at_vdd, later_vdd):
    cell = c.described(name)
    group = [timing for timing in library.one("cell", name).one("pin", pin).find("timing")
             if timing.attributes.get("timing_type") == "non_seq_setup_rising"]
    assert len(group) == 1 and group[0].attributes["related_pin"] == cell.clock
    template = library.one("lu_table_template", "ovtri_constraint_4x4")
    slew_in = float(template.attributes["index_1"][0].split(",")[row])
    slew_clock = float(template.attributes["index_2"][0].split(",")[column])
    value = liberty.values(group[0].one("fall_constraint"))[row][column] * 1e-9
    at = held(cell, pin, slew_in, slew_clock, -value, tmp_path / "at")
    later = held(cell, pin, slew_in, slew_clock, -value + 10 * PS, tmp_path / "later")
    print(f"{name} {pin} at {slew_in} ns, {slew_clock} ns: check {value / PS:.1f} ps, lowest {at:.3f} VDD there "
          f"and {later:.3f} VDD 10 ps later")
    assert at >= FLOOR
    assert later < FLOOR
    assert (value / PS, at, later) == (pytest.approx(check_ps, abs=0.5), pytest.approx(at_vdd, abs=0.005),
                                       pytest.approx(later_vdd, abs=0.005))
