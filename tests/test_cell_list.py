import re
import tomllib
from pathlib import Path

import pytest

from ovtri import cells as c

ROOT = Path(__file__).parents[1]
SITE = "ovtri_site"


def pending_rows(text):
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or not words[1].strip():
            raise ValueError(f"pending line {number} has a key and no reason")
        if words[0] in rows:
            raise ValueError(f"pending line {number} repeats {words[0]}")
        rows[words[0]] = words[1].strip()
    return rows


def planned_cells(rows):
    return {key[len("plan:cell:"):] for key in rows if key.startswith("plan:cell:")}


def readme_cells(text):
    return [match.group(1) for match in re.finditer(r"^\| (ovtri_\w+) \|", text, flags=re.M)]


def list_problems(described, configured, views, planned, plan):
    """Where the cell lists disagree: descriptions, configuration, views, pending rows and the plan."""
    problems = []
    names = set(described)
    if len(names) != len(described):
        problems.append("a cell is described twice")
    for name in sorted(names - set(configured)):
        problems.append(f"{name} is drawn but not in [library] cells, so signoff would not judge it")
    for name in sorted(set(configured) - names):
        problems.append(f"{name} is in [library] cells but has no description")
    for view, found in views.items():
        for name in sorted(names - set(found)):
            problems.append(f"{name} has no {view}")
        for name in sorted(set(found) - names):
            problems.append(f"{view} holds {name}, which is not drawn")
    for name in sorted(names & planned):
        problems.append(f"{name} is drawn and still has a plan:cell: row")
    for name in sorted(names - set(plan)):
        problems.append(f"{name} is drawn but not in the plan")
    for name in sorted(set(plan) - names - planned):
        problems.append(f"{name} is in the plan but neither drawn nor on a plan:cell: row")
    for name in sorted(planned - set(plan)):
        problems.append(f"plan:cell:{name} names a cell that is not in the plan")
    return problems


def stems(folder, suffix):
    return [path.name[:-len(suffix)] for path in (ROOT / folder).glob(f"*{suffix}")]


def project_lists():
    config = tomllib.loads((ROOT / "signoff" / "ovtri.toml").read_text())
    views = {
        "schematic in cells/": stems("cells", ".cdl"),
        "LEF in lef/": [name for name in stems("lef", ".lef") if name != SITE],
        "model in verilog/": stems("verilog", ".v"),
        "row in the README's cell table": readme_cells((ROOT / "README.md").read_text()),
    }
    planned = planned_cells(pending_rows((ROOT / "signoff" / "pending").read_text()))
    return config, views, planned


# the project

def test_the_cell_lists_agree():
    config, views, planned = project_lists()
    described = [cell.name for cell in c.library()]
    assert list_problems(described, config["library"]["cells"], views, planned, c.PLAN) == []


def test_cell_entries_and_tap_name_listed_cells():
    config, _, _ = project_lists()
    listed = set(config["library"]["cells"])
    assert config["library"]["tap"] in listed
    assert {entry["name"] for entry in config.get("cell", [])} <= listed


def test_the_site_lef_is_there():
    assert (ROOT / "lef" / f"{SITE}.lef").is_file()


# hand-made lists

PLAN = ("ovtri_a_1", "ovtri_b_1", "ovtri_c_1")
VIEWS = {"LEF": ["ovtri_a_1", "ovtri_b_1"]}


def test_equal_lists_pass():
    assert list_problems(["ovtri_a_1", "ovtri_b_1"], ["ovtri_b_1", "ovtri_a_1"], VIEWS,
                         {"ovtri_c_1"}, PLAN) == []


@pytest.mark.parametrize("described, configured, views, planned, message", [
    (["ovtri_a_1", "ovtri_b_1"], ["ovtri_a_1"], VIEWS, {"ovtri_c_1"}, "not in [library] cells"),
    (["ovtri_a_1"], ["ovtri_a_1", "ovtri_b_1"], {"LEF": ["ovtri_a_1"]}, {"ovtri_b_1", "ovtri_c_1"},
     "has no description"),
    (["ovtri_a_1", "ovtri_b_1"], ["ovtri_a_1", "ovtri_b_1"], {"LEF": ["ovtri_a_1"]}, {"ovtri_c_1"},
     "ovtri_b_1 has no LEF"),
    (["ovtri_a_1"], ["ovtri_a_1"], VIEWS, {"ovtri_b_1", "ovtri_c_1"}, "LEF holds ovtri_b_1"),
    (["ovtri_a_1", "ovtri_b_1"], ["ovtri_a_1", "ovtri_b_1"], VIEWS, {"ovtri_b_1", "ovtri_c_1"},
     "still has a plan:cell: row"),
    (["ovtri_a_1", "ovtri_b_1"], ["ovtri_a_1", "ovtri_b_1"], VIEWS, set(), "ovtri_c_1 is in the plan"),
    (["ovtri_a_1", "ovtri_b_1"], ["ovtri_a_1", "ovtri_b_1"], VIEWS, {"ovtri_c_1", "ovtri_d_1"},
     "plan:cell:ovtri_d_1 names"),
    (["ovtri_a_1", "ovtri_b_1", "ovtri_d_1"], ["ovtri_a_1", "ovtri_b_1", "ovtri_d_1"],
     {"LEF": ["ovtri_a_1", "ovtri_b_1", "ovtri_d_1"]}, {"ovtri_c_1"}, "ovtri_d_1 is drawn but not in the plan"),
    (["ovtri_a_1", "ovtri_a_1", "ovtri_b_1"], ["ovtri_a_1", "ovtri_b_1"], VIEWS, {"ovtri_c_1"},
     "described twice"),
])
def test_unequal_lists_fail(described, configured, views, planned, message):
    problems = list_problems(described, configured, views, planned, PLAN)
    assert any(message in problem for problem in problems), problems


def test_pending_rows_are_read():
    rows = pending_rows("# cells\nplan:cell:ovtri_c_1   not drawn yet\n\novtri:routed:run  no block\n")
    assert planned_cells(rows) == {"ovtri_c_1"}
    assert set(rows) == {"plan:cell:ovtri_c_1", "ovtri:routed:run"}


@pytest.mark.parametrize("text", ["plan:cell:ovtri_c_1\n", "plan:cell:ovtri_c_1   \n",
                                  "plan:cell:ovtri_c_1 one\nplan:cell:ovtri_c_1 two\n"])
def test_garbled_pending_fails(text):
    with pytest.raises(ValueError):
        pending_rows(text)


def test_readme_table_rows_are_read():
    text = "| cell | function |\n|---|---|\n| ovtri_a_1 | Y = !A |\n| ovtri_b_1 | Y = 1 |\nsee ovtri_c_1\n"
    assert readme_cells(text) == ["ovtri_a_1", "ovtri_b_1"]
