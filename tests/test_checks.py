import dataclasses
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


def test_search_steps_at_least_a_quarter_knee_and_its_result_is_frozen():
    probe, calls = sag(41 * PS)
    found = checks.search(probe, 40 * PS, 20 * PS, SPAN)
    # 0.730 VDD at 40 ps asks for a step of 1.5 ps, raised to a quarter of the 20 ps knee
    assert [round(delay / PS, 3) for delay in calls] == [40.0, 45.0, 41.01, 41.0]
    assert found.delay == pytest.approx(41 * PS, abs=0.001 * PS)
    with pytest.raises(dataclasses.FrozenInstanceError):
        found.delay = 0.0


def test_search_follows_the_measured_slope_until_it_brackets():
    probe, calls = sag(60 * PS, 40 * PS)
    found = checks.search(probe, 30 * PS, 20 * PS, SPAN)
    # 1.081 VDD at 30 ps gives a first step of 19.054 ps; 0.860 VDD there is a slope of 0.0116 VDD/ps, so the
    # second step is 13.820 ps, where the first guess's slope of 0.02 VDD/ps would give 8.011 ps
    assert [round(delay / PS, 3) for delay in calls] == [30.0, 49.054, 62.874, 59.948]
    assert found.delay == pytest.approx(60 * PS, abs=0.01 * PS)


def test_output_exactly_at_the_floor_is_kept():
    calls = []
    with pytest.raises(CheckError, match=r"^every delay tried kept the floor, up to 15\.0 ps \(4 tries\)$"):
        checks.search(lambda delay: calls.append(delay) or FLOOR, 0.0, 20 * PS, SPAN)
    assert [round(delay / PS, 3) for delay in calls] == [0.0, 5.0, 10.0, 15.0]


def test_try_exactly_one_touch_short_of_the_end_is_not_at_it():
    calls = []
    span = Window(-100 * PS, checks.TOUCH_S)
    with pytest.raises(CheckError, match=r"^every delay tried kept the floor, up to the window's end \(2 tries\)$"):
        checks.search(lambda delay: calls.append(delay) or 0.9, 0.0, 20 * PS, span)
    assert calls == [0.0, checks.TOUCH_S]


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


@pytest.mark.parametrize("slews", [(0.1, 0.2), (0.2, 0.1)])
def test_knee_by_hand_takes_the_slower_edge(slews):
    # 0.15 of 0.2 ns, and 10 ps
    assert checks.knee(*slews) == near(40 * PS)


# BENCH ON A STUB SESSION

class Stub:
    """An edge whose 50 % point is exactly QUIET_S after its start, so that sums of it stay exact."""

    def length(self, slew):
        return 0.0

    def middle(self, slew):
        return checks.QUIET_S / 1e-9

    def at(self, share, slew):
        return 0.0


class Replies:
    """A session that answers each measure with a fixed level, and keeps the batches sent."""

    log_path = Path("run.log")

    def __init__(self, low_v, cross_s=1e-9):
        self.low_v, self.cross_s, self.batches = low_v, cross_s, []

    def send(self, lines):
        self.batches.append(lines)
        if any(line.startswith("meas tran m_low ") for line in lines):
            return f"low = {self.low_v!r}\n"
        if any(line.startswith("meas tran m_cross ") for line in lines):
            return f"cross = {self.cross_s!r}\n"
        return ""


def probe_bench(session=None, waveform=None):
    return checks.Bench(session, bench.corner_by_name(TYPICAL), waveform or shaped.read(), "here")


def test_edges_by_hand_with_the_input_ending_after_and_before_clk_middle():
    # 50 % at 0.7425, 90 % at 1.5862 and 100 % at 2.6013 of the 20 to 80 % time; input 0.1 ns, CLK 0.2 ns
    clock_start = (20 + 260.13 + 40) * PS
    clock_middle = clock_start + 148.5 * PS
    late = probe_bench().edges(0.1, 0.2, 100 * PS)
    assert late == pytest.approx((clock_start, clock_middle, clock_middle + 100 * PS - 74.25 * PS,
                                  clock_middle + 25.75 * PS + 158.62 * PS + 200 * PS), abs=0.01 * PS)
    early = probe_bench().edges(0.1, 0.2, -100 * PS)
    assert early == pytest.approx((clock_start, clock_middle, clock_middle - 174.25 * PS, clock_middle + 200 * PS),
                                  abs=0.01 * PS)
    assert [round(value / PS, 2) for value in late] == [320.13, 468.63, 494.38, 853.0]
    assert [round(value / PS, 2) for value in early] == [320.13, 468.63, 294.38, 668.63]


def test_input_edge_at_the_quiet_start_is_taken_and_earlier_fails():
    assert probe_bench(waveform=Stub()).edges(0.1, 0.2, -2 * checks.QUIET_S)[2] == checks.QUIET_S
    with pytest.raises(CheckError, match=r"^here: the input's edge would start at 20\.0 ps, before the quiet start$"):
        probe_bench(waveform=Stub()).edges(0.1, 0.2, math.nextafter(-2 * checks.QUIET_S, -1.0))
    with pytest.raises(CheckError, match=r"^here: the input's edge would start at 19\.9 ps, before the quiet start$"):
        probe_bench(waveform=Stub()).edges(0.1, 0.2, -2 * checks.QUIET_S - 0.1 * PS)


