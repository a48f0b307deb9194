import subprocess
from pathlib import Path

import pytest

from ovtri import sdc, sta
from ovtri.sta import StaError

MARK = sta.MARK


CHECKS = [
    "max_delay/setup group clk2", "",
    "                                      Required    Actual",
    "Endpoint                                 Delay     Delay     Slack",
    "------------------------------------------------------------------",
    "chain2/A (ovtri_oplinv_1)               0.0721    0.0372    0.0349 (MET)", "",
    "max_delay/setup group clk3", "",
    "                                      Required    Actual",
    "Endpoint                                 Delay     Delay     Slack",
    "------------------------------------------------------------------",
    "chain3/A (ovtri_oplinv_1)               0.1171    0.0823    0.0348 (MET)"]


def report_text(arrival=None, power=None, clocks=None, pins=None, rise="No paths found.", fall=None, end=True,
                checks=CHECKS):
    arrival = arrival if arrival is not None else ["(clk4 ^) r ---:--- f 0.1705:0.1705"]
    clocks = clocks if clocks is not None else [
        "Clock                   Period          Waveform",
        "----------------------------------------------------",
        "CLK                       2.00        0.00      1.00",
        "clk4                      2.00        0.00      1.00 (generated)"]
    pins = pins if pins is not None else [f"{MARK} clock chain4/Y 0"]
    fall = fall if fall is not None else [
        "Startpoint: chain4 (rising edge-triggered flip-flop clocked by clk4)",
        "   0.0000    0.1350 ^ chain4/CLK (ovtri_oplinv_1)",
        "   0.0355    0.1705 v chain4/Y (ovtri_oplinv_1)"]
    power = power if power is not None else [
        f"{name:<22} 0.00e+00   0.00e+00   0.00e+00   {total}   {share}%"
        for name, total, share in (("Sequential", "0.00e+00", "0.0"), ("Combinational", "4.01e-06", "100.0"),
                                   ("Clock", "0.00e+00", "0.0"), ("Macro", "0.00e+00", "0.0"),
                                   ("Pad", "0.00e+00", "0.0"), ("Total", "4.01e-06", "100.0"))]
    lines = [f"{MARK} clocks", *clocks, *pins, f"{MARK} arrival chain4/Y", *arrival,
             f"{MARK} path chain4/Y rise", rise, f"{MARK} path chain4/Y fall", *fall, f"{MARK} checks", *checks,
             f"{MARK} power", *power]
    if end:
        lines.append(f"{MARK} end")
    return "\n".join(lines) + "\n"


def test_report_is_read():
    report = sta.read_report(report_text(), ["chain4/Y"])
    assert report["clocks"] == {"CLK": {"period": 2.0, "rise": 0.0, "fall": 1.0, "generated": False},
                                "clk4": {"period": 2.0, "rise": 0.0, "fall": 1.0, "generated": True}}
    assert report["clock_pins"] == {"chain4/Y": False}
    event = report["latest"]["chain4/Y"]
    assert (event.arrival, event.clock, event.clock_edge, event.edge) == (0.1705, "clk4", "^", "v")
    assert report["paths"][("chain4/Y", "rise")] is None
    fall = report["paths"][("chain4/Y", "fall")]
    assert (fall.startpoint, fall.arrival, fall.edge) == ("chain4", 0.1705, "v")
    assert report["power"]["Combinational"] == {"total_w": 4.01e-06, "share_pct": 100.0}
    assert sta.carriers(report) == []
    assert report["checks"] == [sta.Check("chain2/A", "clk2", 0.0721, 0.0372, 0.0349),
                                sta.Check("chain3/A", "clk3", 0.1171, 0.0823, 0.0348)]


def check(endpoint, slack):
    return sta.Check(endpoint, "clk2", 0.1, 0.1 - slack, slack)


