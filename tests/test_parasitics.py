import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ovtri import parasitics as par
from ovtri import rules
from ovtri.parasitics import ParasiticsError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
GOOD = CASES / "parasitics_good.spice"
BAD = CASES / "parasitics_bad.spice"
ZERO = CASES / "parasitics_zero.spice"
COMPARED = CASES / "parasitics_compare.spice"
EXTRACTED = ROOT / "build" / "extracted"
NOR3 = EXTRACTED / "ovtri_oplnor3_1.spice"
NGSPICE_S = 60


def good(name):
    return par.read_cell(GOOD, name)


# NUMBERS

@pytest.mark.parametrize("text, expected", [
    ("1f", 1e-15), ("1F", 1e-15),
    ("2p", 2e-12), ("2P", 2e-12),
    ("3n", 3e-9), ("3N", 3e-9),
    ("1.35u", 1.35e-6), ("1.35U", 1.35e-6),
    ("5m", 5e-3), ("5M", 5e-3),
    ("6k", 6e3), ("6K", 6e3),
    ("7meg", 7e6), ("7MEG", 7e6), ("7Meg", 7e6),
    ("8g", 8e9), ("8G", 8e9),
    ("9t", 9e12), ("9T", 9e12),
    ("1.0102e-16", 1.0102e-16), ("1.0102E-16", 1.0102e-16),
    ("2.5e3p", 2.5e-9), (".5", 0.5), ("7", 7.0), ("-1f", -1e-15),
])
def test_number_suffixes(text, expected):
    assert par.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1x", "1.5.2", "1e", "abc", "1 f", "u"])
def test_unreadable_number_fails(text):
    with pytest.raises(ValueError, match="cannot read number"):
        par.value(text)


# HAND-WRITTEN NETLISTS

def test_every_suffix_lands_on_its_net():
    cell = good("units")
    scales = [1e-15, 1e-12, 1e-9, 1e-6, 1e-3, 1e3, 1e6, 1e9, 1e12]
    expected = {f"n{2 * i + j + 1}": (i + 1) * scale * par.FF for i, scale in enumerate(scales) for j in (0, 1)}
    expected["n19"] = expected["n20"] = 1.0102e-16 * par.FF
    for name, wiring in expected.items():
        assert cell.nets[name].wiring == pytest.approx(wiring, rel=1e-12), name
    assert cell.nets["A"].wiring == pytest.approx(sum(expected.values()), rel=1e-12)


def test_capacitor_between_two_nets_counts_on_both():
    cell = good("shared")
    assert cell.nets["Y"].wiring == pytest.approx(2.5)      # C0 2f to Z, C1 0.5f to VSS
    assert cell.nets["VSS"].wiring == pytest.approx(0.5)


def test_continued_capacitor_and_one_net_capacitor():
    # Z: C0 2f from Y and C3 1.5f to VDD over three lines; C2 from Z to Z adds nothing
    cell = good("shared")
    assert cell.nets["Z"].wiring == pytest.approx(3.5)
    assert cell.nets["VDD"].wiring == pytest.approx(1.5)


def test_port_with_nothing_on_it_has_zeros():
    cell = good("shared")
    assert cell.ports == ("Y", "Z", "P", "VDD", "VSS")
    assert cell.nets["P"] == par.Net("P", 0.0, 0.0, 0.0)
    assert cell.nets["A"] == par.Net("A", 0.0, 0.0, 0.0)   # gates only


def test_diffusion_goes_to_drain_and_source():
    # X0 is continued over two lines around a comment, X1 has spaced key = value and m=2
    cell = good("shared")
    assert cell.nets["Y"].area == pytest.approx(0.2 + 2 * 0.3)
    assert cell.nets["Y"].perimeter == pytest.approx(1.5 + 2 * 2)
    assert cell.nets["VSS"].area == pytest.approx(0.1)
    assert cell.nets["VSS"].perimeter == pytest.approx(1.0)
    assert cell.nets["VDD"].area == pytest.approx(2 * 0.4)
    assert cell.nets["VDD"].perimeter == pytest.approx(2 * 3)


def test_zero_capacitor_and_zero_diffusion_read():
    cell = par.read_cell(ZERO, "zero")
    assert cell.nets["Y"] == par.Net("Y", 0.0, 0.0, 0.0)   # C0 of 0, X0 drain of ad=0 pd=0
    assert cell.nets["A"] == par.Net("A", 0.0, 0.0, 0.0)   # C1 of 0f
    vss = cell.nets["VSS"]
    assert (vss.wiring, vss.area, vss.perimeter) == pytest.approx((1.0, 0.1, 1.0), rel=1e-12)


