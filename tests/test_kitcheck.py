import os
import re
from pathlib import Path

import pytest

from ovtri import char, kitcheck, liberty
from ovtri import cells as c
from ovtri.char import CharError
from ovtri.kitcheck import KitCheckError, LeakRow, PinRow, Spread

CASES = Path(__file__).parent / "cases"
OURS = CASES / "kitcheck_ours.lib"
KIT = CASES / "kitcheck_kit.lib"
GARBLED = CASES / "kitcheck_garbled.lib"
NETLIST = CASES / "kitcheck_netlist.spice"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CELL = "sg13g2_nor2_1"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def near(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=1e-12)


def case(tmp_path, name, old, new, source=KIT):
    """A copy of a case file with one piece of text exchanged, which must occur in it."""
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def kit_liberty(corner):
    return Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY.format(corner=corner)


@pytest.fixture(scope="module")
def cases():
    return kitcheck.compare(OURS, KIT, [CELL], TYPICAL)


# KIT CELL DESCRIPTIONS

def test_kit_cells_are_described_apart_from_the_library():
    names = [cell.name for cell in c.kit()]
    assert names == ["sg13g2_inv_1", "sg13g2_nor3_1"]
    assert not set(names) & {cell.name for cell in c.library()}
    assert not set(names) & set(c.PLAN)
    for name in names:
        assert c.described(name).name == name
        with pytest.raises(c.DescriptionError, match=f"^no cell description named {name}$"):
            c.by_name(name)
    assert c.described("ovtri_oplnor3_1") == c.oplnor3_1()
    with pytest.raises(c.DescriptionError, match="^no cell description named nokit_inv_1$"):
        c.described("nokit_inv_1")


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_kit_cell_descriptions_match_the_kit_liberty(corner):
    library = liberty.read(kit_liberty(corner).read_text())
    for cell in c.kit():
        group = library.one("cell", cell.name)
        (output,) = [pin for pin in group.find("pin") if pin.attributes["direction"] == "output"]
        assert output.args == [cell.output]
        inputs = [pin.args[0] for pin in group.find("pin") if pin.attributes["direction"] == "input"]
        assert tuple(inputs) == cell.inputs
        assert tuple(timing.attributes["related_pin"] for timing in output.find("timing")) == cell.inputs
        for state in char.input_states(cell.inputs):
            assert char.evaluate(cell.function, state) == kitcheck.evaluate(output.attributes["function"], state, "")


def test_kit_cells_have_the_arcs_and_jobs_of_the_kit():
    (inverter,) = char.arcs(c.kit_inv_1())
    assert (inverter.pin, inverter.sense, inverter.states) == ("A", "negative_unate", ((),))
    nor3 = char.arcs(c.kit_nor3_1())
    assert [(arc.pin, arc.sense) for arc in nor3] == [("A", "negative_unate"), ("B", "negative_unate"),
                                                       ("C", "negative_unate")]
    assert nor3[0].states == ((("B", 0), ("C", 0)),)
    assert char.jobs(["sg13g2_inv_1", "sg13g2_nor3_1"], [TYPICAL]) == [
        ("arc", "sg13g2_nor3_1", TYPICAL, "A"), ("arc", "sg13g2_nor3_1", TYPICAL, "B"),
        ("arc", "sg13g2_nor3_1", TYPICAL, "C"), ("arc", "sg13g2_inv_1", TYPICAL, "A"),
        ("leakage", "sg13g2_nor3_1", TYPICAL, ""), ("leakage", "sg13g2_inv_1", TYPICAL, "")]


