import json
import re
from pathlib import Path

import numpy
import pytest

from ovtri import bench, liberty, sdc, sta

ROOT = Path(__file__).parents[1]
OUT = ROOT / "build" / "block" / "sta"
ROUTED = ROOT / "build" / "block" / "block.v"
BLOCK = ROOT / "flow" / "block.v"
LIBERTY = str(ROOT / "lib" / "ovtri_{corner}.lib")
TYPICAL, SLOW, FAST = "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"
PIN = "chain4/Y"
PHASES = ["CLK", "clk2", "clk3", "clk4"]
OPL_OUTPUTS = ["chain1/Y", "chain2/Y", "chain3/Y", "chain4/Y"]
TOLERANCE = 0.10
# latest clocked arrival at chain4/Y, OpenSTA and ngspice, ns (make block-sta): with pin loads, and with the
# SPEF in OpenSTA and its net capacitance lumped at each net in ngspice
ARRIVALS = {TYPICAL: (0.1722, 0.1685), SLOW: (0.1908, 0.1859)}
WIRED = {TYPICAL: (0.1804, 0.1772), SLOW: (0.2045, 0.2004)}
# worst slack of the OPL input checks (ns) and its endpoint, make block-sta
CHECKED = {(TYPICAL, "pins"): (0.0339, "chain2/A"), (TYPICAL, "wire"): (0.0288, "chain4/A"),
           (SLOW, "pins"): (0.0279, "chain2/A"), (SLOW, "wire"): (0.0200, "chain4/A"),
           (FAST, "pins"): (0.0367, "chain2/A"), (FAST, "wire"): (0.0330, "chain4/A")}


@pytest.fixture(scope="module")
def rows():
    path = OUT / "report.json"
    assert path.is_file(), f"{path} is missing: `make block-sta` writes it"
    return {(row["corner"], row["mode"]): row for row in json.loads(path.read_text())}


def test_report_holds_every_corner_with_and_without_wire(rows):
    assert sorted(rows) == sorted((corner, mode) for corner in bench.corners() for mode in sta.MODES)
    assert all(row["pin"] == PIN for row in rows.values())


def test_no_opl_output_carries_a_clock(rows):
    for key, row in rows.items():
        assert row["carriers"] == [], key
        assert row["clocks"] == PHASES, key
        assert (row["clock"], row["clock_edge"], row["edge"]) == ("clk4", "^", "v"), key
        assert (row["startpoint"], row["launched"]) == ("chain4", "rising edge-triggered flip-flop clocked by clk4")


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("mode, pinned", [("pins", ARRIVALS), ("wire", WIRED)])
def test_arrival_is_within_ten_percent_of_ngspice(rows, corner, mode, pinned):
    row = rows[(corner, mode)]
    assert sta.COMPARED == (TYPICAL, SLOW)
    assert (row["arrival_ns"], round(row["ngspice_ns"], 4)) == pinned[corner]
    assert abs(row["arrival_ns"] - row["ngspice_ns"]) <= TOLERANCE * row["ngspice_ns"]


LAST_LATENCY_NS = 3 * sdc.STEP_NS     # clk4's source latency, which OpenSTA and ngspice share


@pytest.mark.parametrize("corner", [
    pytest.param(TYPICAL, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss plan:case:sta_last_level_delay: chain4's own delay after clk4 is 37.2 ps in OpenSTA "
        "against 33.5 ps in ngspice, 11 % more"))),
    SLOW,
])
def test_last_level_delay_is_within_ten_percent_of_ngspice(rows, corner):
    row = rows[(corner, "pins")]
    own, simulated = row["arrival_ns"] - LAST_LATENCY_NS, row["ngspice_ns"] - LAST_LATENCY_NS
    assert abs(own - simulated) <= TOLERANCE * simulated, (round(own * 1e3, 1), round(simulated * 1e3, 1))


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_last_level_delay_with_the_wire_is_within_ten_percent_of_ngspice(rows, corner):
    row = rows[(corner, "wire")]
    own, simulated = row["arrival_ns"] - LAST_LATENCY_NS, row["ngspice_ns"] - LAST_LATENCY_NS
    assert abs(own - simulated) <= TOLERANCE * simulated, (round(own * 1e3, 1), round(simulated * 1e3, 1))


