# tests/cases/block_route_drc.rpt was written by OpenROAD's drt::check_drc on this flow's routed
# block with chain2 moved 0.96 um to the right, so it has the detailed router's report format.
# tests/cases/block_wire_length.csv is the wire length file of a `python3 -m ovtri.block` run.
# tests/cases/block_keyword_instance.v is flow/block.v as it was with the NOR3 instance named nor.
import os
import re
import shutil
import stat
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ovtri import block as b
from ovtri import cells as c
from ovtri import stream
from ovtri.block import BlockError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "flow" / "block.v"
REPORT = CASES / "block_route_drc.rpt"
WIRES = CASES / "block_wire_length.csv"
KEYWORD = CASES / "block_keyword_instance.v"
MODELS = sorted((ROOT / "verilog").glob("ovtri_*.v"))
GDS = ROOT / "build" / "gds"
LEF = ROOT / "lef"
FIRST = "Metal Spacing (net:n2 net:VDD) at (20.1400, 8.4600) - (20.2950, 8.5450) on Metal1"
LOG = """[INFO ORD-0030] Using 8 thread(s).
ovtri block figure: die_um = 23.04 x 25.2
ovtri block figure: core_area_um2 = 203.213
ovtri block figure: cell_area_um2 = 145.152
ovtri block figure: cells = 15
ovtri block figure: instances = 39
ovtri block figure: signal_nets = 14
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
"""


def library():
    return [cell.name for cell in c.library()]


# THE NETLIST HOLDS EVERY ROW CELL

def test_every_row_cell_is_in_the_block_netlist():
    assert b.missing_cells(NETLIST.read_text(), library(), NETLIST) == []


def test_a_row_cell_missing_from_the_netlist_is_named():
    text = NETLIST.read_text()
    cut = "\n".join(line for line in text.splitlines() if "ovtri_inv_1 out_inv" not in line)
    assert cut != text
    assert b.missing_cells(cut, library()) == ["ovtri_inv_1"]


def test_two_missing_cells_are_named_in_order():
    text = "module m (a);\n  ovtri_tap_1 t ();\n  ovtri_inv_1 i (.A(a));\nendmodule\n"
    assert b.missing_cells(text, ["ovtri_tielo_1", "ovtri_inv_1", "ovtri_tiehi_1"]) == \
        ["ovtri_tiehi_1", "ovtri_tielo_1"]


def test_a_cell_in_a_block_comment_is_not_an_instance():
    line = "ovtri_inv_1 out_inv (.A(nor_y), .Y(y));"
    text = NETLIST.read_text().replace(line, f"/* {line} */")
    assert b.missing_cells(text, library()) == ["ovtri_inv_1"]


def test_instances_are_read_with_their_names():
    found = b.instances(NETLIST.read_text())
    assert ("ovtri_oplinv_1", "chain4") in found
    assert ("ovtri_tap_1", "tap") in found
    assert len(found) == 9


@pytest.mark.parametrize("name", ["nor", "table", "logic", "do"])
def test_an_instance_named_by_a_keyword_fails(name):
    text = NETLIST.read_text().replace("ovtri_oplnor3_1 nor3_gate (", f"ovtri_oplnor3_1 {name} (")
    said = (f"case: instance {name} of ovtri_oplnor3_1 has a Verilog keyword for its name, "
            "which Icarus Verilog and Yosys's read_slang refuse")
    with pytest.raises(BlockError, match=f"^{re.escape(said)}$"):
        b.instances(text, "case")


def test_names_near_a_keyword_are_instances():
    text = NETLIST.read_text()
    for name in ("NOR", "nor3_gate", "nor_", "logic1"):
        changed = text.replace("ovtri_oplnor3_1 nor3_gate (", f"ovtri_oplnor3_1 {name} (")
        assert ("ovtri_oplnor3_1", name) in b.instances(changed)


def test_the_keyword_case_is_refused():
    with pytest.raises(BlockError, match=f"^{KEYWORD}: instance nor of ovtri_oplnor3_1 has a Verilog keyword"):
        b.check_netlist(KEYWORD)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match=f"^missing netlist {tmp_path}/none.v$"):
        b.check_netlist(tmp_path / "none.v")


@pytest.mark.parametrize("text, said", [
    ("", "not one structural module"),
    ("wire a;\n", "not one structural module"),
    ("module m (a);\n  input a;\n", "not one structural module"),
    ("module m (a);\nendmodule\nmodule n (a);\nendmodule\n", "not one structural module"),
    ("module m (a);\n  input a;\n  wire b;\nendmodule\n", "no instance"),
])
def test_a_garbled_netlist_fails(text, said):
    with pytest.raises(BlockError, match=said):
        b.instances(text, "case")


# THE FLOW'S LOG

def test_the_figures_are_read():
    found = b.figures(LOG)
    assert found == {"die_um": (23.04, 25.2), "core_area_um2": 203.213, "cell_area_um2": 145.152,
                     "cells": 15, "instances": 39, "signal_nets": 14}