@pytest.mark.parametrize("low_v, crossing, expected", [
    (0.6, False, (0.5, None)),
    (0.9, True, (0.75, None)),
    (0.6, True, (0.5, 1e-9 - (20 + 260.13 + 40 + 148.5) * PS)),
])
def test_run_measures_the_crossing_only_when_asked_and_sagged(low_v, crossing, expected):
    session = Replies(low_v)
    found = probe_bench(session).run(0.1, 0.2, 0.0, crossing)
    crossed = None if expected[1] is None else pytest.approx(expected[1], abs=0.01 * PS)
    assert found == (pytest.approx(expected[0]), crossed)
    measures = [line.split()[2] for batch in session.batches for line in batch if line.startswith("meas ")]
    assert measures == (["m_low", "m_cross"] if expected[1] is not None else ["m_low"])
    assert session.batches[-1] == ["destroy all"]


def test_deck_holds_the_data_input_high_and_the_side_inputs_at_their_levels(tmp_path):
    text = checks.deck(c.described("ovtri_oplnor3_1"), ["A", "B", "C", "CLK", "Y", "VDD", "VSS"],
                       tmp_path / "cell.spice", bench.corner_by_name("slow_1p08V_125C"), tmp_path / "models.lib",
                       "B", (("A", 0), ("C", 1)), 0.0234)
    assert text.splitlines() == [
        "* ovtri_oplnor3_1 B against CLK, slow_1p08V_125C", f".lib {tmp_path}/models.lib mos_ss", ".temp 125",
        ".param vdd=1.08", ".option seed=1", f".include {tmp_path}/cell.spice", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        "Vclk clk 0 pwl(0 0 1 0)", "Vin b 0 pwl(0 1.08 1 1.08)", "Va a 0 0", "Vc c 0 1.08", "Cl y 0 2.34e-14",
        "Xdut a b c clk y vdd vss ovtri_oplnor3_1", ".end"]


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


FIRST = re.escape("ovtri_oplinv_1 A typ_1p20V_25C at 0.0186 ns, 0.0186 ns")


def test_boundary_just_past_the_first_window_end_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    # the fake's boundary at 0.0186 ns and 0.0186 ns lies 1 ps past the window's end of 248.38 ps; across a knee
    # of 11.86 ps the output is at 0.7 + 0.6 tanh(1 / 11.86) = 0.750 VDD there
    end = checks.window(0.0186, 0.0186, shaped.read(), "tt").late
    monkeypatch.setenv("CHECKS_FAKE_BASE", repr(float(end + 1 * PS - 0.12 * 0.0186e-9)))
    with pytest.raises(CheckError, match=rf"^{FIRST}: every delay keeps the floor, the window's end included "
                                         r"\(lowest 0\.750 VDD\)$"):
        fake_grid(tmp_path)


@pytest.mark.parametrize("past, message", [
    (0.1 * PS, "the output reaches the floor only after the input starts to fall at the window's end, so the window "
             "is too short"),
    (-0.1 * PS, r"no delay tried kept the floor, down to 209\.8 ps \(3 tries\)"),
])
def test_floor_reached_just_after_the_last_input_edge_starts_fails(tmp_path, monkeypatch, past, message):
    fake_ngspice(tmp_path, monkeypatch)
    # at the window's end of 248.38 ps the input starts to fall 234.57 ps after CLK's 50 %; an output at the floor
    # 0.1 ps before that passes, and the search that follows starts too far from the boundary to reach it
    shape = shaped.read()
    start = checks.window(0.0186, 0.0186, shape, "tt").late - shape.middle(0.0186) * 1e-9
    monkeypatch.setenv("CHECKS_FAKE_CROSS", repr(float(start + past)))
    with pytest.raises(CheckError, match=rf"^{FIRST}: {message}$"):
        fake_grid(tmp_path)


def test_pin_with_several_sensitising_states_is_refused(tmp_path):
    wide = c.Cell("ovtri_wide", "!(CLK & (A & B | C))", ("A", "B", "C", "CLK"), "Y", clock="CLK")
    assert len(char.arcs(wide)[2].states) == 3
    with pytest.raises(char.CharError, match="^ovtri_wide pin C: 3 side states sensitise it, and the input "
                                             "check takes the one state of a pin$"):
        char.characterise_check(wide, [], tmp_path / "cell.spice", bench.corner_by_name(TYPICAL),
                                char.kit_grid(TYPICAL), "C", tmp_path, [], tmp_path / "models.lib")


def test_check_job_of_a_nor3_input_holds_the_other_inputs_low(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    found = char.characterise_check(c.described("ovtri_oplnor3_1"), ["A", "B", "C", "CLK", "Y", "VDD", "VSS"],
                                    tmp_path / "cell.spice", bench.corner_by_name(TYPICAL), char.kit_grid(TYPICAL),
                                    "B", tmp_path / "run", [], tmp_path / "models.lib")
    assert {key: found[key] for key in ("pin", "related", "type", "edge", "state", "load")} == {
        "pin": "B", "related": "CLK", "type": "non_seq_setup_rising", "edge": "fall", "state": {"A": 0, "C": 0},
        "load": 0.001}
    assert round(found["values"][3][0] / PS, 1) == -278.1
    assert "Va a 0 0" in (tmp_path / "run" / "run.sp").read_text().splitlines()


def test_check_of_a_pin_with_no_arc_fails(tmp_path):
    with pytest.raises(char.CharError, match="^ovtri_oplinv_1 has no arc from pin B$"):
        char.characterise_check(c.described("ovtri_oplinv_1"), [], tmp_path / "cell.spice",
                                bench.corner_by_name(TYPICAL), char.kit_grid(TYPICAL), "B", tmp_path, [],
                                tmp_path / "models.lib")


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
