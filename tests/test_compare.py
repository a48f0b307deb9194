import copy
import json

import pytest

from ovtri import compare
from ovtri.compare import CompareError

CORNER = "typ_1p20V_25C"
GRID = {"slews": [0.0186, 2.5074], "loads": [0.001, 0.3]}


def near(value):
    return pytest.approx(value, rel=1e-12, abs=0)


def result():
    """One corner of ovtri.char results: an inverter on a 2 by 2 grid, every table 1 to 4 units."""
    tables = {out: {"delay": [[1e-11, 2e-11], [3e-11, 4e-11]], "slew": [[1e-11, 2e-11], [3e-11, 4e-11]],
                    "energy": [[-0.5e-15, 2e-15], [5e-15, 10e-15]], "state": [[0, 0], [0, 0]]}
              for out in ("rise", "fall")}
    arc = {"pin": "A", "sense": "negative_unate", "tables": tables,
           "capacitance": {"rise": {"mean": 3e-15}, "fall": {"mean": 3e-15}}}
    cell = {"name": "ovtri_inv_1", "arcs": [arc],
            "leakage": [{"state": {"A": 0}, "power": 100e-12}, {"state": {"A": 1}, "power": 50e-12}]}
    return {CORNER: (GRID, [cell])}


def arc_of(found):
    return found[CORNER][1][0]["arcs"][0]


def by_kind(found):
    return {entry.kind: entry for entry in compare.summary(found)}


def test_equal_runs_change_nothing():
    found = compare.changes(result(), result())
    assert len(found) == 6 * 4 + 2 + 2
    assert all(change.percent == 0 and not change.moved for change in found)


@pytest.mark.parametrize("first, second", [(1.03, 0.95), (0.95, 1.03)])
def test_worst_is_the_largest_change_with_its_sign_in_either_order(first, second):
    candidate = result()
    delays = arc_of(candidate)["tables"]["rise"]["delay"]
    delays[0][1] *= first
    delays[1][0] *= second
    entry = by_kind(compare.changes(result(), candidate))["cell_rise"]
    assert entry.worst.percent == near(-5.0)
    where = "0.0186 ns, 0.3 pF" if first < 1 else "2.5074 ns, 0.001 pF"
    assert entry.worst.where == f"{CORNER} ovtri_inv_1 A at {where}"
    # the absolute changes 0, 3, 5 and 0 have the median 1.5
    assert entry.median == near(1.5)


def test_energy_change_is_scaled_by_the_table_largest_value():
    candidate = result()
    arc_of(candidate)["tables"]["fall"]["energy"][0][0] = -0.4e-15
    entry = by_kind(compare.changes(result(), candidate))["fall_power"]
    # 0.1 fJ of the table's 10 fJ, where the point's own -0.5 fJ would give -20 %
    assert entry.worst.percent == near(1.0)
    assert entry.worst.where == f"{CORNER} ovtri_inv_1 A at 0.0186 ns, 0.001 pF"


def test_capacitance_and_leakage_changes():
    candidate = result()
    arc_of(candidate)["capacitance"]["fall"]["mean"] = 3.3e-15
    candidate[CORNER][1][0]["leakage"][1]["power"] = 40e-12
    kinds = by_kind(compare.changes(result(), candidate))
    assert kinds["fall_capacitance"].worst.percent == near(10.0)
    assert kinds["rise_capacitance"].worst.percent == 0
    assert kinds["leakage"].worst.percent == near(-20.0)
    assert kinds["leakage"].worst.where == f"{CORNER} ovtri_inv_1 leakage {{'A': 1}}"


