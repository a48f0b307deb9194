import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from ovtri import liberty

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "tests" / "cases" / "mapping" / "small.v"
OURS = ROOT / "lib" / "ovtri_typ_1p20V_25C.lib"
CHAR = ROOT / "build" / "char" / "typ_1p20V_25C.json"
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OPL_DONT_USE = re.compile(r"(cell \(ovtri_opl\w+\) \{\n(?:    .*\n)*?)    dont_use : true;\n")


def kit():
    path = Path(os.environ["PDK_ROOT"]) / KIT
    assert path.is_file(), f"the kit's typical Liberty is missing at {path}"
    return path


def mapped(libraries, folder):
    """Cell types and counts of the design after synth and ABC onto the given Liberty files."""
    assert shutil.which("yosys"), "yosys must be on PATH"
    out = folder / "mapped.json"
    chosen = " ".join(f"-liberty {path}" for path in libraries)
    script = f"read_verilog {DESIGN}; synth -top small -flatten; abc {chosen}; opt_clean; write_json {out}"
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120, cwd=folder)
    assert run.returncode == 0, f"yosys exited with {run.returncode}: {run.stdout}{run.stderr}"
    cells = json.loads(out.read_text())["modules"]["small"]["cells"]
    return Counter(cell["type"] for cell in cells.values())


def rendered(folder):
    """Our typical Liberty written now from the characterisation, as `make lib` would write it."""
    assert CHAR.is_file(), f"{CHAR} is missing: `make lib` writes it"
    path = folder / "ours.lib"
    path.write_text(liberty.render(json.loads(CHAR.read_text())))
    return path


# the kit's cells alone give this mapping, so our cells add nothing to it
KIT_ONLY = {"sg13g2_inv_1": 1, "sg13g2_nand2_1": 1, "sg13g2_nand2b_1": 1, "sg13g2_nor3_1": 1}


def test_synthesis_with_the_kit_and_the_committed_liberty_uses_no_opl_cell(tmp_path):
    found = mapped([kit(), OURS], tmp_path)
    assert not [name for name in found if name.startswith("ovtri_opl")]
    assert dict(found) == KIT_ONLY


def test_synthesis_with_the_liberty_written_now_uses_no_opl_cell(tmp_path):
    found = mapped([kit(), rendered(tmp_path)], tmp_path)
    assert dict(found) == KIT_ONLY


def test_without_dont_use_abc_takes_the_opl_nor3(tmp_path):
    text = rendered(tmp_path).read_text()
    loose, removed = OPL_DONT_USE.subn(r"\1", text)
    assert removed == 2
    (tmp_path / "loose.lib").write_text(loose)
    found = mapped([kit(), tmp_path / "loose.lib"], tmp_path)
    assert found["ovtri_oplnor3_1"] == 1


def test_yosys_error_fails(tmp_path):
    (tmp_path / "broken.lib").write_text("library (broken) { cell (x) { area : ; } ")
    with pytest.raises(AssertionError, match="yosys exited with 1"):
        mapped([tmp_path / "broken.lib"], tmp_path)