def test_char_command_reads_the_netlists_of_the_folder_named(tmp_path, capsys):
    assert char.main(["--cells", "sg13g2_inv_1", "--corners", TYPICAL, "--jobs", "1", "--extracted", str(tmp_path),
                      "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err == (f"ovtri.char: extracted netlist {tmp_path}/sg13g2_inv_1.spice not found; "
                                       "run `make extract`\n")


# KIT CELL AREA

def test_kit_cell_area_is_the_size_in_the_kit_lef():
    # SIZE 1.44 BY 3.78 and 2.4 BY 3.78, the areas that the kit's Liberty gives
    assert char.cell_area("sg13g2_inv_1") == near(5.4432, 1e-12)
    assert char.cell_area("sg13g2_nor3_1") == near(9.072, 1e-12)
    for corner in (TYPICAL, SLOW):
        library = liberty.read(kit_liberty(corner).read_text())
        for cell in c.kit():
            assert char.cell_area(cell.name) == near(float(library.one("cell", cell.name).attributes["area"]), 1e-12)


def kit_lef(tmp_path, monkeypatch, text):
    path = tmp_path / "ihp-sg13g2" / char.KIT_LEF
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return path


MACROS = """MACRO sg13g2_inv_16
  SIZE 6.72 BY 3.78 ;
END sg13g2_inv_16
MACRO sg13g2_inv_1
  CLASS CORE ;
{size}
  PIN A
  END A
END sg13g2_inv_1
"""


def test_kit_area_reads_its_own_macro(tmp_path, monkeypatch):
    kit_lef(tmp_path, monkeypatch, MACROS.format(size="  SIZE 1.5 BY 4 ;"))
    assert char.cell_area("sg13g2_inv_1") == 6.0


@pytest.mark.parametrize("text, message", [
    (None, r"^kit LEF not readable \("),
    (MACROS.format(size="  SIZE 1.5 BY 4 ;").replace("sg13g2_inv_1\n", "sg13g2_inv_2\n"),
     r"sg13g2_stdcell\.lef has no MACRO sg13g2_inv_1$"),
    (MACROS.format(size="  SIZE 1.5 4 ;"), r"sg13g2_stdcell\.lef MACRO sg13g2_inv_1 has no SIZE$"),
    # the SIZE of the next macro is not read for this one
    (MACROS.format(size="").replace("MACRO sg13g2_inv_16", "MACRO sg13g2_inv_1\nEND sg13g2_inv_1\nMACRO x"),
     r"sg13g2_stdcell\.lef MACRO sg13g2_inv_1 has no SIZE$"),
])
def test_bad_kit_lef_fails(tmp_path, monkeypatch, text, message):
    kit_lef(tmp_path, monkeypatch, text)
    with pytest.raises(CharError, match=message):
        char.cell_area("sg13g2_inv_1")


def test_kit_area_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharError, match="^PDK_ROOT is not set$"):
        char.cell_area("sg13g2_nor3_1")


def test_our_cell_area_still_reads_our_lef(tmp_path):
    (tmp_path / "ovtri_inv_1.lef").write_text("MACRO ovtri_inv_1\n  SIZE 2 BY 3.5 ;\nEND ovtri_inv_1\n")
    assert char.cell_area("ovtri_inv_1", tmp_path) == 7.0
    with pytest.raises(CharError, match=r"^LEF of ovtri_tap_1 not readable \("):
        char.cell_area("ovtri_tap_1", tmp_path)


# ERRORS

@pytest.mark.parametrize("errors, median, worst", [
    # the larger absolute error first, then last
    ([((0, 0), -9.0), ((0, 1), 1.0), ((1, 0), 8.0)], 1.0, ((0, 0), -9.0)),
    ([((0, 0), 8.0), ((0, 1), 1.0), ((1, 0), -9.0)], 1.0, ((1, 0), -9.0)),
    # a tie goes to the first in grid order, whichever its sign
    ([((0, 0), 1.0), ((0, 1), 7.0), ((1, 0), -7.0)], 1.0, ((0, 1), 7.0)),
    ([((0, 0), 1.0), ((0, 1), -7.0), ((1, 0), 7.0)], 1.0, ((0, 1), -7.0)),
    # the median is of the signed errors, the mean of the middle two for an even count
    ([((0, 0), -6.0), ((0, 1), -5.0), ((1, 0), 1.0), ((1, 1), 2.0)], -2.0, ((0, 0), -6.0)),
])
def test_spread(errors, median, worst):
    assert kitcheck.spread(errors) == (median, worst)