def test_other_cells_of_the_file_are_left_alone():
    assert good("other").nets["Y"].wiring == pytest.approx(100)
    assert "n1" not in good("shared").nets


# BROKEN NETLISTS

@pytest.mark.parametrize("case, message", [
    ("three_fields", r"parasitics_bad.spice:3: capacitor C0 has 3 fields, not 4"),
    ("five_fields", r"parasitics_bad.spice:6: capacitor C0 has 5 fields, not 4"),
    ("bad_value", r"parasitics_bad.spice:9: capacitor C0: cannot read number '1.5x'"),
    ("negative", r"parasitics_bad.spice:12: capacitor C0 has a negative value -1f"),
    ("no_ad", r"parasitics_bad.spice:15: device X0 has no ad"),
    ("no_as", r"parasitics_bad.spice:18: device X0 has no as"),
    ("no_pd", r"parasitics_bad.spice:21: device X0 has no pd"),
    ("no_ps", r"parasitics_bad.spice:24: device X0 has no ps"),
    ("bad_ad", r"parasitics_bad.spice:27: device X0 ad: cannot read number '0.1q'"),
    ("bad_ps", r"parasitics_bad.spice:30: device X0 ps: cannot read number 'u'"),
    ("unknown_model", r"parasitics_bad.spice:33: device X0 has unknown model sg13_lv_nmosx"),
    ("three_terminals", r"parasitics_bad.spice:36: cannot read device X0"),
    ("resistor", r"parasitics_bad.spice:39: cannot read line 'R0 Y VSS 10' in resistor"),
    ("twice", r"parasitics_bad.spice:44: twice is defined twice \(first at line 41\)"),
    ("no_ends", r"parasitics_bad.spice:47: .subckt no_ends has no .ends"),
    ("absent", r"parasitics_bad.spice: no .subckt absent"),
])
def test_broken_netlist_fails(case, message):
    with pytest.raises(ParasiticsError, match=message):
        par.read_cell(BAD, case)


def test_capacitor_just_below_zero_fails():
    with pytest.raises(ParasiticsError, match=r"parasitics_zero.spice:9: capacitor C0 has a negative value -1e-21$"):
        par.read_cell(ZERO, "below_zero")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError, match=r"nothing.spice: no such netlist"):
        par.read_cell(tmp_path / "nothing.spice", "ovtri_oplinv_1")


def test_empty_netlist_fails():
    with pytest.raises(ParasiticsError, match=r"parasitics_empty.spice: the file is empty"):
        par.read_cell(CASES / "parasitics_empty.spice", "ovtri_oplinv_1")


def test_leading_continuation_fails():
    with pytest.raises(ParasiticsError, match=r"parasitics_leading_continuation.spice:1: continuation"):
        par.read_cell(CASES / "parasitics_leading_continuation.spice", "leading")


def test_missing_net_fails():
    with pytest.raises(ParasiticsError, match="sg13g2_inv_1 has no net CLK"):
        par.read_cell(EXTRACTED / "sg13g2_inv_1.spice", "sg13g2_inv_1").net("CLK")


# EXTRACTED CELLS (build/extracted, written by `make extract` before pytest)

OPL = ("ovtri_oplinv_1", "ovtri_oplnor3_1")


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: the Makefile extracts it before pytest"
    return par.read_cell(path, name)


def test_every_extracted_cell_reads():
    netlists = sorted(EXTRACTED.glob("*.spice"))
    assert len(netlists) >= 4
    for netlist in netlists:
        cell = par.read_cell(netlist, netlist.stem)
        assert set(cell.ports) <= set(cell.nets)


def drawn_diffusion(name):
    """Source/drain Activ of each net in the GDS, as the guard-rule check finds it: net to (um2, um)."""
    g = rules.read_gds(ROOT / "build" / "gds" / f"{name}.gds")
    found = {}
    for piece in g.pieces:
        area, perimeter = found.get(piece.net, (0.0, 0.0))
        found[piece.net] = (area + piece.polygon.area() * g.dbu ** 2, perimeter + piece.polygon.perimeter() * g.dbu)
    return found