@pytest.mark.parametrize("found, expected", [
    ([check("chain2/A", 0.0349), check("chain3/A", 0.0348)], "chain3/A"),
    ([check("chain3/A", 0.0348), check("chain2/A", 0.0349)], "chain3/A"),
    ([check("chain2/A", -0.0101), check("chain3/A", 0.0348)], "chain2/A"),
    ([check("chain3/A", 0.0348), check("chain2/A", -0.0101)], "chain2/A"),
    # of equal slacks, the first endpoint by name
    ([check("chain3/A", 0.0348), check("chain2/A", 0.0348)], "chain2/A"),
])
def test_worst_check_is_the_least_slack_in_either_order(found, expected):
    assert sta.worst(found).endpoint == expected


@pytest.mark.parametrize("lines", [["No paths found.", ""], []])
def test_design_with_no_check_fails(lines):
    assert sta.checks(lines) == []
    with pytest.raises(StaError, match="^the design has no check$"):
        sta.worst(sta.checks(lines))


@pytest.mark.parametrize("line, message", [
    ("chain2/A (ovtri_oplinv_1)               0.0721    0.0372    -0.0349 (MET)",
     "check line says MET of a slack of -0.0349"),
    ("chain2/A (ovtri_oplinv_1)               0.0721    0.0372    0.0349 (VIOLATED)",
     "check line says VIOLATED of a slack of 0.0349"),
    ("chain2/A (ovtri_oplinv_1)               0.0721    0.0372    0.0000 (VIOLATED)",
     "check line says VIOLATED of a slack of 0.0000"),
    ("chain2/A (ovtri_oplinv_1)               0.0721    0.0372    x (MET)", "unreadable check line"),
    ("No paths found.", "unreadable check line: 'No paths found.'"),
    ("", "check group clk2 lists no endpoint"),
])
def test_garbled_check_fails(line, message):
    with pytest.raises(StaError) as error:
        sta.checks([CHECKS[0], line])
    assert str(error.value).startswith(message)


def test_check_row_before_its_group_fails():
    with pytest.raises(StaError, match="^unreadable check line: 'chain2/A"):
        sta.checks(CHECKS[5:6])


@pytest.mark.parametrize("rows, expected", [
    (["(CLK ^) r 0.1361:0.1361 f ---:---", "(clk4 ^) r ---:--- f 0.1705:0.1705"], ("clk4", "^", "v", 0.1705)),
    (["(clk4 ^) r ---:--- f 0.1705:0.1705", "(CLK ^) r 0.1361:0.1361 f ---:---"], ("clk4", "^", "v", 0.1705)),
    (["(clk4 ^) r ---:--- f 0.1705:0.1705", "(clk4 v) r 1.1692:1.1692 f ---:---"], ("clk4", "v", "^", 1.1692)),
    (["(clk4 v) r 1.1692:1.1692 f ---:---", "(clk4 ^) r ---:--- f 0.1705:0.1705"], ("clk4", "v", "^", 1.1692)),
    # the later of the two edges of one launch, and the max of min:max
    (["(CLK ^) r 0.1000:0.2000 f 0.1500:0.1900"], ("CLK", "^", "^", 0.2)),
    (["(CLK ^) r 0.1000:0.1800 f 0.1500:0.1900"], ("CLK", "^", "v", 0.19)),
])
def test_latest_event_in_either_order(rows, expected):
    event = sta.latest("chain4/Y", rows)
    assert (event.clock, event.clock_edge, event.edge, event.arrival) == expected


def test_unclocked_events_are_kept_apart():
    event = sta.latest("chain4/Y", [" r 0.9000:0.9500 f 0.1224:0.1224", "(clk4 ^) r ---:--- f 0.1705:0.1705"])
    assert (event.arrival, event.unclocked) == (0.1705, [("^", 0.95), ("v", 0.1224)])


@pytest.mark.parametrize("rows, message", [
    ([" r 0.12:0.13 f 0.13:0.13"], "no phase edge launches an event at chain4/Y"),
    ([], "no phase edge launches an event at chain4/Y"),
    (["(clk4 ^) r ---:0.1 f ---:---"], "unreadable arrival line for chain4/Y: '(clk4 ^) r ---:0.1 f ---:---'"),
    (["(clk4 ^) r x:y f ---:---"], "unreadable arrival line for chain4/Y: '(clk4 ^) r x:y f ---:---'"),
    (["(clk4 ^) rise 0.1:0.1"], "unreadable arrival line for chain4/Y: '(clk4 ^) rise 0.1:0.1'"),
])
def test_garbled_arrival_fails(rows, message):
    with pytest.raises(StaError) as error:
        sta.latest("chain4/Y", rows)
    assert str(error.value) == message