def test_spread_of_no_point_fails():
    with pytest.raises(KitCheckError, match="^a table with no point has no error$"):
        kitcheck.spread([])


def test_error_is_signed_and_relative_to_the_kit():
    assert kitcheck.error_pct(1.25, 1.0, "") == 25.0
    assert kitcheck.error_pct(0.75, 1.0, "") == -25.0
    for kit in (0.0, -0.5):
        with pytest.raises(KitCheckError, match=f"^at: the kit's value {kit:g} gives no relative error$"):
            kitcheck.error_pct(1.0, kit, "at")


# THE CASE PAIR

def test_case_tables(cases):
    expected = [
        # median just past 5 %, the worst (-9 %) before a smaller error of the other sign (+8 %)
        ("A", "cell_rise", 5.01, -9.0, (0.02, 0.001)),
        # median just inside 5 %, the worst (-9 %) after a smaller error of the other sign (+8 %)
        ("A", "rise_transition", -4.99, -9.0, (2.0, 0.01)),
        # median just past -5 %, +12.5 % before -12.5 %
        ("A", "cell_fall", -5.01, 12.5, (0.02, 0.1)),
        # -12.5 % before +12.5 %
        ("A", "fall_transition", 0.0, -12.5, (0.02, 0.01)),
        # every point equal, so every point ties at 0 and the first is named
        ("B", "cell_rise", 0.0, 0.0, (0.02, 0.001)),
        ("B", "rise_transition", 0.0, 0.0, (0.02, 0.001)),
        ("B", "cell_fall", 0.0, 0.0, (0.02, 0.001)),
        ("B", "fall_transition", 0.0, 0.0, (0.02, 0.001)),
    ]
    assert len(cases.spreads) == len(expected)
    for found, (pin, table, median, worst, at) in zip(cases.spreads, expected):
        assert (found.cell, found.corner, found.pin, found.output, found.table) == (CELL, TYPICAL, pin, "Y", table)
        assert found.median == near(median), table
        assert found.worst == near(worst), table
        assert found.at == at, table


def test_case_ties_are_exact(cases):
    # 0.28125 against 0.25 and 0.4375 against 0.5 give 12.5 % exactly, so the tie is not decided by rounding
    assert [entry.worst for entry in cases.spreads if entry.pin == "A"][2:] == [12.5, -12.5]


def test_pending_tables_are_those_past_5_percent(cases):
    found = kitcheck.pending(cases.spreads)
    assert [(entry.pin, entry.table) for entry in found] == [("A", "cell_rise"), ("A", "cell_fall")]


def test_case_pins(cases):
    expected = [
        ("A", "capacitance", 0.0031, 0.003, 3.333333333, None),
        ("A", "rise_capacitance", 0.00315, 0.0031, 1.612903226, (0.0026, 0.0033)),
        ("A", "fall_capacitance", 0.00305, 0.0029, 5.172413793, (0.0025, 0.003)),
        ("B", "capacitance", 0.0019, 0.002, -5.0, None),
        ("B", "rise_capacitance", 0.0019, 0.002, -5.0, None),
        ("B", "fall_capacitance", 0.0019, 0.002, -5.0, None),
    ]
    assert len(cases.pins) == len(expected)
    for found, (pin, attribute, ours, kit, error, span) in zip(cases.pins, expected):
        assert (found.cell, found.corner, found.pin, found.attribute) == (CELL, TYPICAL, pin, attribute)
        assert (found.ours, found.kit, found.span) == (ours, kit, span)
        assert found.error == near(error), attribute


def test_case_leakage_compares_a_row_of_two_states_with_each(cases):
    assert cases.leaks == [
        LeakRow(CELL, TYPICAL, "!A&!B&Y", "!A&!B", 110.0, 100.0, 10.0, 1),
        LeakRow(CELL, TYPICAL, "A&!B&!Y", "A&!B", 76.0, 80.0, -5.0, 1),
        LeakRow(CELL, TYPICAL, "B", "!A&B", 55.0, 50.0, 10.0, 2),
        LeakRow(CELL, TYPICAL, "B", "A&B", 45.0, 50.0, -10.0, 2),
    ]