@pytest.mark.parametrize("name", OPL)
def test_diffusion_equals_the_drawn_source_drain_activ(name):
    # Magic's ad, as, pd and ps against the Activ less GatPoly of the GDS. The GDS labels pins
    # and rails only, so unlabelled nets are compared as a set of figures.
    cell = extracted(name)
    netlist = {net: (n.area, n.perimeter) for net, n in cell.nets.items() if n.area}
    drawn = drawn_diffusion(name)
    for net in ("Y", "VDD", "VSS"):
        assert netlist[net] == pytest.approx(drawn[net], abs=1e-4)
    inside = sorted(value for net, value in netlist.items() if net not in cell.ports)
    unlabelled = sorted(value for net, value in drawn.items() if net.startswith("internal"))
    assert len(inside) == len(unlabelled) >= 1
    for a, b in zip(inside, unlabelled):
        assert a == pytest.approx(b, abs=1e-4)


# SIMULATED CHARGE

def charge_deck(netlist, net):
    """Capacitors of the netlist only, net ramped from 0 to 1 V, every other net at 0 V."""
    capacitors = [line for line in netlist.read_text().splitlines() if line[:1] in "cC"]
    nets = {word for line in capacitors for word in line.split()[1:3]}
    assert net in nets
    lines = [f"charge on {net} of {netlist.stem}"] + capacitors
    for other in sorted(nets - {net}):
        lines.append(f"Vhold_{other} {other} 0 0")
    lines += [f"Vstep {net} 0 PWL(0 0 1n 0 2n 1)",
              ".tran 10p 3n",
              ".meas tran charge INTEG i(Vstep) from=0 to=3n",
              ".end"]
    return "\n".join(lines) + "\n"


