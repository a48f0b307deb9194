from pathlib import Path

import pytest

from ovtri import cells as c
from ovtri import layout

CASES = Path(__file__).parent / "cases"


def stale_views(folder, name):
    for sub, suffix in (("gds", ".gds"), ("lef", ".lef")):
        path = folder / sub / f"{name}{suffix}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale")
    return [folder / "gds" / f"{name}.gds", folder / "lef" / f"{name}.lef"]


# kit names

def test_unknown_kit_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="unknown kit 'nokit'"):
        layout.build(c.inv_1(), tmp_path, kit="nokit")


def test_unknown_kit_fails_on_the_command_line(capsys):
    assert layout.main(["--kit", "nokit", "ovtri_inv_1"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layout.LayoutError, match="PDK_ROOT"):
        layout.rcfile("ihp-sg13g2")


def test_unknown_cell_fails(capsys):
    assert layout.main(["ovtri_nothing_1"]) == 2
    assert "no cell description named ovtri_nothing_1" in capsys.readouterr().err


# Magic failures

@pytest.mark.parametrize("script, message", [
    ("magic_fails.sh", "Magic exited with 3"),
    ("magic_no_gds.sh", "wrote no GDS"),
    ("magic_empty_gds.sh", "wrote no GDS"),
    ("magic_garbled_lef.sh", "has no MACRO ovtri_inv_1"),
])
def test_magic_failure_fails_and_leaves_no_view(tmp_path, script, message):
    views = stale_views(tmp_path, "ovtri_inv_1")
    with pytest.raises(layout.LayoutError, match=message):
        layout.build(c.inv_1(), tmp_path, magic=str(CASES / script))
    assert not any(path.exists() for path in views)


def test_missing_magic_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="cannot start Magic"):
        layout.build(c.inv_1(), tmp_path, magic=str(tmp_path / "no-magic"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58\x00\x02")
    with pytest.raises(layout.LayoutError, match="garbled GDS record|without ENDLIB"):
        layout.fix_timestamps(path)


# repeatable output

def test_two_builds_write_the_same_gds(tmp_path):
    first = layout.build(c.oplinv_1(), tmp_path / "one")[0].read_bytes()
    second = layout.build(c.oplinv_1(), tmp_path / "two")[0].read_bytes()
    assert first == second


# command line

def test_missing_magic_fails_before_any_build(tmp_path, capsys):
    folder = tmp_path / "build"
    assert layout.main(["--build", str(folder), "--magic", str(tmp_path / "no-magic")]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ovtri.layout: Magic not found")
    assert not folder.exists()


def test_build_folder_that_cannot_be_made_fails_in_one_line(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("a file where the build folder should go")
    assert layout.main(["--build", str(blocker / "build"), "ovtri_inv_1"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ovtri.layout: cannot write the build folder")


def test_run_folder_that_cannot_be_made_fails_in_one_line(tmp_path, capsys):
    (tmp_path / "magic").write_text("a file where the run folders should go")
    assert layout.main(["--build", str(tmp_path), "ovtri_inv_1"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ovtri.layout: ovtri_inv_1: cannot write")