def test_state_with_no_kit_row_is_listed(tmp_path):
    kit = case(tmp_path, "kit.lib", 'when : "B";', 'when : "A&B";')
    found = kitcheck.compare(OURS, kit, [CELL], TYPICAL)
    assert found.leaks[2:] == [LeakRow(CELL, TYPICAL, "A&B", "A&B", 45.0, 50.0, -10.0, 1),
                               LeakRow(CELL, TYPICAL, None, "!A&B", 55.0, None, None, 0)]
    text, _ = kitcheck.report_text(found, None, "test")
    assert "| sg13g2_nor2_1 | typ_1p20V_25C | none | !A&B | 55.0 | | | no kit row covers this state |" in text


# REPORT

REPORT_LINES = [
    "| sg13g2_nor2_1 | typ_1p20V_25C | A to Y | cell_rise | +5.01 | -9.00 | 0.02, 0.001 |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | A to Y | rise_transition | -4.99 | -9.00 | 2, 0.01 |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | A to Y | cell_fall | -5.01 | +12.50 | 0.02, 0.1 |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | A to Y | fall_transition | +0.00 | -12.50 | 0.02, 0.01 |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | A | capacitance | 3.100 | 3.000 | +3.33 | none |  |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | A | rise_capacitance | 3.150 | 3.100 | +1.61 | 2.600 to 3.300 | yes |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | A | fall_capacitance | 3.050 | 2.900 | +5.17 | 2.500 to 3.000 | no |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | B | rise_capacitance | 1.900 | 2.000 | -5.00 | none |  |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | !A&!B&Y | !A&!B | 110.0 | 100.0 | +10.00 |  |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | B | !A&B | 55.0 | 50.0 | +10.00 | the kit's row covers 2 states |",
    "| sg13g2_nor2_1 | typ_1p20V_25C | B | A&B | 45.0 | 50.0 | -10.00 | the kit's row covers 2 states |",
]


def test_report_text(cases):
    text, found = kitcheck.report_text(cases, None, "the test")
    lines = text.splitlines()
    assert lines[0] == "<!-- generated by the test -->"
    for line in REPORT_LINES:
        assert lines.count(line) == 1, line
    assert text.endswith("## Delay and slew tables with a median above 5 %\n\n"
                         "- sg13g2_nor2_1 typ_1p20V_25C A to Y cell_rise: median +5.01 %, "
                         "no run on the kit's schematic netlist\n"
                         "- sg13g2_nor2_1 typ_1p20V_25C A to Y cell_fall: median -5.01 %, "
                         "no run on the kit's schematic netlist\n")
    assert "## The kit's schematic netlists\n\nNot run.\n" in text
    assert found == [line[2:] for line in lines[-2:]]


def test_report_of_no_pending_table():
    found = kitcheck.Comparison([Spread(CELL, TYPICAL, "A", "Y", "cell_rise", -4.99, -20.0, (0.02, 0.001))], [], [])
    text, pending = kitcheck.report_text(found, found, "the test")
    assert pending == []
    assert text.endswith("## Delay and slew tables with a median above 5 %\n\nNone.\n")