def test_clock_on_an_output_is_seen_both_ways():
    leaked = report_text(pins=[f"{MARK} clock chain4/Y 1"])
    assert sta.carriers(sta.read_report(leaked, ["chain4/Y"])) == ["chain4/Y"]
    through = report_text(fall=["Startpoint: clk4 (clock source 'clk4')",
                                "   0.0000    0.1350 ^ clk4 (in)",
                                "   0.0380    0.1730 v chain4/Y (ovtri_oplinv_1)"])
    assert sta.carriers(sta.read_report(through, ["chain4/Y"])) == ["chain4/Y"]


@pytest.mark.parametrize("change, message", [
    (dict(end=False), "the OpenSTA report stops before its end"),
    (dict(clocks=["no clock here"]), "report_clock_properties lists no clock"),
    (dict(pins=[f"{MARK} clock chain4/Y yes"]), f"unreadable clock line: '{MARK} clock chain4/Y yes'"),
    (dict(power=["Total 0 0 0 1.0e-6 100.0%"]), "report_power has no row Sequential, Combinational, Clock, Macro, Pad"),
    (dict(power=["Clock  0 0 0 x 100.0%"]), "unreadable power row: 'Clock  0 0 0 x 100.0%'"),
    (dict(fall=["Startpoint chain4", "   0.0355    0.1705 v chain4/Y (ovtri_oplinv_1)"]),
     "the path through chain4/Y has 0 readable startpoints, not one"),
    (dict(fall=["Startpoint: chain4 (rising edge-triggered flip-flop clocked by clk4)"]),
     "the path through chain4/Y lists that pin 0 times, not once"),
])
def test_garbled_report_fails(change, message):
    with pytest.raises(StaError) as error:
        sta.read_report(report_text(**change), ["chain4/Y"])
    assert str(error.value) == message


@pytest.mark.parametrize("section", ["power", "checks"])
def test_missing_section_fails(section):
    text = report_text().replace(f"{MARK} {section}\n", f"{MARK} other\n")
    with pytest.raises(StaError, match=f"^the OpenSTA report has no section '{section}'$"):
        sta.read_report(text, ["chain4/Y"])


def test_section_printed_twice_fails():
    with pytest.raises(StaError, match="^section 'power' is printed twice$"):
        sta.read_report(report_text() + f"{MARK} power\n", ["chain4/Y"])


WARNED = """library (warned) {
  cell (buffer) {
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; function : "A"; timing () { related_pin : "A"; timing_sense : positive_unat; } }
  }
}
"""


def test_warning_of_opensta_fails(tmp_path):
    (tmp_path / "warned.lib").write_text(WARNED)
    with pytest.raises(StaError) as error:
        sta.run_sta("read_liberty warned.lib\n", tmp_path)
    assert str(error.value) == (f"OpenSTA said: Warning 1245: warned.lib line 4, unknown timing_sense positive_unat. "
                                f"(1 warnings or errors), see {tmp_path / 'sta.log'}")


def test_error_exit_of_opensta_fails(tmp_path):
    with pytest.raises(StaError, match=r"^sta exited with 1, see .*sta.log$"):
        sta.run_sta("read_liberty nokit.lib\n", tmp_path)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(StaError, match="^nokit-sta is not on PATH$"):
        sta.run_sta("exit\n", tmp_path, sta="nokit-sta")