@pytest.mark.parametrize("name", b.FIGURES)
def test_a_missing_figure_fails(name):
    log = "\n".join(line for line in LOG.splitlines() if f" {name} = " not in line)
    with pytest.raises(BlockError, match=f"the flow gave no figure {name}$"):
        b.figures(log)


def test_a_figure_given_twice_fails():
    with pytest.raises(BlockError, match="figure cells given twice"):
        b.figures(LOG + "ovtri block figure: cells = 16\n")


@pytest.mark.parametrize("old, new, said", [
    ("cells = 15", "cells = fifteen", "not a number"),
    ("die_um = 23.04 x 25.2", "die_um = 23.04", "not a number"),
    ("figure: cells = 15", "figure: cells: 15", "unreadable figure line: 'ovtri block figure: cells: 15'"),
])
def test_a_garbled_figure_fails(old, new, said):
    assert old in LOG
    with pytest.raises(BlockError, match=said):
        b.figures(LOG.replace(old, new))


def test_a_zero_core_fails():
    with pytest.raises(BlockError, match="core area is 0.0 um2"):
        b.figures(LOG.replace("core_area_um2 = 203.213", "core_area_um2 = 0"))


def test_a_clean_log_passes():
    assert b.check_log(LOG, 0, "log") == LOG


def test_a_failed_flow_gives_its_own_line_and_the_errors():
    log = LOG + "[ERROR GPL-0301] Utilization 104.987 % exceeds 100%.\novtri block: global placement failed: GPL-0301\n"
    with pytest.raises(BlockError) as raised:
        b.check_log(log, 1, "x.log")
    assert str(raised.value) == ("the flow failed (x.log): ovtri block: global placement failed: GPL-0301"
                                 " | [ERROR GPL-0301] Utilization 104.987 % exceeds 100%.")


def test_the_first_three_errors_are_given():
    log = "".join(f"[ERROR GRT-000{n}] error {n}\n" for n in range(1, 5))
    log += "ovtri block: global routing failed: GRT-0001\n"
    with pytest.raises(BlockError) as raised:
        b.check_log(log, 1, "x.log")
    assert str(raised.value) == ("the flow failed (x.log): ovtri block: global routing failed: GRT-0001 | "
                                 "[ERROR GRT-0001] error 1 | [ERROR GRT-0002] error 2 | [ERROR GRT-0003] error 3")


def test_an_error_line_fails_even_with_exit_code_zero():
    with pytest.raises(BlockError, match=r"\[ERROR DRT-0001\] broken"):
        b.check_log(LOG + "[ERROR DRT-0001] broken\n", 0, "x.log")


def test_a_stop_line_fails_even_with_exit_code_zero():
    with pytest.raises(BlockError, match="the flow failed \\(x.log\\): ovtri block: fill failed: DPL-0001$"):
        b.check_log(LOG + "ovtri block: fill failed: DPL-0001\n", 0, "x.log")


@pytest.mark.parametrize("line", [
    "[WARNING ORD-2011] LEF master ovtri_tap_1 has no liberty cell.",
    "[WARNING GRT-0300] Timing is not available, setting critical nets percentage to 0.",
])
def test_a_flow_without_timing_fails(line):
    with pytest.raises(BlockError) as raised:
        b.check_log(LOG + line + "\n", 0, "x.log")
    assert str(raised.value) == f"the flow failed (x.log): {line}"


def test_a_flow_that_stops_without_a_word_gives_its_exit_code():
    with pytest.raises(BlockError, match="openroad ended with exit code 139; its last line: segfault"):
        b.check_log("starting\nsegfault", 139, "x.log")
    with pytest.raises(BlockError, match=r"exit code 1; its last line: \(none\)"):
        b.check_log("", 1, "x.log")


# THE ROUTER'S REPORT

def test_the_report_case_has_seven_violations():
    found = b.violations(REPORT)
    assert len(found) == 7
    assert str(found[0]) == FIRST
    assert [v.kind for v in found].count("Min Area") == 2
    assert found[4] == b.Violation("Short", "net:n2 net:one", "(21.2550, 8.4600) - (21.4650, 8.5450)", "Metal1")


def test_a_report_with_violations_fails_the_block():
    with pytest.raises(BlockError) as raised:
        b.routed_clean(REPORT, LOG.replace("= 0.", "= 7."))
    assert str(raised.value) == f"the router ended with 7 violations; the first: {FIRST} ({REPORT})"


