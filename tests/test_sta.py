import pytest

from ovtri import sta
from ovtri.sta import StaError

MARK = sta.MARK


def report_text(arrival=None, power=None, clocks=None, pins=None, rise="No paths found.", fall=None, end=True):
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
             f"{MARK} path chain4/Y rise", rise, f"{MARK} path chain4/Y fall", *fall, f"{MARK} power", *power]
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


def test_missing_section_fails():
    text = report_text().replace(f"{MARK} power\n", f"{MARK} energy\n")
    with pytest.raises(StaError, match="^the OpenSTA report has no section 'power'$"):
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