def test_tool_past_its_time_fails(tmp_path, monkeypatch):
    # subprocess.run times out at once here, to avoid waiting TIMEOUT_S
    def expired(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(sta.subprocess, "run", expired)
    with pytest.raises(StaError) as error:
        sta.run_sta("exit\n", tmp_path)
    assert str(error.value) == f"OpenSTA ran past 300 s in {tmp_path}"
    assert not (tmp_path / "sta.log").exists()


def test_netlist_with_no_phase_has_no_pin_to_time():
    text = "module plain (a, y);\n input a;\n output y;\n ovtri_inv_1 gate (.A(a), .Y(y));\nendmodule\n"
    with pytest.raises(StaError) as error:
        sta.opl_pins(sdc.plan(sdc.read(text)))
    assert str(error.value) == "module plain has no OPL instance on a phase"


# SPEF

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 y4
*2 n1

*PORTS
y4 O

*D_NET *1 0.0027
*CONN
*END

*D_NET *2 0.00167
*END

*D_NET plain 0.001
*END
"""


def test_net_capacitance_of_a_spef():
    assert sta.net_capacitance(SPEF) == pytest.approx({"y4": 2.7e-15, "n1": 1.67e-15, "plain": 1e-15}, rel=1e-12)
    femto = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert sta.net_capacitance(femto)["y4"] == pytest.approx(2.7e-18, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "the SPEF has no *C_UNIT in PF or FF"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF", "the SPEF has no *C_UNIT in PF or FF"),
    ("*C_UNIT 1 PF", "*C_UNIT one PF", "unreadable *C_UNIT '*C_UNIT one PF'"),
    ("*2 n1\n", "", "net *2 is not in the SPEF's *NAME_MAP"),
    ("*2 n1\n", "*2 n1 extra\n", "unreadable *NAME_MAP line '*2 n1 extra'"),
    ("*D_NET *2 0.00167", "*D_NET *2 lots", "unreadable line '*D_NET *2 lots'"),
    ("*D_NET *2 0.00167", "*D_NET *2", "unreadable line '*D_NET *2'"),
    ("*D_NET plain 0.001", "*D_NET *1 0.001", "net y4 has two *D_NET sections"),
])
def test_garbled_spef_fails(old, new, message):
    assert old in SPEF
    with pytest.raises(StaError) as error:
        sta.net_capacitance(SPEF.replace(old, new))
    assert str(error.value) == message


def test_spef_with_no_net_fails():
    with pytest.raises(StaError, match=r"^the SPEF has no \*D_NET section$"):
        sta.net_capacitance("*C_UNIT 1 PF\n")


ROOT = Path(__file__).parents[1]
ROUTED = ROOT / "build" / "block" / "block.odb"


def test_openrcx_on_the_routed_block(tmp_path):
    assert ROUTED.is_file(), f"{ROUTED} is missing: `make block` writes it"
    found = sta.net_capacitance(sta.spef(ROUTED, tmp_path).read_text())
    assert sorted(found) == ["a", "c", "clk1", "clk2", "clk3", "clk4", "n1", "n2", "n3", "nor_y", "one", "y", "y4",
                             "zero"]
    # a few um of Metal2 and Metal3 each: more than 0.3 fF and less than 10 fF
    assert all(0.3e-15 < value < 10e-15 for value in found.values()), found


def test_openrcx_without_the_routed_block_fails(tmp_path):
    with pytest.raises(StaError, match=f"^routed block {tmp_path / 'none.odb'} not found; run `make block`$"):
        sta.spef(tmp_path / "none.odb", tmp_path)


def test_openrcx_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StaError, match="^PDK_ROOT is not set$"):
        sta.spef(ROUTED, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StaError, match="^OpenRCX rules not found at .*/ihp-sg13g2/libs.tech/librelane/openrcx/"
                                       "IHP_rcx_patterns.rules$"):
        sta.spef(ROUTED, tmp_path)


def test_openrcx_without_openroad_fails(tmp_path):
    with pytest.raises(StaError, match="^nokit-openroad is not on PATH$"):
        sta.spef(ROUTED, tmp_path, openroad="nokit-openroad")


def test_command_without_the_routed_block_fails(tmp_path, capsys):
    assert sta.main(["--odb", str(tmp_path / "none.odb"), "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err == f"ovtri.sta: routed block {tmp_path / 'none.odb'} not found; run `make block`\n"


def test_corner_without_liberty_fails(tmp_path):
    with pytest.raises(StaError, match=r"^Liberty .*/lib/ovtri_nokit_corner.lib not found$"):
        sta.time_block(ROOT / "flow" / "block.v", tmp_path, ["nokit_corner"])