@pytest.mark.parametrize("moved, held", [(1.10, 1.02), (1.02, 1.10)])
def test_point_of_another_state_is_kept_apart_in_either_order(moved, held):
    candidate = result()
    tables = arc_of(candidate)["tables"]["rise"]
    tables["state"][1][1] = 2
    tables["slew"][1][1] *= moved
    tables["slew"][0][0] *= held
    entry = by_kind(compare.changes(result(), candidate))["rise_transition"]
    assert (entry.moved, entry.worst.percent, entry.held.percent) == (1, near(max(moved, held) * 100 - 100),
                                                                      near(held * 100 - 100))
    assert entry.worst.where.endswith("at 2.5074 ns, 0.3 pF" if moved > held else "at 0.0186 ns, 0.001 pF")
    assert entry.held.where.endswith("at 0.0186 ns, 0.001 pF")
    # the fall tables kept their states
    assert by_kind(compare.changes(result(), candidate))["fall_transition"].moved == 0


def test_table_whose_every_point_took_another_state_has_no_held_worst():
    candidate = result()
    arc_of(candidate)["tables"]["fall"]["state"] = [[1, 1], [1, 1]]
    entry = by_kind(compare.changes(result(), candidate))["cell_fall"]
    assert (entry.moved, entry.held) == (4, None)
    assert "| cell_fall | 4 | 0.000 | +0.000 | " in compare.report([entry])
    assert compare.report([entry]).endswith("| 4 | none |  |\n")


def test_report_names_each_kind_in_order():
    candidate = result()
    arc_of(candidate)["tables"]["rise"]["slew"][1][1] = 4.2e-11
    lines = compare.report(compare.summary(compare.changes(result(), candidate))).splitlines()
    assert len(lines) == 11
    # a result with no OPL cell has no input check
    assert [line.split(" | ")[0] for line in lines[2:]] == [f"| {kind}" for kind in compare.KINDS
                                                            if kind != compare.CHECK]
    point = f"{CORNER} ovtri_inv_1 A at 2.5074 ns, 0.3 pF"
    assert lines[3] == f"| rise_transition | 4 | 0.000 | +5.000 | {point} | 0 | +5.000 | {point} |"


def changed(edit):
    candidate = copy.deepcopy(result())
    edit(candidate)
    return candidate


@pytest.mark.parametrize("candidate, message", [
    (changed(lambda r: r[CORNER][1].clear()), f"{CORNER}: cells ovtri_inv_1 in the reference,  in the candidate"),
    (changed(lambda r: r[CORNER][1][0]["arcs"][0].update(pin="B")),
     f"{CORNER} ovtri_inv_1: arcs from A in the reference, B in the candidate"),
    (changed(lambda r: r.update({CORNER: ({"slews": [0.0186, 2.5], "loads": [0.001, 0.3]}, r[CORNER][1])})),
     f"{CORNER}: the grids differ"),
    (changed(lambda r: arc_of(r)["tables"]["rise"]["delay"].pop()),
     f"{CORNER} ovtri_inv_1 A cell_rise: the candidate table is not 2 by 2"),
    (changed(lambda r: arc_of(r)["tables"]["fall"]["slew"][0].__setitem__(0, float("nan"))),
     f"{CORNER} ovtri_inv_1 A fall_transition candidate: nan is not a finite number"),
    (changed(lambda r: arc_of(r)["tables"]["fall"]["slew"][0].__setitem__(0, "1e-11")),
     f"{CORNER} ovtri_inv_1 A fall_transition candidate: '1e-11' is not a finite number"),
    (changed(lambda r: arc_of(r).pop("capacitance")), f"{CORNER} ovtri_inv_1 A: no capacitance"),
    (changed(lambda r: arc_of(r)["tables"]["fall"]["state"][1].pop()),
     f"{CORNER} ovtri_inv_1 A cell_fall: the candidate side states are not 2 by 2"),
    (changed(lambda r: r[CORNER][1][0]["leakage"].reverse()), f"{CORNER} ovtri_inv_1: leakage states in another order"),
    (changed(lambda r: r.update(slow_1p08V_125C=r[CORNER])),
     f"results: corners {CORNER} in the reference, {CORNER}, slow_1p08V_125C in the candidate"),
])
def test_mismatched_or_garbled_candidate_fails(candidate, message):
    with pytest.raises(CompareError) as error:
        compare.changes(result(), candidate)
    assert str(error.value) == message


