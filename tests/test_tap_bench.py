import sys
import tomllib
from pathlib import Path

import pytest

from ovtri import bench

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "tap_leakage.sp"
TAP = ROOT / "build" / "extracted" / "ovtri_tap_1.spice"
CORNERS = list(bench.corners())
ANY_CORNER = CORNERS[0]


def tap_spec():
    specs = tomllib.loads((ROOT / "signoff" / "ovtri.toml").read_text())["spec"]
    (row,) = [row for row in specs if row["name"] == "tap_leakage"]
    return row["figure"].split(".", 1)[1], row["max"]


def extracted_tap():
    assert TAP.is_file(), f"{TAP} is missing, `make test` extracts it before pytest"
    return TAP


def leaky_tap(folder):
    text = extracted_tap().read_text()
    head, ends, tail = text.rpartition(".ends")
    assert ends, f"{TAP} has no .ends"
    path = folder / "ovtri_tap_1_leaky.spice"
    path.write_text(head + (CASES / "tap_leaky_device.spice").read_text() + ends + tail)
    return path


def fake_ngspice(folder, log, status=0):
    path = folder / "fake-ngspice"
    path.write_text(f"#!/bin/sh\ntest -f run.sp && test -f .spiceinit || exit 9\ncat <<'EOF'\n{log}\nEOF\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


def deck(folder, *control):
    path = folder / "deck.sp"
    lines = ["* bench runner test", "Vdd VDD 0 {vdd}", "R1 VDD 0 1k", ".control", "op", *control, ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


# tap against its limit

@pytest.mark.parametrize("corner", CORNERS)
def test_clean_tap_meets_the_limit(tmp_path, corner):
    name, limit = tap_spec()
    found = bench.run(DECK, [extracted_tap()], corner, tmp_path / "clean")
    assert found[name] <= limit


@pytest.mark.parametrize("corner", CORNERS)
def test_leaking_tap_exceeds_the_limit(tmp_path, corner):
    name, limit = tap_spec()
    found = bench.run(DECK, [leaky_tap(tmp_path)], corner, tmp_path / "leaky")
    assert found[name] > limit


# run folder

def test_run_folder_holds_the_corner_and_the_kit_models(tmp_path):
    corner = bench.corners()["slow_1p08V_125C"]
    bench.run(DECK, [TAP], corner.name, tmp_path, ngspice=fake_ngspice(tmp_path, "supply_na = 0"))
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0] == DECK.read_text().splitlines()[0]
    assert lines[1].endswith("libs.tech/ngspice/models/cornerMOSlv.lib mos_ss")
    assert lines[2:5] == [".temp 125", ".param vdd=1.08", ".option seed=1"]
    assert lines[5] == f".include {TAP.resolve()}"
    init = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "$" not in init
    assert init.count("osdi /") == 4


# inputs

def test_missing_deck_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="deck .* not found"):
        bench.run(tmp_path / "no-deck.sp", [TAP], ANY_CORNER, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="netlist .* not found"):
        bench.run(DECK, [tmp_path / "no-cell.spice"], ANY_CORNER, tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unknown corner 'typ_9p99V_25C'"):
        bench.run(DECK, [TAP], "typ_9p99V_25C", tmp_path)


@pytest.mark.parametrize("text, message", [
    ('kit = "nokit"\n[[corner]]\nname = "c"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n', "unknown kit 'nokit'"),
    ('kit = "ihp-sg13g2"\n[[corner]]\nname = "c"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n', "process 'xx'"),
    ('kit = "ihp-sg13g2"\n[[corner]]\nname = "c"\nprocess = "tt"\ntemp = 25\n', "garbled corner row"),
    ('kit = "ihp-sg13g2"\n', "names no corner"),
    ('kit = "ihp-sg13g2"\n[[corner]\n', "cannot read corners"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.run(DECK, [TAP], "c", tmp_path, limits=limits)


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench.BenchError, match="PDK_ROOT"):
        bench.run(DECK, [TAP], ANY_CORNER, tmp_path)


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bench.BenchError, match="model file"):
        bench.run(DECK, [TAP], ANY_CORNER, tmp_path)


# ngspice failures

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot start ngspice"):
        bench.run(DECK, [TAP], ANY_CORNER, tmp_path, ngspice=str(tmp_path / "no-ngspice"))


def test_ngspice_exit_status_fails_even_with_a_figure(tmp_path):
    ngspice = fake_ngspice(tmp_path, "supply_na = 0", status=3)
    with pytest.raises(bench.BenchError, match="exited with 3"):
        bench.run(DECK, [TAP], ANY_CORNER, tmp_path, ngspice=ngspice)


def test_ngspice_past_the_timeout_fails(tmp_path):
    ngspice = tmp_path / "slow-ngspice"
    ngspice.write_text("#!/bin/sh\nexec sleep 5\n")
    ngspice.chmod(0o755)
    with pytest.raises(bench.BenchError, match="ran past 0.3 s"):
        bench.run(DECK, [TAP], ANY_CORNER, tmp_path, ngspice=str(ngspice), timeout=0.3)


def test_garbled_deck_line_fails(tmp_path):
    garbled = deck(tmp_path, 'echo "supply_na = 0"')
    garbled.write_text(garbled.read_text().replace("R1 VDD 0 1k", "garbled line here"))
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.run(garbled, [TAP], ANY_CORNER, tmp_path / "run")


@pytest.mark.parametrize("line", ["Rbad VDD", "Rbad VDD 0 {nothing}"])
def test_dropped_or_unset_device_fails(tmp_path, line):
    broken = deck(tmp_path, 'echo "supply_na = 0"')
    broken.write_text(broken.read_text().replace("R1 VDD 0 1k", line))
    with pytest.raises(bench.BenchError, match="ignored|exited with 1"):
        bench.run(broken, [TAP], ANY_CORNER, tmp_path / "run")


def test_error_line_fails_though_ngspice_exits_cleanly(tmp_path):
    broken = deck(tmp_path, "let leak = i(Vnone)", 'echo "supply_na = 0"')
    with pytest.raises(bench.BenchError, match='ngspice reported an error: Error: RHS "i\\(vnone\\)" invalid'):
        bench.run(broken, [TAP], ANY_CORNER, tmp_path / "run")


# ngspice session

SESSION_DECK = "* session test\nVdd vdd 0 1\nR1 vdd 0 1k\n.end\n"


def session_fake(folder, monkeypatch, mode):
    path = folder / "session-ngspice"
    path.write_text(f'#!/bin/sh\ntest "$1" = -p && test -f run.sp || exit 9\n'
                    f'exec {sys.executable} {CASES / "session_fake_ngspice.py"}\n')
    path.chmod(0o755)
    monkeypatch.setenv("SESSION_FAKE", mode)
    return str(path)


def test_session_runs_in_a_folder_that_exists(tmp_path):
    with bench.Session(SESSION_DECK, tmp_path, []) as session:
        reply = session.send(["op", "let milliamps = abs(i(vdd)) * 1e3", 'echo "load_ma = $&milliamps"'])
    assert bench.figures(reply) == {"load_ma": pytest.approx(1.0)}
    assert "load_ma = 1" in (tmp_path / "run.log").read_text()


def test_session_error_line_fails_and_names_the_log(tmp_path):
    with bench.Session(SESSION_DECK, tmp_path / "run", []) as session:
        with pytest.raises(bench.BenchError, match=r"^ngspice reported an error: Error: measure limited to tran, "
                                                   rf"dc, sp, or ac analysis, see {tmp_path}/run/run\.log$"):
            session.send(["op", "meas tran m_low min v(vdd)"])


def test_session_exit_status_fails_after_every_reply(tmp_path, monkeypatch):
    ngspice = session_fake(tmp_path, monkeypatch, "exit")
    with pytest.raises(bench.BenchError, match=rf"^ngspice exited with 3, see {tmp_path}/run/run\.log$"):
        with bench.Session(SESSION_DECK, tmp_path / "run", [], ngspice) as session:
            assert session.send(['echo "low = 1"']) == "low = 1\n"


def test_session_with_no_reply_fails_at_its_hang_limit(tmp_path, monkeypatch):
    ngspice = session_fake(tmp_path, monkeypatch, "silent")
    session = bench.Session(SESSION_DECK, tmp_path / "run", [], ngspice, hang=0.3)
    with pytest.raises(bench.BenchError, match=rf"^ngspice gave no reply in 0\.3 s, see {tmp_path}/run/run\.log$"):
        session.send(['echo "low = 1"'])
    assert session.process.returncode == 0


def test_session_that_quits_before_its_reply_fails(tmp_path):
    session = bench.Session(SESSION_DECK, tmp_path / "run", [])
    with pytest.raises(bench.BenchError, match=rf"^ngspice stopped before its reply, see {tmp_path}/run/run\.log$"):
        session.send(['echo "low = 1"', "quit"])
    assert "low = 1" in (tmp_path / "run" / "run.log").read_text()


def test_session_whose_ngspice_is_gone_fails(tmp_path):
    session = bench.Session(SESSION_DECK, tmp_path / "run", [])
    session.process.kill()
    session.process.wait()
    with pytest.raises(bench.BenchError, match=rf"^ngspice exited with -9 before its reply, see {tmp_path}/run/run\.log$"):
        session.send(["op"])
    assert session.log.closed


# printed figures

@pytest.mark.parametrize("value", ["abc", "nan", "-inf", "1.2.3", ""])
def test_figure_that_is_not_a_number_fails(tmp_path, value):
    ngspice = fake_ngspice(tmp_path, f"supply_na = {value}")
    with pytest.raises(bench.BenchError, match="supply_na is not a number"):
        bench.run(DECK, [TAP], ANY_CORNER, tmp_path, ngspice=ngspice)


def test_deck_that_prints_nothing_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="printed no figure"):
        bench.run(deck(tmp_path), [TAP], ANY_CORNER, tmp_path / "run")


@pytest.mark.parametrize("log", ["supply_na = 1\nsupply_na = 2", "supply_na = 2\nsupply_na = 1"])
def test_figure_printed_twice_fails(tmp_path, log):
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.run(DECK, [TAP], ANY_CORNER, tmp_path, ngspice=fake_ngspice(tmp_path, log))


def test_figures_are_read_from_a_real_run(tmp_path):
    found = bench.run(deck(tmp_path, "let milliamps = abs(i(Vdd)) * 1e3", 'echo "load_ma = $&milliamps"'),
                      [TAP], ANY_CORNER, tmp_path / "run")
    assert found == {"load_ma": pytest.approx(1.2)}


def test_command_line_prints_the_figures(tmp_path, capsys):
    assert bench.main([str(DECK), "--netlist", str(TAP), "--corner", ANY_CORNER, "--run", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "supply_na = 0\n"


def test_command_line_fails_on_an_unknown_corner(tmp_path, capsys):
    assert bench.main([str(DECK), "--netlist", str(TAP), "--corner", "typ_9p99V_25C", "--run", str(tmp_path)]) == 2
    assert "unknown corner 'typ_9p99V_25C'" in capsys.readouterr().err