def test_pending_beside_the_schematic_netlist():
    def spreads(*medians):
        return kitcheck.Comparison([Spread(CELL, TYPICAL, pin, "Y", "cell_fall", median, median, (0.02, 0.001))
                                    for pin, median in zip("ABC", medians)], [], [])

    extracted = spreads(-6.0, 5.5, -5.01)
    assert kitcheck.pending_lines(extracted, spreads(-4.99, 5.01, 0.0)) == [
        "sg13g2_nor2_1 typ_1p20V_25C A to Y cell_fall: median -6.00 %, -4.99 % on the kit's schematic netlist, "
        "which closes the gap",
        "sg13g2_nor2_1 typ_1p20V_25C B to Y cell_fall: median +5.50 %, +5.01 % on the kit's schematic netlist, "
        "which does not close the gap",
        "sg13g2_nor2_1 typ_1p20V_25C C to Y cell_fall: median -5.01 %, +0.00 % on the kit's schematic netlist, "
        "which closes the gap",
    ]
    assert kitcheck.pending_lines(extracted, spreads(-4.0))[1:] == [
        "sg13g2_nor2_1 typ_1p20V_25C B to Y cell_fall: median +5.50 %, not in the run on the kit's schematic "
        "netlist",
        "sg13g2_nor2_1 typ_1p20V_25C C to Y cell_fall: median -5.01 %, not in the run on the kit's schematic "
        "netlist",
    ]


# FAILURES

def test_missing_file_fails(tmp_path):
    with pytest.raises(KitCheckError, match=rf"^Liberty file {re.escape(str(tmp_path))}/none\.lib not readable \("):
        kitcheck.compare(tmp_path / "none.lib", KIT, [CELL], TYPICAL)


def test_garbled_file_fails():
    with pytest.raises(KitCheckError, match=rf"^{re.escape(str(GARBLED))}: expected '}}', found 'the end' "
                                            r"\(token \d+\)$"):
        kitcheck.compare(OURS, GARBLED, [CELL], TYPICAL)


@pytest.mark.parametrize("name, old, new, message", [
    ("kit.lib", '"0.02, 0.05, 0.3", \\', '"0.02, 0.05, nan", \\',
     r"^typ_1p20V_25C sg13g2_nor2_1 A to Y kit cell_rise: table cell_rise has a value that is not a finite number$"),
    ("kit.lib", '"0.02, 0.05, 0.3", \\', '"0.02, 0.05, 0", \\',
     r"^typ_1p20V_25C sg13g2_nor2_1 A to Y cell_rise at 0\.02 ns, 0\.1 pF: the kit's value 0 gives no "
     r"relative error$"),
    ("kit.lib", '"0.02, 0.05, 0.3", \\', '"0.02, 0.05", \\',
     r"^typ_1p20V_25C sg13g2_nor2_1 A to Y kit cell_rise: values are not 3 rows of 3$"),
    ("kit.lib", 'index_2 ("0.001, 0.01, 0.1");\n          values', 'index_2 ("0.001, 0.02, 0.1");\n          values',
     r"^typ_1p20V_25C sg13g2_nor2_1 A to Y cell_rise: grid differs from the kit's \(ours \(0\.02, 0\.2, 2\.0\) "
     r"by \(0\.001, 0\.01, 0\.1\), kit \(0\.02, 0\.2, 2\.0\) by \(0\.001, 0\.02, 0\.1\)\)$"),
    ("kit.lib", "timing_sense : negative_unate;", "timing_sense : positive_unate;",
     r"^typ_1p20V_25C sg13g2_nor2_1 A to Y: timing_sense negative_unate in ours, positive_unate in the kit's$"),
    ("kit.lib", 'related_pin : "B";\n        timing_sense', 'related_pin : "C";\n        timing_sense',
     r"^typ_1p20V_25C sg13g2_nor2_1: arcs from A, B in ours, from A, C in the kit's$"),
    ("kit.lib", "fall_transition (TIMING_DELAY_3x3)", "fall_power (TIMING_DELAY_3x3)",
     r"^typ_1p20V_25C sg13g2_nor2_1 A to Y kit fall_transition: timing \(\) has 0 groups fall_transition, "
     r"not one$"),
    ("kit.lib", "cell_rise (TIMING_DELAY_3x3)", "cell_rise (TIMING_DELAY_4x4)",
     r"^typ_1p20V_25C sg13g2_nor2_1 A to Y kit cell_rise: library \(sg13g2_stdcell_typ_1p20V_25C\) has 0 groups "
     r"lu_table_template \(TIMING_DELAY_4x4\), not one$"),
    ("kit.lib", 'time_unit : "1ns";', 'time_unit : "1ps";',
     r"^typ_1p20V_25C: kit has time_unit 1ps, not 1ns$"),
    ("kit.lib", "nom_voltage : 1.2;", "nom_voltage : 1.08;",
     r"^typ_1p20V_25C: nom_voltage is 1\.2 in ours and 1\.08 in the kit's$"),
    ("kit.lib", "cell (sg13g2_nor2_1)", "cell (sg13g2_nor3_1)",
     r"^typ_1p20V_25C kit: library \(sg13g2_stdcell_typ_1p20V_25C\) has 0 groups cell \(sg13g2_nor2_1\), not one$"),
    ("kit.lib", 'function : "!(A+B)";', 'function : "!(A^B)";',
     r"^typ_1p20V_25C sg13g2_nor2_1: function '!\(A\|B\)' of ours and '!\(A\^B\)' of the kit's differ at A&B$"),
    ("kit.lib", 'when : "B";', 'when : "B&!B";',
     r"^typ_1p20V_25C sg13g2_nor2_1: the kit's when 'B&!B' covers no input state$"),
    ("kit.lib", 'when : "B";', "when : \"B'\";",
     r"^typ_1p20V_25C sg13g2_nor2_1 kit when 'B'': function 'B'' has ''' after its end$"),
    ("kit.lib", "value : 50;", "value : many;",
     r"^typ_1p20V_25C sg13g2_nor2_1 kit when 'B': 'many' is not a number$"),
    ("kit.lib", "rise_capacitance_range (0.0026, 0.0033);", "rise_capacitance_range (0.0026);",
     r"^typ_1p20V_25C sg13g2_nor2_1 pin A rise_capacitance_range of the kit is not two values$"),
    ("kit.lib", "fall_capacitance : 0.0029;", "",
     r"^typ_1p20V_25C sg13g2_nor2_1 pin A fall_capacitance kit: missing$"),
    ("kit.lib", 'pin (B) {\n      direction : "input";', 'pin (C) {\n      direction : "input";',
     r"^typ_1p20V_25C sg13g2_nor2_1: inputs A, B in ours, A, C in the kit's$"),
])
def test_bad_kit_side_fails(tmp_path, name, old, new, message):
    kit = case(tmp_path, name, old, new)
    with pytest.raises(KitCheckError, match=message):
        kitcheck.compare(OURS, kit, [CELL], TYPICAL)