def test_wire_comes_after_the_pins_alone(rows):
    for corner in bench.corners():
        assert rows[(corner, "wire")]["arrival_ns"] > rows[(corner, "pins")]["arrival_ns"]
        simulated = [rows[(corner, mode)]["ngspice_ns"] for mode in sta.MODES]
        if corner in sta.COMPARED:
            assert simulated[1] > simulated[0]
        else:
            assert simulated == [None, None]


def test_every_input_check_of_the_chain_has_slack(rows):
    for key, row in rows.items():
        assert (row["check_slack_ns"], row["check_endpoint"]) == CHECKED[key], key
        assert row["check_clock"] == {"chain2/A": "clk2", "chain3/A": "clk3", "chain4/A": "clk4"}[row["check_endpoint"]]
        assert row["checks"] == 3 and row["check_slack_ns"] >= 0, key


def test_no_power_is_clock_power(rows):
    for key, row in rows.items():
        assert row["power"]["Clock"]["share_pct"] == 0.0, key
        assert row["power"]["Combinational"]["share_pct"] == 100.0, key


# EACH RULE AGAINST ITS FAULT, on the routed netlist with pin loads

def timed(folder, corner, drop=None, liberty_text=None, netlist=ROUTED, edit=None):
    """OpenSTA on netlist with the SDC that ovtri.sdc writes for the routed block, less the lines that start with
    drop and changed by edit."""
    found = sdc.plan(sdc.read(ROUTED.read_text()))
    text = sdc.write(found, str(ROUTED))
    if edit:
        text = edit(text)
    if drop:
        kept = [line for line in text.splitlines() if not line.startswith(drop)]
        assert len(kept) < len(text.splitlines()), f"the SDC has no {drop}"
        text = "\n".join(kept) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "block.sdc").write_text(text)
    liberty = LIBERTY.format(corner=corner)
    if liberty_text is not None:
        liberty = folder / "model.lib"
        liberty.write_text(liberty_text)
    outputs, last = sta.opl_pins(found)
    assert (outputs, last) == (OPL_OUTPUTS, [PIN])
    log = sta.run_sta(sta.script(Path(liberty).resolve(), netlist.resolve(), found.netlist.top,
                                 (folder / "block.sdc").resolve(), None, outputs, last), folder)
    return sta.read_report(log, last)


def ngspice(rows, corner):
    return rows[(corner, "pins")]["ngspice_ns"]


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_with_every_rule_only_a_fall_on_a_rising_phase_arrives(rows, tmp_path, corner):
    event = timed(tmp_path, corner)["latest"][PIN]
    assert {(clock_edge, edge) for _, clock_edge, edge, _ in event.events} == {("^", "v")}
    assert event.arrival == ARRIVALS[corner][0]


def test_without_the_false_path_the_precharge_is_the_arrival(rows, tmp_path):
    event = timed(tmp_path, TYPICAL, drop="set_false_path")["latest"][PIN]
    assert (event.clock, event.clock_edge, event.edge, event.arrival) == ("clk4", "v", "^", 1.1718)
    assert event.arrival > (1 + TOLERANCE) * ngspice(rows, TYPICAL)


def test_without_the_disabled_arcs_the_arrival_is_late(rows, tmp_path):
    # at slow_1p08V_125C each data arc takes longer than the step, so the data path ends after clk4's fall
    event = timed(tmp_path, SLOW, drop="set_disable_timing")["latest"][PIN]
    assert (event.clock, event.clock_edge, event.edge, event.arrival) == ("CLK", "^", "^", 0.2203)
    assert event.arrival > (1 + TOLERANCE) * ngspice(rows, SLOW)
    # at typ_1p20V_25C the data path ends before it, and only a rise that no OPL output makes shows
    typical = timed(tmp_path / "typical", TYPICAL, drop="set_disable_timing")["latest"][PIN]
    assert ("CLK", "^", "^", 0.1386) in typical.events and typical.arrival == ARRIVALS[TYPICAL][0]


def combinational_clock(text):
    """The Liberty as it was before the timing model: CLK an ordinary input with combinational arcs."""
    text, clocks = re.subn(r"\n +clock : true;", "", text)
    text, edges = re.subn(r"timing_type : (rising|falling)_edge;",
                          "timing_sense : negative_unate;\n        timing_type : combinational;", text)
    assert (clocks, edges) == (2, 4)
    return text


def test_without_clock_pins_every_opl_output_carries_a_clock(tmp_path):
    text = combinational_clock(Path(LIBERTY.format(corner=TYPICAL)).read_text())
    report = timed(tmp_path, TYPICAL, liberty_text=text)
    assert sta.carriers(report) == OPL_OUTPUTS
    assert report["power"]["Clock"]["share_pct"] == 98.5