def test_one_violation_is_enough_to_fail(tmp_path):
    one = tmp_path / "one.rpt"
    one.write_text("\n".join(REPORT.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(BlockError, match="the router ended with 1 violations"):
        b.routed_clean(one, "[INFO DRT-0199]   Number of violations = 1.")


def test_an_empty_report_is_clean(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert b.violations(empty) == []
    b.routed_clean(empty, LOG)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(BlockError, match="the router wrote no report"):
        b.violations(tmp_path / "none.rpt")


@pytest.mark.parametrize("cut, said", [
    (2, "unreadable record at line 1"),
    (5, "unreadable record at line 4"),
])
def test_a_record_cut_short_fails(tmp_path, cut, said):
    short = tmp_path / "short.rpt"
    short.write_text("\n".join(REPORT.read_text().splitlines()[:cut]) + "\n")
    with pytest.raises(BlockError, match=said):
        b.violations(short)


def test_a_garbled_report_fails(tmp_path):
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("Tool failed before writing results\n\tsrcs: x\n\tbbox = (0, 0) - (1, 1) on Layer Metal1\n")
    with pytest.raises(BlockError, match="unreadable record at line 1: 'Tool failed"):
        b.violations(garbled)


def count_line(count):
    return f"[INFO DRT-0199]   Number of violations = {count}."


def test_the_last_count_of_the_router_is_taken():
    assert b.router_count(count_line(3) + "\n" + count_line(0)) == 0
    assert b.router_count(count_line(0) + "\n" + count_line(3)) == 3


def test_a_log_without_a_count_fails():
    with pytest.raises(BlockError, match="the router's log gives no count of violations"):
        b.router_count("[INFO DRT-0198] Complete detail routing.")


def test_a_garbled_last_count_fails():
    with pytest.raises(BlockError, match="the router's last count of violations cannot be read"):
        b.router_count(count_line(0) + "\n" + count_line("many"))


def test_a_count_unlike_the_report_fails(tmp_path):
    with pytest.raises(BlockError, match=f"the router counted 0 violations and its report {REPORT} holds 7$"):
        b.routed_clean(REPORT, LOG)
    blank = tmp_path / "blank.rpt"
    blank.write_text("\n\n")
    with pytest.raises(BlockError, match="the router counted 7 violations and its report .* holds 0$"):
        b.routed_clean(blank, LOG.replace("= 0.", "= 7."))


# WIRE LENGTH

def test_the_wire_length_is_the_sum_over_nets():
    total, nets = b.wire_length(WIRES)
    # hand sum of the case's fourteen rows
    assert total == pytest.approx(164.87, abs=1e-9)
    assert nets == 14


@pytest.mark.parametrize("text, said", [
    ("", "the header is not"),
    ("tool net total_wl\ndrt: a 1.0 2\n", "the header is not"),
    ("tool net total_wl #pins\n", "no net"),
    ("tool net total_wl #pins\ndrt: a one 2\n", "unreadable row 'drt: a one 2'"),
    ("tool net total_wl #pins\ngrt: a 1.0 2\n", "unreadable row 'grt: a 1.0 2'"),
    ("tool net total_wl #pins\ndrt: a 1.0\n", "unreadable row 'drt: a 1.0'"),
    ("tool net total_wl #pins\ndrt: a 1.0 2\ndrt: a 2.0 2\n", "net a twice"),
    ("tool net total_wl #pins\ndrt: a 1.0 2\ndrt: b 0 2\n", "net b has no wire"),
])
def test_a_garbled_wire_length_file_fails(tmp_path, text, said):
    path = tmp_path / "wires.csv"
    path.write_text(text)
    with pytest.raises(BlockError, match=said):
        b.wire_length(path)


def test_a_missing_wire_length_file_fails(tmp_path):
    with pytest.raises(BlockError, match="no wire length report"):
        b.wire_length(tmp_path / "none.csv")


# SETTINGS

def test_the_grid_is_the_templates():
    values = b.settings("out")
    assert (values["TRACK_X_OFFSET"], values["TRACK_X_PITCH"], values["TRACK_Y"]) == ("0.24", "0.48", "0.42")
    assert (values["TAP"], values["FILL"], values["SEED"]) == ("ovtri_tap_1", "ovtri_tap_1", "1")
    assert values["LIBERTY"] == "lib/ovtri_typ_1p20V_25C.lib"


def test_an_unknown_setting_fails():
    with pytest.raises(BlockError, match="unknown setting CORE_SIZE"):
        b.settings("out", CORE_SIZE=3)


# RUNS OF THE FLOW

@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert shutil.which("openroad"), "OpenROAD (openroad) must be on PATH"
    assert GDS.is_dir(), "build/gds is missing: run make cells first"


def test_the_block_routes_clean_with_every_row_cell(at_root, tmp_path):
    found = b.build(tmp_path / "block")
    assert found["row_cells"] == sorted(library())
    assert (found["cells"], found["instances"], found["signal_nets"], found["nets"]) == (15, 38, 14, 14)
    assert found["die_um"] == (23.04, 25.2)
    # 28 sites of 0.48 um by 3 rows of 5.04 um
    assert found["core_area_um2"] == pytest.approx(203.2128, abs=1e-3)
    assert found["wire_length_um"] == pytest.approx(169.96, abs=0.005)
    assert b.violations(tmp_path / "block" / b.REPORT) == []


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    out = tmp_path_factory.mktemp("routed")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        b.build(out)
    finally:
        os.chdir(cwd)
    return out


def test_the_flow_runs_with_timing(routed):
    warnings = [line for line in (routed / "openroad.log").read_text().splitlines() if line.startswith("[WARNING")]
    assert not [line for line in warnings if "ORD-2011" in line or "GRT-0300" in line]
    # the only warnings left are the detailed router's on the kit's technology LEF
    assert {line.split("]")[0] for line in warnings} == {"[WARNING DRT-0349"}


def test_the_tracks_are_on_the_pin_grid(routed):
    tracks = [line for line in (routed / "block.def").read_text().splitlines() if line.startswith("TRACKS")]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert f"TRACKS X 240 DO 48 STEP 480 LAYER {layer} ;" in tracks
        assert f"TRACKS Y 420 DO 59 STEP 420 LAYER {layer} ;" in tracks
    assert len(tracks) == 10


def test_the_supplies_are_metal4_stripes_with_pins(routed):
    text = (routed / "block.def").read_text()
    special = text[text.index("SPECIALNETS"):text.index("END SPECIALNETS")]
    stripes = re.findall(r"Metal4 840 \+ SHAPE STRIPE \( (\d+) 0 \) \( \1 25200 \)", special)
    # VSS from the core edge (4.80 um) at 1.68 um, VDD half a pitch of 6.72 um later, both every 6.72 um
    assert sorted(int(x) for x in stripes) == [6480, 9840, 13200, 16560]
    pins = text[text.index("\nPINS"):text.index("END PINS")]
    assert pins.count("+ USE POWER") == 1 and pins.count("+ USE GROUND") == 1
    assert re.findall(r"LAYER (\w+)", pins).count("Metal4") == 12
    assert re.findall(r"LAYER (\w+)", pins).count("Metal3") == 8


@pytest.mark.parametrize("name, said", [
    ("ovtri_site.lef", "ovtri block: missing LEF {lef}/ovtri_site.lef"),
    ("ovtri_inv_1.lef", "cannot link ovtri_block .* LEF master ovtri_inv_1 not found"),
])
def test_a_missing_lef_fails(at_root, tmp_path, name, said):
    lef = tmp_path / "lef"
    shutil.copytree(LEF, lef)
    (lef / name).unlink()
    with pytest.raises(BlockError, match=said.format(lef=lef)):
        b.build(tmp_path / "block", lef_dir=str(lef))


def test_a_keyword_instance_stops_the_build_before_openroad(at_root, tmp_path):
    with pytest.raises(BlockError, match=f"^{KEYWORD}: instance nor of ovtri_oplnor3_1 has a Verilog keyword"):
        b.build(tmp_path / "block", netlist=str(KEYWORD), openroad="/nonexistent/openroad")
    assert not (tmp_path / "block" / "openroad.log").exists()


def test_the_fault_patch_applies_exactly_and_stops_the_flow(at_root, tmp_path):
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    patched = subprocess.run(["patch", "-p1", "-F0", "-i", str(CASES / "block_missing_cell.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert patched.stdout.strip() == "patching file flow/block.v"
    netlist = tmp_path / "flow" / "block.v"
    with pytest.raises(BlockError, match=f"ovtri block: row cell ovtri_inv_1 has no instance in {netlist}"):
        b.build(tmp_path / "block", netlist=str(netlist))


@pytest.mark.parametrize("name, said", [
    ("none.lib", "ovtri block: missing Liberty {folder}/none.lib"),
    ("", "ovtri block: setting LIBERTY is not given"),
])
def test_a_run_without_the_liberty_fails(at_root, tmp_path, name, said):
    liberty = str(tmp_path / name) if name else ""
    with pytest.raises(BlockError, match=f"^the flow failed .*: {re.escape(said.format(folder=tmp_path))}$"):
        b.build(tmp_path / "block", LIBERTY=liberty)


def test_a_liberty_without_a_row_cell_fails(at_root, tmp_path):
    text = (ROOT / b.LIBERTY).read_text()
    start = text.index("  cell (ovtri_tap_1) {")
    end = text.index("  }\n", start) + len("  }\n")
    liberty = tmp_path / "no_tap.lib"
    liberty.write_text(text[:start] + text[end:])
    with pytest.raises(BlockError) as raised:
        b.build(tmp_path / "block", LIBERTY=str(liberty))
    assert str(raised.value).endswith(": [WARNING ORD-2011] LEF master ovtri_tap_1 has no liberty cell.")


def test_an_unknown_cell_in_the_netlist_fails(at_root, tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text(NETLIST.read_text().replace("ovtri_tielo_1 tie_lo", "ovtri_nocell_1 tie_lo"))
    with pytest.raises(BlockError, match="LEF master ovtri_nocell_1 not found"):
        b.build(tmp_path / "block", netlist=str(netlist))


def test_a_netlist_without_a_row_cell_fails(at_root, tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text(NETLIST.read_text().replace("  ovtri_tap_1 tap ();\n", ""))
    with pytest.raises(BlockError, match=f"ovtri block: row cell ovtri_tap_1 has no instance in {netlist}"):
        b.build(tmp_path / "block", netlist=str(netlist))


def test_a_core_too_small_fails_placement(at_root, tmp_path):
    with pytest.raises(BlockError, match=r"global placement failed: GPL-0301 \| \[ERROR GPL-0301\] Utilization"):
        b.build(tmp_path / "block", CORE_SITES=20)


def test_a_missing_openroad_fails(at_root, tmp_path):
    with pytest.raises(BlockError, match="/nonexistent/openroad is not on PATH"):
        b.build(tmp_path / "block", openroad="/nonexistent/openroad")


def test_a_missing_pdk_root_fails(at_root, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BlockError, match="PDK_ROOT is not set"):
        b.build(tmp_path / "block")


def stand_in(folder, lines, copies=()):
    """An executable that stands in for OpenROAD: prints the lines and copies files into OUT."""
    script = folder / "openroad"
    body = "".join(f"cp {source} \"$OUT/{name}\"\n" for source, name in copies)
    body += "".join(f"echo '{line}'\n" for line in lines)
    script.write_text("#!/bin/sh\n" + body + "exit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_router_violations_stop_the_build(at_root, tmp_path):
    fake = stand_in(tmp_path, LOG.replace("= 0.", "= 7.").splitlines(), [(REPORT, b.REPORT)])
    with pytest.raises(BlockError, match="the router ended with 7 violations; the first: Metal Spacing"):
        b.build(tmp_path / "block", openroad=fake)


def test_a_missing_wire_length_net_stops_the_build(at_root, tmp_path):
    wires = tmp_path / "wires.csv"
    wires.write_text("".join(line + "\n" for line in WIRES.read_text().splitlines() if " zero " not in line))
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    fake = stand_in(tmp_path, LOG.splitlines(), [(empty, b.REPORT), (wires, b.WIRES)])
    with pytest.raises(BlockError, match="wire_length.csv gives 13 nets, the block has 14$"):
        b.build(tmp_path / "block", openroad=fake)


def test_a_broken_power_grid_stops_the_build(at_root, tmp_path):
    flow = tmp_path / "block.tcl"
    shutil.copy(ROOT / b.FLOW, flow)
    patched = subprocess.run(["patch", str(flow), str(CASES / "block_no_pdn_connect.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    with pytest.raises(BlockError, match="ovtri block: power grid VDD is not connected: PSM-0069 "
                                         r"\| \[ERROR PSM-0069\] Check connectivity failed on VDD."):
        b.build(tmp_path / "block", flow=str(flow))


def test_a_failed_run_leaves_no_product_of_an_earlier_one(at_root, tmp_path):
    out = tmp_path / "block"
    b.build(out)
    assert (out / "block.gds").is_file() and (out / "block.odb").is_file()
    with pytest.raises(BlockError, match="GPL-0301"):
        b.build(out, CORE_SITES=20)
    left = sorted(path.name for path in out.iterdir())
    assert left == ["openroad.log"]


# THE NETLISTS IN ICARUS VERILOG AND YOSYS

def icarus(netlist, scratch):
    """iverilog's output on the netlist compiled with our cell models, and whether it compiled."""
    assert shutil.which("iverilog"), "Icarus Verilog (iverilog) must be on PATH"
    assert MODELS, "no cell model in verilog/"
    command = ["iverilog", "-g2012", "-o", str(scratch / "block.vvp"), str(netlist)] + [str(m) for m in MODELS]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return done.returncode == 0 and not (done.stdout + done.stderr).strip(), done.stdout + done.stderr


def yosys(script, scratch):
    """Yosys's full log of the script, and whether it ran without a warning or an error."""
    assert shutil.which("yosys"), "Yosys (yosys) must be on PATH"
    log = scratch / "yosys.log"
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True, timeout=120)
    said = done.stdout + done.stderr
    return done.returncode == 0 and not said.strip(), log.read_text() if log.is_file() else said


def read_verilog(netlist):
    models = " ".join(str(m) for m in MODELS)
    return f"read_verilog -lib {models}; read_verilog {netlist}; hierarchy -check -top ovtri_block"


def read_slang(netlist):
    models = " ".join(str(m) for m in MODELS)
    return f"read_slang {netlist} {models} --top ovtri_block; hierarchy -check -top ovtri_block"


@pytest.fixture(params=["flow", "written"])
def block_netlist(request):
    if request.param == "flow":
        return NETLIST
    return request.getfixturevalue("routed") / "block.v"


def test_the_block_netlists_compile_in_icarus(block_netlist, tmp_path):
    clean, said = icarus(block_netlist, tmp_path)
    assert clean, said


def test_the_block_netlists_read_in_yosys(block_netlist, tmp_path):
    clean, log = yosys(read_verilog(block_netlist), tmp_path)
    assert clean, log
    assert "Top module:  \\ovtri_block" in log
    clean, log = yosys(read_slang(block_netlist), tmp_path)
    assert clean, log
    assert "Build succeeded: 0 errors, 0 warnings" in log


def test_the_written_netlist_holds_the_routed_instances(routed):
    found = b.check_netlist(routed / "block.v", "written netlist")
    assert ("ovtri_oplnor3_1", "nor3_gate") in found
    assert len(found) == 38


def test_icarus_refuses_the_keyword_case(tmp_path):
    clean, said = icarus(KEYWORD, tmp_path)
    assert not clean
    assert f"{KEYWORD}:18: error: Invalid module instantiation" in said.splitlines()


def test_yosys_refuses_the_keyword_case(tmp_path):
    clean, log = yosys(read_verilog(KEYWORD), tmp_path)
    assert not clean
    assert f"{KEYWORD}:18: ERROR: syntax error, unexpected TOK_PRIMITIVE, expecting TOK_ID or '#'" in log
    clean, log = yosys(read_slang(KEYWORD), tmp_path)
    assert not clean
    # slang names the file relative to the working folder
    assert any(line.endswith(f"{KEYWORD.name}:18:19: error: expected a declaration name") for line in log.splitlines())
    assert "Build failed: 2 errors, 0 warnings" in log


# THE STREAM-OUT

def test_a_placed_cell_without_gds_fails(routed, tmp_path):
    gds = tmp_path / "gds"
    shutil.copytree(GDS, gds)
    (gds / "ovtri_inv_1.gds").unlink()
    said = f"ovtri_inv_1 is placed in the block and {gds}/ovtri_inv_1.gds is missing"
    with pytest.raises(stream.StreamError, match=said):
        stream.stream(routed / "block.def", gds, tmp_path / "x.gds", os.environ["PDK_ROOT"], str(LEF))


def test_an_empty_cell_gds_fails(routed, tmp_path):
    gds = tmp_path / "gds"
    shutil.copytree(GDS, gds)
    layout = db.Layout()
    layout.create_cell("ovtri_inv_1")
    layout.write(str(gds / "ovtri_inv_1.gds"))
    with pytest.raises(stream.StreamError, match="cell ovtri_inv_1 is empty in the streamed block"):
        stream.stream(routed / "block.def", gds, tmp_path / "x.gds", os.environ["PDK_ROOT"], str(LEF))


def test_a_missing_def_fails(tmp_path):
    with pytest.raises(stream.StreamError, match="missing DEF"):
        stream.stream(tmp_path / "none.def", GDS, tmp_path / "x.gds", os.environ["PDK_ROOT"], str(LEF))


def test_a_missing_kit_technology_fails(routed, tmp_path):
    with pytest.raises(stream.StreamError, match="the kit's KLayout technology .* is missing"):
        stream.stream(routed / "block.def", GDS, tmp_path / "x.gds", str(tmp_path), str(LEF))


def test_the_streamed_block_holds_our_cells_as_drawn(routed):
    layout = db.Layout()
    layout.read(str(routed / "block.gds"))
    drawn = db.Layout()
    drawn.read(str(GDS / "ovtri_oplnor3_1.gds"))
    ours = layout.cell("ovtri_oplnor3_1")
    assert ours is not None
    assert ours.bbox() == drawn.cell("ovtri_oplnor3_1").bbox()
    count = lambda lay, cell: sum(1 for _ in cell.begin_shapes_rec(lay.layer(8, 0)))
    assert count(layout, ours) == count(drawn, drawn.cell("ovtri_oplnor3_1"))


def test_the_stream_gives_the_reader_absolute_lef_paths(monkeypatch):
    monkeypatch.chdir(ROOT)
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    files = stream.lef_files(tech, "lef")
    assert all(Path(f).is_absolute() for f in files)
    assert [Path(f).name for f in files[:2]] == ["sg13g2_tech.lef", "ovtri_site.lef"]
    assert sorted(Path(f).stem for f in files[2:]) == sorted(library())


def test_the_stream_fails_on_a_missing_lef(tmp_path):
    with pytest.raises(stream.StreamError, match=f"missing LEF {tmp_path}/nokit_tech.lef"):
        stream.lef_files(tmp_path / "nokit_tech.lef", LEF)


def test_the_streamed_block_has_its_labels_and_wires(routed):
    layout = db.Layout()
    layout.read(str(routed / "block.gds"))
    top = layout.cell("ovtri_block")
    texts, shapes = [], {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.append((info.layer, info.datatype, shape.text_string))
            else:
                shapes[(info.layer, info.datatype)] = shapes.get((info.layer, info.datatype), 0) + 1
    signals = ["a", "c", "clk1", "clk2", "clk3", "clk4", "y", "y4"]
    # Metal3 text 30/25 for the signal pins, Metal4 text 50/25 for the supplies
    assert sorted(texts) == sorted([(30, 25, name) for name in signals] + [(50, 25, "VDD"), (50, 25, "VSS")])
    # Metal1 follow-pins, Metal2 and Metal3 wires, Metal4 stripes and pins
    assert shapes[(8, 0)] == 4
    assert (shapes[(10, 0)], shapes[(30, 0)], shapes[(50, 0)]) == (30, 33, 16)
    vias = sorted(layout.cell(inst.cell_index).name for inst in top.each_inst()
                  if layout.cell(inst.cell_index).name.startswith("VIA_"))
    assert {"VIA_Via1_YY", "VIA_Via2_YX", "VIA_via1_2_840_440_1_2_410_410",
            "VIA_via3_4_840_440_1_2_410_410"} <= set(vias)


FOUND = {"die_um": (23.04, 25.2), "core_area_um2": 203.2128, "cell_area_um2": 145.152, "cells": 15,
         "instances": 39, "signal_nets": 14, "wire_length_um": 164.87, "nets": 14, "wall_s": 1.42,
         "row_cells": ["ovtri_inv_1", "ovtri_tap_1"]}


def test_the_page_gives_the_figures():
    lines = b.page(FOUND, "make block-doc on a clean clone of nothing", "python3 -m ovtri.block").splitlines()
    assert lines[0] == "<!-- Generated by `python3 -m ovtri.block`. Do not edit. -->"
    assert lines[4] == ("Figures of `make block-doc on a clean clone of nothing`, in which flow/block.tcl placed "
                        "and routed flow/block.v in OpenROAD and ovtri.stream wrote the GDS.")
    assert "| die | 23.04 x 25.20 um |" in lines
    assert "| core | 13.44 x 15.12 um, 3 rows of 28 sites, 203.21 um2 |" in lines
    assert "| cells (taps included, fill not) | 15, 145.15 um2 |" in lines
    # 145.152 / 203.2128
    assert "| utilisation | 71.4 % |" in lines
    assert "| fill (ovtri_tap_1) | 24 |" in lines
    assert "| row cells placed | ovtri_inv_1, ovtri_tap_1 |" in lines
    assert "| signal wire length (detailed route) | 164.87 um over 14 nets |" in lines
    assert "| flow wall time (OpenROAD and the stream-out) | 1.4 s |" in lines
    assert ("5. The pins are placed on Metal2 and Metal3 at the die edge. Timing-driven global placement at "
            "a target density of 0.9, detailed placement and a legality check follow. The timing comes from "
            "the typical Liberty (lib/ovtri_typ_1p20V_25C.lib) and the layer RC of "
            "OpenROAD-flow-scripts' ihp-sg13g2 platform.") in lines
    assert ("7. The signals are routed on Metal2 to Metal5, by the global router with timing and by the "
            "detailed router with seed 1. Global placement and pin placement take no seed.") in lines


# PINS IN PIECES

PIECES = CASES / "block_pin_pieces.lef"
ROW_CELLS = ["ovtri_inv_1", "ovtri_oplinv_1", "ovtri_oplnor3_1", "ovtri_tiehi_1", "ovtri_tielo_1", "ovtri_tap_1"]


def test_pin_pieces_are_the_merged_metal1_of_each_signal_pin():
    found = b.pin_pieces(PIECES.read_text(), PIECES)
    # A in two pieces; B's two touching rectangles are one piece and its Metal2 is left out; VDD is a supply
    assert found == {"A": [(0.615, 1.42, 0.825, 2.44), (2.535, 2.18, 2.745, 3.2)], "B": [(1.0, 1.0, 1.6, 2.0)]}


@pytest.mark.parametrize("old, new, said", [
    ("        RECT 1.000 1.000 1.210 2.000 ;", "        RECT 1.000 1.000 1.210 ;", "unreadable line 'RECT 1.000 1.000 1.210 ;' in pin B"),
    ("  END A\n", "", "pin A has no END"),
    ("  END VDD\n", "", "pin VDD has no END"),
    ("      LAYER Metal1 ;\n        RECT 0.615", "      LAYER Metal2 ;\n        RECT 0.615", "pin A has no Metal1"),
])
def test_garbled_pin_pieces_fail(old, new, said):
    text = PIECES.read_text()
    assert old in text
    with pytest.raises(BlockError, match=re.escape(f"{PIECES}: {said}")):
        b.pin_pieces(text.replace(old, new, 1), PIECES)


def test_split_pins_of_the_library_are_the_clk_pins_of_the_opl_cells():
    found = b.split_pins(LEF, ROW_CELLS)
    assert found == {("ovtri_oplinv_1", "CLK"): [(0.615, 1.42, 0.825, 2.44), (2.535, 2.18, 2.745, 3.2)],
                     ("ovtri_oplnor3_1", "CLK"): [(0.615, 1.42, 0.825, 2.44), (3.495, 2.18, 3.705, 3.2)]}


def test_split_pins_without_a_lef_fail(tmp_path):
    with pytest.raises(BlockError, match="LEF of ovtri_inv_1 not readable"):
        b.split_pins(tmp_path, ["ovtri_inv_1"])


@pytest.mark.parametrize("cell, length", [("ovtri_oplinv_1", 1.76), ("ovtri_oplnor3_1", 2.72)])
def test_the_jumper_is_measured_between_its_end_contacts(cell, length):
    # labelled by reading the GDS shapes: the inverter's jumper is GatPoly from x 0.57 to 2.79 um and
    # y 2.16 to 2.46 um with contacts from x 0.64 to 0.80 and 2.56 to 2.72 um; the NOR3's second
    # contact sits one pitch of 0.96 um further right
    rects = b.split_pins(LEF, [cell])[(cell, "CLK")]
    assert b.jumper(GDS / f"{cell}.gds", rects) == (pytest.approx(length), pytest.approx(0.30))


def test_pieces_that_no_jumper_joins_fail():
    pieces = [(2.055, 1.42, 2.265, 3.2), (3.015, 1.2, 3.225, 3.42)]    # A and Y of the inverter
    with pytest.raises(BlockError, match=re.escape(f"no channel jumper joins the Metal1 pieces {pieces}")):
        b.jumper(GDS / "ovtri_oplinv_1.gds", pieces)


def test_a_jumper_in_a_missing_gds_fails(tmp_path):
    with pytest.raises(BlockError, match="no such GDS file"):
        b.jumper(tmp_path / "ovtri_oplinv_1.gds", [(0, 0, 1, 1)])


def test_the_jumper_resistance_is_squares_and_two_contacts():
    # 1.76 / 0.30 squares of 7 ohm and two contacts of 15 ohm
    assert b.jumper_ohms(1.76, 0.30, 7.0) == pytest.approx(41.0667 + 30, abs=1e-3)
    assert b.jumper_ohms(0.30, 0.30, 8.0) == pytest.approx(38.0)


def test_a_pin_without_capacitance_in_the_liberty_fails():
    text = (ROOT / "lib" / "ovtri_typ_1p20V_25C.lib").read_text()
    assert b.pin_capacitance(text, "ovtri_oplinv_1", "CLK") == pytest.approx(5.1492, abs=0.5)
    with pytest.raises(BlockError, match=r"no capacitance of ovtri_oplinv_1 pin D in the Liberty"):
        b.pin_capacitance(text, "ovtri_oplinv_1", "D")
    with pytest.raises(BlockError, match=r"no capacitance of ovtri_oplinv_1 pin CLK in the Liberty"):
        b.pin_capacitance("library (x", "ovtri_oplinv_1", "CLK")


def test_the_section_gives_each_split_pin_and_the_longest_time_constant():
    split = b.split_pins(LEF, ROW_CELLS)
    text = (ROOT / "lib" / "ovtri_typ_1p20V_25C.lib").read_text()
    lines = b.split_section(split, text, GDS)
    assert lines[0] == "## Pins in pieces"
    inverter = b.pin_capacitance(text, "ovtri_oplinv_1", "CLK")
    nor3 = b.pin_capacitance(text, "ovtri_oplnor3_1", "CLK")
    assert (f"| ovtri_oplinv_1 | CLK | (0.615, 1.420) to (0.825, 2.440) and (2.535, 2.180) to (2.745, 3.200) "
            f"| 1.76 by 0.30 | 71.1 (65.3 to 76.8) | {inverter:.2f} | {76.8 * inverter * 1e-3:.2f} |") in lines
    assert (f"| ovtri_oplnor3_1 | CLK | (0.615, 1.420) to (0.825, 2.440) and (3.495, 2.180) to (3.705, 3.200) "
            f"| 2.72 by 0.30 | 93.5 (84.6 to 102.4) | {nor3:.2f} | {102.4 * nor3 * 1e-3:.2f} |") in lines
    worst = max(b.jumper_ohms(1.76, 0.30, 7.98) * inverter, b.jumper_ohms(2.72, 0.30, 7.98) * nor3) * 1e-3
    assert lines[-2] == (f"The longest time constant, {worst:.2f} ps, is small against the 20 ps phase edge of "
                         "the speed bench, so either piece serves as the pin.")


def test_the_longest_time_constant_is_taken_in_either_order(monkeypatch):
    text = (ROOT / "lib" / "ovtri_typ_1p20V_25C.lib").read_text()
    for lengths in ((1.0, 3.0), (3.0, 1.0)):
        sizes = dict(zip(["ovtri_oplinv_1", "ovtri_oplnor3_1"], lengths))
        monkeypatch.setattr(b, "jumper", lambda path, rects: (sizes[Path(path).stem], 0.30))
        lines = b.split_section(b.split_pins(LEF, ROW_CELLS), text, GDS)
        cell = "ovtri_oplinv_1" if lengths[0] > lengths[1] else "ovtri_oplnor3_1"
        worst = b.jumper_ohms(3.0, 0.30, 7.98) * b.pin_capacitance(text, cell, "CLK") * 1e-3
        assert lines[-2].startswith(f"The longest time constant, {worst:.2f} ps,")


def test_no_split_pin_gives_no_section():
    assert b.split_section({}, "", GDS) == []


def test_the_page_holds_the_section_before_the_picture():
    lines = b.page(FOUND, "a run", "python3 -m ovtri.block", ["## Pins in pieces", ""]).splitlines()
    assert lines[-3:] == ["## Pins in pieces", "", "![the routed block, drawn by KLayout](block.png)"]