@pytest.mark.parametrize("old, new, message", [
    ('when : "A&B";', 'when : "B";', r"^typ_1p20V_25C sg13g2_nor2_1: our when 'B' covers 2 input states, not one$"),
    ('when : "A&B";', 'when : "!A&B";', r"^typ_1p20V_25C sg13g2_nor2_1: our leakage of !A&B is given twice$"),
    ('    leakage_power () {\n      value : 45;\n      when : "A&B";\n    }\n', "",
     r"^typ_1p20V_25C sg13g2_nor2_1: ours has no leakage of A&B$"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);",
     r"^typ_1p20V_25C: ours has capacitive_load_unit \['1', 'ff'\], not \['1', 'pf'\]$"),
    ("index_1 (\"0.02, 0.2, 2\");", "", r"^typ_1p20V_25C sg13g2_nor2_1 A to Y ours cell_rise: no index_1 in the "
                                        r"table or its template$"),
])
def test_bad_ours_side_fails(tmp_path, old, new, message):
    ours = case(tmp_path, "ours.lib", old, new, OURS)
    with pytest.raises(KitCheckError, match=message):
        kitcheck.compare(ours, KIT, [CELL], TYPICAL)


# THE KIT'S OWN LIBERTY

def test_kit_row_of_b_and_c_covers_two_states():
    library = liberty.read(kit_liberty(SLOW).read_text())
    rows = kitcheck.leakage_rows(library.one("cell", "sg13g2_nor3_1"), "kit", SLOW)
    assert [condition for condition, _ in rows] == ["A&!B&!C", "!A&!B&!C", "!A&B&!C", "!A&!B&C", "A&B&!C", "B&C",
                                                    "A&!B&C"]
    assert dict(rows)["B&C"] == 218.471
    found = kitcheck.covered("B&C", ["A", "B", "C"], "Y", "!(A+B+C)", "")
    assert [liberty.when(state) for state in found] == ["!A&B&C", "A&B&C"]
    assert [liberty.when(state) for state in kitcheck.covered("A&!Y", ["A"], "Y", "!(A)", "")] == ["A"]


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_kit_liberty_against_itself(corner):
    library = liberty.read(kit_liberty(corner).read_text())
    spreads, pins = [], []
    for cell in c.kit():
        spreads += kitcheck.compare_timing(library, library, cell.name, corner, corner)
        pins += kitcheck.compare_pins(library, library, cell.name, corner, corner)
    # four tables of each arc and three capacitances of each pin
    assert len(spreads) == 4 * 4 and len(pins) == 3 * 4
    assert {(entry.median, entry.worst, entry.at) for entry in spreads} == {(0.0, 0.0, (0.0186, 0.001))}
    assert {row.error for row in pins} == {0.0}
    if corner == TYPICAL:
        assert [row.span for row in pins if row.cell == "sg13g2_inv_1"] == [
            None, (0.00257641, 0.00326597), (0.00257013, 0.00324525)]
    assert all(row.span for row in pins if row.attribute != "capacitance")
    # as our side, the kit's row of two states is refused
    with pytest.raises(KitCheckError, match=f"^{corner} sg13g2_nor3_1: our when 'B&C' covers 2 input states, not one$"):
        kitcheck.compare(kit_liberty(corner), kit_liberty(corner), ["sg13g2_nor3_1"], corner)