def test_zero_reference_that_changed_fails():
    reference = changed(lambda r: r[CORNER][1][0]["leakage"][0].update(power=0.0))
    assert compare.changes(reference, reference)[-2].percent == 0
    with pytest.raises(CompareError, match=r"leakage \{'A': 0\}: the reference value 0 gives no relative change"):
        compare.changes(reference, result())


def write(folder, found):
    folder.mkdir()
    for corner, (grid, cells) in found.items():
        (folder / f"{corner}.json").write_text(json.dumps({"corner": {}, "grid": grid, "cells": cells}))
    return folder


def test_command_prints_the_table(tmp_path, capsys):
    candidate = changed(lambda r: arc_of(r)["tables"]["fall"]["delay"][0].__setitem__(0, 1.1e-11))
    status = compare.main([str(write(tmp_path / "ref", result())), str(write(tmp_path / "new", candidate))])
    out = capsys.readouterr().out
    assert status == 0
    assert f"| cell_fall | 4 | 0.000 | +10.000 | {CORNER} ovtri_inv_1 A at 0.0186 ns, 0.001 pF | 0 |" in out


@pytest.mark.parametrize("text, message", [
    ("{", "is not a result of ovtri.char (JSONDecodeError"),
    ('{"grid": {}}', "is not a result of ovtri.char (KeyError('cells'))"),
])
def test_garbled_result_file_fails(tmp_path, capsys, text, message):
    reference = write(tmp_path / "ref", result())
    candidate = tmp_path / "new"
    candidate.mkdir()
    (candidate / f"{CORNER}.json").write_text(text)
    assert compare.main([str(reference), str(candidate)]) == 2
    assert f"ovtri.compare: {candidate / CORNER}.json {message}" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "new").mkdir()
    assert compare.main([str(write(tmp_path / "ref", result())), str(tmp_path / "new")]) == 2
    assert capsys.readouterr().err == f"ovtri.compare: {tmp_path / 'new'} holds no results of ovtri.char\n"


def checked(offset=0.0):
    """The result with an OPL input check of pin A on a 2 by 2 constraint grid, -10 to +20 ps."""
    found = result()
    grid, cells = found[CORNER]
    grid = {**grid, "constraint": [[0.0186, 2.5074], [0.0186, 2.5074]]}
    cells[0]["checks"] = [{"pin": "A", "values": [[-10e-12 + offset, 5e-12], [20e-12, 0.0]]}]
    return {CORNER: (grid, cells)}


def test_check_change_is_scaled_by_the_table_largest_check():
    candidate = checked()
    candidate[CORNER][1][0]["checks"][0]["values"][1][1] = 1e-12
    entry = by_kind(compare.changes(checked(), candidate))["non_seq_setup_rising"]
    # 1 ps on a check of 0 ps, of the table's largest 20 ps
    assert (entry.count, entry.worst.percent) == (4, near(5.0))
    assert entry.worst.where == f"{CORNER} ovtri_inv_1 A at 2.5074 ns, 2.5074 ns"


@pytest.mark.parametrize("order", [1, -1])
def test_check_on_one_side_only_fails(order):
    bare = checked()
    del bare[CORNER][1][0]["checks"]
    reference, candidate = [checked(), bare][::order]
    lists = ["A", ""][::order]
    with pytest.raises(CompareError, match=f"^{CORNER} ovtri_inv_1: input checks of {lists[0]} in the reference, "
                                           f"{lists[1]} in the candidate$"):
        compare.changes(reference, candidate)


def test_checks_without_their_grid_fail():
    reference = checked()
    del reference[CORNER][0]["constraint"]
    candidate = copy.deepcopy(reference)
    with pytest.raises(CompareError, match=f"^{CORNER} ovtri_inv_1: no constraint$"):
        compare.changes(reference, candidate)
