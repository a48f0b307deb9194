import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ovtri import foot

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
NETLISTS = CASES / "foot_netlists.spice"
EXTRACTED = ROOT / "build" / "extracted"
OPL_CELLS = foot.opl_cells()


def problems_of(case):
    ports, devices, others = foot.read_subckt(NETLISTS.read_text(), case, NETLISTS.name)
    return foot.foot_problems(ports, devices, others, case)


# the library, extracted by `make extract` before pytest

def test_the_library_has_opl_cells():
    assert OPL_CELLS == ["ovtri_oplinv_1", "ovtri_oplnor3_1"]


@pytest.mark.parametrize("name", OPL_CELLS)
def test_extracted_opl_cell_keeps_its_foot(name):
    assert foot.check_file(EXTRACTED / f"{name}.spice", name) == []


def test_the_command_passes_on_the_library(capsys):
    assert foot.main(["--extracted", str(EXTRACTED)]) == 0
    assert f"{len(OPL_CELLS)} OPL cells checked, 0 problems" in capsys.readouterr().out


# hand-written netlists

@pytest.mark.parametrize("case", ["good_inv", "good_two_fingers", "continued"])
def test_opl_structure_passes(case):
    assert problems_of(case) == []


@pytest.mark.parametrize("case, message", [
    ("foot_at_y", "X0 between n1 and Y does not have exactly one terminal on VSS"),
    ("foot_both_vss", "X3 between VSS and VSS does not have exactly one terminal on VSS"),
    ("one_finger_astray", "X3 between Y and n1 does not have exactly one terminal on VSS"),
    ("precharge_to_p1", "X3 between VDD and p1 does not lie between VDD and Y"),
    ("no_precharge", "no PMOS has its gate on CLK"),
    ("no_foot", "no NMOS has its gate on CLK"),
    ("clk_on_drain", "X4 has CLK on a terminal other than its gate"),
    ("clk_resistor", "device R0 is on CLK"),
    ("no_clk_port", "port CLK is missing"),
])
def test_broken_structure_fails(case, message):
    problems = problems_of(case)
    assert any(message in problem for problem in problems), problems


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read device line"),
    ("unknown_line", "cannot read line 'Q1"),
    ("nothing_of_that_name", "no .subckt nothing_of_that_name"),
])
def test_unreadable_netlist_fails(case, message):
    with pytest.raises(foot.NetlistError, match=message):
        problems_of(case)


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(foot.NetlistError, match="no extracted netlist"):
        foot.check_file(tmp_path / "ovtri_oplinv_1.spice", "ovtri_oplinv_1")
    assert foot.main(["--extracted", str(tmp_path)]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


def test_the_command_fails_on_a_broken_cell(tmp_path, capsys):
    shutil.copy(NETLISTS, tmp_path / "foot_at_y.spice")
    assert foot.main(["--extracted", str(tmp_path), "foot_at_y"]) == 1
    assert "1 OPL cells checked, 1 problems" in capsys.readouterr().out


# CLK and A exchanged in ovtri_oplinv_1 (layout, schematic and LEF), built and extracted

def copy_project(destination):
    skip = shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info")
    for folder in ("ovtri", "cells", "lef", "verilog", "signoff", "benches", "tests"):
        shutil.copytree(ROOT / folder, destination / folder, ignore=skip)
    shutil.copy(ROOT / "Makefile", destination / "Makefile")


def run(command, folder):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"


def test_exchanged_inverter_fails(tmp_path):
    copy = tmp_path / "project"
    copy_project(copy)
    run(["patch", "-p1", "-s", "-i", str(CASES / "oplinv_clk_a_exchange.patch")], copy)
    run([sys.executable, "-m", "ovtri.layout", "--build", "build", "ovtri_oplinv_1"], copy)
    run(["signoff", "extract", "signoff/ovtri.toml", "ovtri_oplinv_1"], copy)
    problems = foot.check_file(copy / "build" / "extracted" / "ovtri_oplinv_1.spice", "ovtri_oplinv_1")
    assert any("does not have exactly one terminal on VSS" in problem for problem in problems), problems