# SCHEMATIC NETLISTS

def test_schematic_netlist_of_each_cell(tmp_path):
    kitcheck.schematic_netlists(["sg13g2_inv_1", "sg13g2_inv_16"], tmp_path, NETLIST)
    assert (tmp_path / "sg13g2_inv_1.spice").read_text() == (
        f"* sg13g2_inv_1, copied by python3 -m ovtri.kitcheck from {NETLIST}\n"
        ".subckt sg13g2_inv_1 Y A VDD VSS\n"
        "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n"
        "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1\n"
        ".ends\n")
    assert (tmp_path / "sg13g2_inv_16.spice").read_text().splitlines()[1:] == [
        ".subckt sg13g2_inv_16 Y A VDD VSS",
        "XN0 Y A VSS VSS sg13_lv_nmos w=11.84u l=130.00n ng=16 m=1",
        "XP0 Y A VDD VDD sg13_lv_pmos w=17.92u l=130.00n ng=16 m=1",
        ".ends"]


def test_schematic_netlists_of_the_kit():
    # a name that is the start of another (sg13g2_inv_1 of sg13g2_inv_16) is one subcircuit
    text = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / kitcheck.KIT_NETLIST).read_text()
    for cell in c.kit():
        found = re.findall(rf"^\.subckt\s+{cell.name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        assert len(found) == 1 and found[0].splitlines()[0].split()[2:] == [cell.output, *cell.inputs, "VDD", "VSS"]


@pytest.mark.parametrize("cells, text, message", [
    (["nokit_inv_1"], None, r"kitcheck_netlist\.spice has 0 subcircuits nokit_inv_1, not one$"),
    (["sg13g2_inv_1"], NETLIST.read_text() * 2, r"twice\.spice has 2 subcircuits sg13g2_inv_1, not one$"),
])
def test_bad_schematic_netlist_fails(tmp_path, cells, text, message):
    source = NETLIST
    if text is not None:
        source = tmp_path / "twice.spice"
        source.write_text(text)
    with pytest.raises(KitCheckError, match=message):
        kitcheck.schematic_netlists(cells, tmp_path / "out", source)


def test_missing_schematic_netlist_fails(tmp_path):
    with pytest.raises(KitCheckError, match=r"^kit netlist .*none\.spice not readable \("):
        kitcheck.schematic_netlists(["sg13g2_inv_1"], tmp_path / "out", tmp_path / "none.spice")


# COMMAND LINE

def folders(tmp_path, corners=(TYPICAL,)):
    ours, kit = tmp_path / "ours", tmp_path / "kit"
    ours.mkdir()
    kit.mkdir()
    for corner in corners:
        (ours / f"ovtri_{corner}.lib").write_text(OURS.read_text())
        (kit / f"sg13g2_stdcell_{corner}.lib").write_text(KIT.read_text())
    return ours, kit


def test_command_writes_and_prints_the_report(tmp_path, capsys):
    ours, kit = folders(tmp_path)
    out = tmp_path / "report" / "report.md"
    assert kitcheck.main(["compare", "--cells", CELL, "--corners", TYPICAL, "--ours", str(ours),
                          "--schematic", str(ours), "--kit", str(kit), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(f"<!-- generated by python3 -m ovtri.kitcheck compare --cells {CELL} --corners {TYPICAL} "
                           f"--ours {ours} --schematic {ours} --kit {kit} --out {out} (commit ")
    printed = capsys.readouterr().out
    assert printed == text + f"ovtri.kitcheck: 2 delay or slew tables with a median above 5 %, report in {out}\n"
    assert text.count("| sg13g2_nor2_1 | typ_1p20V_25C | A to Y | cell_rise | +5.01 | -9.00 | 0.02, 0.001 |") == 2
    assert ("- sg13g2_nor2_1 typ_1p20V_25C A to Y cell_rise: median +5.01 %, +5.01 % on the kit's schematic "
            "netlist, which does not close the gap\n") in text


def test_command_with_a_missing_corner_fails(tmp_path, capsys):
    ours, kit = folders(tmp_path)
    out = tmp_path / "report.md"
    assert kitcheck.main(["compare", "--cells", CELL, "--corners", TYPICAL, SLOW, "--ours", str(ours),
                          "--kit", str(kit), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"ovtri.kitcheck: Liberty file {ours}/ovtri_{SLOW}.lib not readable (")
    assert not out.exists()


def test_command_with_a_garbled_file_fails(tmp_path, capsys):
    ours, kit = folders(tmp_path)
    (kit / f"sg13g2_stdcell_{TYPICAL}.lib").write_text(GARBLED.read_text())
    assert kitcheck.main(["compare", "--cells", CELL, "--corners", TYPICAL, "--ours", str(ours),
                          "--kit", str(kit), "--out", str(tmp_path / "report.md")]) == 2
    assert re.fullmatch(rf"ovtri\.kitcheck: {re.escape(str(kit))}/sg13g2_stdcell_{TYPICAL}\.lib: expected '}}', "
                        r"found 'the end' \(token \d+\)\n", capsys.readouterr().err)


def test_command_default_kit_folder_needs_pdk_root(tmp_path, monkeypatch, capsys):
    ours, _ = folders(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    assert kitcheck.main(["compare", "--cells", CELL, "--corners", TYPICAL, "--ours", str(ours),
                          "--out", str(tmp_path / "report.md")]) == 2
    assert capsys.readouterr().err == "ovtri.kitcheck: PDK_ROOT is not set\n"


def test_command_copies_the_kit_netlists(tmp_path):
    assert kitcheck.main(["netlists", "--cells", "sg13g2_inv_1", "sg13g2_nor3_1", "--out", str(tmp_path)]) == 0
    text = (tmp_path / "sg13g2_nor3_1.spice").read_text().splitlines()
    assert text[0].startswith("* sg13g2_nor3_1, copied by python3 -m ovtri.kitcheck from ")
    assert text[1] == ".subckt sg13g2_nor3_1 Y A B C VDD VSS" and text[-1] == ".ends"
    assert len([line for line in text if line.startswith("X")]) == 6