def simulated_charge_fc(folder, netlist, net):
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "charge.sp").write_text(charge_deck(netlist, net))
    result = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=NGSPICE_S)
    log = result.stdout + result.stderr
    (folder / "charge.log").write_text(log)
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    measured = re.findall(r"^charge\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(measured) == 1, log
    # the source's current is positive into its + node, so charging the net draws a negative one
    return -float(measured[0]) * 1e15


@pytest.mark.parametrize("name, net", [("ovtri_oplnor3_1", "Y"), ("ovtri_oplnor3_1", "n1"),
                                       ("ovtri_oplinv_1", "Y"), ("ovtri_oplinv_1", "A")])
def test_simulated_charge_matches_the_wiring(tmp_path, name, net):
    charge = simulated_charge_fc(tmp_path / "run", EXTRACTED / f"{name}.spice", net)
    wiring = extracted(name).net(net).wiring
    assert wiring > 0.1
    assert charge == pytest.approx(wiring, rel=0.01)


# TABLES AND COMMAND LINE

def test_comparison_rows():
    rows = par.comparison(EXTRACTED)
    assert [(row.opl, row.kit, row.net) for row in rows] == [
        ("ovtri_oplinv_1", "sg13g2_inv_1", net) for net in ("Y", "n1", "A", "CLK")
    ] + [("ovtri_oplnor3_1", "sg13g2_nor3_1", net) for net in ("Y", "n1", "A", "B", "C", "CLK")]
    kit_missing = {(row.kit, row.net) for row in rows if row.kit_net is None}
    assert kit_missing == {(kit, net) for kit in ("sg13g2_inv_1", "sg13g2_nor3_1") for net in ("n1", "CLK")}
    assert all(row.opl_net is not None for row in rows)


def test_comparison_table(capsys):
    assert par.main(["compare", "--extracted", str(EXTRACTED)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 10
    y, foot = extracted("ovtri_oplnor3_1").net("Y"), extracted("ovtri_oplnor3_1").net("n1")
    kit_y = extracted("sg13g2_nor3_1").net("Y")
    assert lines[6] == (f"| ovtri_oplnor3_1 | sg13g2_nor3_1 | Y | {y.wiring:.3f} | {kit_y.wiring:.3f} | "
                        f"{y.area:.4f} | {kit_y.area:.4f} | {y.perimeter:.2f} | {kit_y.perimeter:.2f} |")
    assert lines[7] == (f"| ovtri_oplnor3_1 | sg13g2_nor3_1 | n1 | {foot.wiring:.3f} | - | {foot.area:.4f} | - | "
                        f"{foot.perimeter:.2f} | - |")


def test_comparison_table_of_hand_written_cells():
    rows = [par.Row("shared", "other", "Y", good("shared").net("Y"), good("other").net("Y")),
            par.Row("shared", "other", "Z", good("shared").net("Z"), None)]
    assert par.comparison_table(rows).splitlines()[2:] == [
        "| shared | other | Y | 2.500 | 100.000 | 0.8000 | 0.0000 | 5.50 | 0.00 |",
        "| shared | other | Z | 3.500 | - | 0.0000 | - | 0.00 | - |",
    ]


def test_cell_table(capsys):
    assert par.main(["table", f"{GOOD}:shared", "--nets", "Y,Z"]) == 0
    assert capsys.readouterr().out.splitlines()[2:] == [
        "| shared | Y | 2.500 | 0.8000 | 5.50 |",
        "| shared | Z | 3.500 | 0.0000 | 0.00 |",
    ]


@pytest.mark.parametrize("arguments, message", [
    (["table", "nothing.spice:cell"], "nothing.spice: no such netlist"),
    (["table", "no-cell-named"], "'no-cell-named' is not NETLIST:CELL"),
    (["table", f"{EXTRACTED / 'sg13g2_inv_1.spice'}:sg13g2_inv_1", "--nets", "Y,CLK"], "has no net CLK"),
    (["table", f"{BAD}:negative"], "parasitics_bad.spice:12: capacitor C0 has a negative value"),
])
def test_command_fails_loudly(arguments, message, capsys):
    assert par.main(arguments) == 2
    error = capsys.readouterr().err
    assert error.startswith("ovtri.parasitics: ") and message in error


def test_module_runs_as_a_command(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "ovtri.parasitics", "compare", "--extracted", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert result.returncode == 2
    assert result.stderr.startswith("ovtri.parasitics: ") and "no such netlist" in result.stderr


def test_compare_reads_build_extracted_of_the_project_root(tmp_path):
    # The command runs from an empty folder on a copy of the package, so that only the copy's
    # build/extracted holds the four cells; the project's build/ and the working folder cannot stand in.
    root = tmp_path / "root"
    shutil.copytree(ROOT / "ovtri", root / "ovtri", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "build" / "extracted").mkdir(parents=True)
    for name in ("ovtri_oplinv_1", "sg13g2_inv_1", "ovtri_oplnor3_1", "sg13g2_nor3_1"):
        shutil.copy(COMPARED, root / "build" / "extracted" / f"{name}.spice")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(root))
    result = subprocess.run([sys.executable, "-m", "ovtri.parasitics", "compare"], cwd=elsewhere,
                            capture_output=True, text=True, env=environment, timeout=60)
    assert (result.returncode, result.stderr) == (0, "")
    lines = result.stdout.splitlines()
    assert lines[0].startswith("| OPL cell | kit cell | net | OPL wiring (fF) |")
    assert lines[2:] == [
        "| ovtri_oplinv_1 | sg13g2_inv_1 | Y | 1.500 | 0.600 | 0.4500 | 0.3000 | 3.80 | 3.30 |",
        "| ovtri_oplinv_1 | sg13g2_inv_1 | n1 | 0.500 | - | 0.2500 | - | 2.40 | - |",
        "| ovtri_oplinv_1 | sg13g2_inv_1 | A | 0.250 | 0.350 | 0.0000 | 0.0000 | 0.00 | 0.00 |",
        "| ovtri_oplinv_1 | sg13g2_inv_1 | CLK | 0.750 | - | 0.0000 | - | 0.00 | - |",
        "| ovtri_oplnor3_1 | sg13g2_nor3_1 | Y | 2.125 | 1.750 | 0.3000 | 0.1500 | 3.00 | 1.60 |",
        "| ovtri_oplnor3_1 | sg13g2_nor3_1 | n1 | 0.875 | - | 0.5000 | - | 5.00 | - |",
        "| ovtri_oplnor3_1 | sg13g2_nor3_1 | A | 0.300 | 0.200 | 0.0000 | 0.0000 | 0.00 | 0.00 |",
        "| ovtri_oplnor3_1 | sg13g2_nor3_1 | B | 0.400 | 0.220 | 0.0000 | 0.0000 | 0.00 | 0.00 |",
        "| ovtri_oplnor3_1 | sg13g2_nor3_1 | C | 0.500 | 0.240 | 0.0000 | 0.0000 | 0.00 | 0.00 |",
        "| ovtri_oplnor3_1 | sg13g2_nor3_1 | CLK | 0.900 | - | 0.0000 | - | 0.00 | - |",
    ]