# THE OPL INPUT CHECKS IN THE BLOCK

def slacks(report):
    return {check.endpoint: check.slack for check in report["checks"]}


@pytest.mark.parametrize("corner", [TYPICAL, SLOW, FAST])
def test_with_every_rule_no_input_check_fails(rows, tmp_path, corner):
    report = timed(tmp_path, corner)
    check = sta.worst(report["checks"])
    assert (check.slack, check.endpoint) == CHECKED[(corner, "pins")]
    assert min(slacks(report).values()) >= 0


def test_gate_on_the_previous_levels_phase_fails_its_input_check(tmp_path):
    # a copy of the block with chain3 on clk2, so that its input falls one level's delay after its phase rises
    text, moved = re.subn(r"(chain3 \(\.A\(n2\), \.CLK\()clk3\)", r"\1clk2)", BLOCK.read_text())
    assert moved == 1
    late = tmp_path / "block_late_phase.v"
    late.write_text(text)
    report = timed(tmp_path, TYPICAL, netlist=late)
    check = sta.worst(report["checks"])
    assert (check.endpoint, check.group, check.slack) == ("chain3/A", "clk2", -0.0111)
    assert slacks(report)["chain2/A"] == CHECKED[(TYPICAL, "pins")][0]


def waveform_offsets(text):
    """Each later phase as a clock of its own whose waveform starts at its step, as a generic SDC has it."""
    text, generated = re.subn(r"create_generated_clock -name (\S+) .*\n", "", text)
    text, offsets = re.subn(r"set_clock_latency -source (\S+) \[get_clocks (\S+)\]",
                            lambda match: f"create_clock -name {match.group(2)} -period 2.0000 -waveform "
                                          f"{{{match.group(1)} {1 + float(match.group(1)):.4f}}} "
                                          f"[get_ports {match.group(2)}]", text)
    assert generated == offsets == 3
    return text


def test_phases_as_waveform_offsets_capture_the_check_at_time_zero(tmp_path):
    report = timed(tmp_path, TYPICAL, edit=waveform_offsets)
    assert slacks(report) == {"chain2/A": -0.0111, "chain3/A": -0.0561, "chain4/A": -0.1011}
    assert {check.required for check in report["checks"]} == {0.0261}


def interpolated(group, kind, x, y, index):
    """OpenSTA's bilinear look-up of a table, straight lines past its edges."""
    rows = numpy.array(liberty.values(group.one(kind)))
    first, second = index

    def along(values, axis, at):
        i = min(max(numpy.searchsorted(axis, at) - 1, 0), len(axis) - 2)
        return values[i] + (values[i + 1] - values[i]) * (at - axis[i]) / (axis[i + 1] - axis[i])

    return along([along(row, second, y) for row in rows], first, x)


def test_check_slack_of_chain2_by_hand(rows):
    # chain1 falls from CLK's rise into chain2/A's pin load; chain2's check takes chain1's fall transition
    library = liberty.read(Path(LIBERTY.format(corner=TYPICAL)).read_text())
    cell = library.one("cell", "ovtri_oplinv_1")
    delays = [float(value) for value in library.one("lu_table_template", "ovtri_delay_7x7")
              .attributes["index_1"][0].split(",")], [float(value) for value in library.one(
                  "lu_table_template", "ovtri_delay_7x7").attributes["index_2"][0].split(",")]
    checks = [[float(value) for value in library.one("lu_table_template", "ovtri_constraint_4x4")
               .attributes[key][0].split(",")] for key in ("index_1", "index_2")]
    load = float(cell.one("pin", "A").attributes["capacitance"])
    (rising,) = [group for group in cell.one("pin", "Y").find("timing")
                 if group.attributes["timing_type"] == "rising_edge"]
    transition = float(sdc.TRANSITION_NS)
    arrival = interpolated(rising, "cell_fall", transition, load, delays)
    slew = interpolated(rising, "fall_transition", transition, load, delays)
    (check,) = cell.one("pin", "A").find("timing")
    constraint = interpolated(check, "fall_constraint", slew, transition, checks)
    slack = sdc.STEP_NS - constraint - arrival
    assert round(arrival, 4) == 0.0372
    assert slack == pytest.approx(rows[(TYPICAL, "pins")]["check_slack_ns"], abs=0.0002)
