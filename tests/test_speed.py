import os
import re
from bisect import bisect_right
from pathlib import Path

import pytest

from ovtri import bench
from ovtri import speed
from ovtri.bench import BenchError

ROOT = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
PS = 1e-12
UA = 1e-6


# SYNTHETIC RUNS

def timing(step_ps=50, levels=speed.LEVELS, warm=0):
    return speed.Timing(step_ps * PS, 20 * PS, 100 * PS, 1000 * PS, 300 * PS, levels, warm)


def pwl(points):
    times = [time for time, _ in points]

    def value(when):
        i = bisect_right(times, when)
        if i == 0:
            return points[0][1]
        if i == len(points):
            return points[-1][1]
        (t0, v0), (t1, v1) = points[i - 1], points[i]
        return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return value


def opl_points(t, delays, sags, stuck, ramp):
    """Outputs of an ideal OPL chain whose falling gates switch delays[i] after their phase's 50 % point.

    sags[(i, gate)] = (low, bottom, back) takes a held output to low * VDD at start + bottom and
    back to VDD at start + back, and a gate named in stuck as (i, gate) never falls.
    """
    nodes = {gate: [(0, VDD)] for gate in range(1, speed.GATES + 1)}
    for i, level in enumerate(t.levels):
        start, fall = t.start(i), t.fall(i)
        for gate, points in nodes.items():
            half = t.rise(gate, i) + t.edge / 2 + delays[i]
            if not speed.expected(level, gate):
                if (i, gate) in stuck:
                    continue
                points.append((half - ramp / 2, VDD))
                if half + ramp / 2 < fall:
                    points += [(half + ramp / 2, 0), (fall, 0)]
                else:
                    points.append((fall, VDD * (0.5 - (fall - half) / ramp)))
                points.append((fall + t.edge, VDD))
            elif (i, gate) in sags:
                low, bottom, back = sags[(i, gate)]
                points += [(t.rise(gate, i), VDD), (start + bottom, low * VDD), (start + back, VDD)]
    return nodes


def kit_points(t, delays):
    """Outputs of a static chain whose gates each take delays[i] in evaluation i."""
    before = 1 - t.levels[0]
    nodes = {gate: [(0, speed.expected(before, gate) * VDD)] for gate in range(1, speed.GATES + 1)}
    for i, level in enumerate(t.levels):
        entered = t.start(i) + t.edge / 2
        for gate, points in nodes.items():
            cross = entered + gate * delays[i]
            points += [(cross - t.edge / 2, points[-1][1]), (cross + t.edge / 2, speed.expected(level, gate) * VDD)]
    return nodes


def synthetic(t=None, opl=(40 * PS, 40 * PS), kit=(30 * PS, 30 * PS), sags=None, stuck=(), current=UA, vdd=VDD,
              ramp=None):
    """Waves of a whole run, with every chain drawn alike."""
    t = t or timing()
    columns = {"v(high)": [(0, vdd)], "v(phi1)": [(0, 0)], "v(a_opl)": [(0, VDD)],
               "v(a_kit)": [(0, (1 - t.levels[0]) * VDD)]}
    for i in range(len(t.levels)):
        start, fall = t.start(i), t.fall(i)
        columns["v(phi1)"] += [(start, 0), (start + t.edge, VDD), (fall, VDD), (fall + t.edge, 0)]
    kit_input = [1 - t.levels[0], *t.levels]
    for i, (before, after) in enumerate(zip(kit_input, kit_input[1:])):
        columns["v(a_kit)"] += [(t.start(i), before * VDD), (t.start(i) + t.edge, after * VDD)]
    for chain in speed.CHAINS:
        for label, nodes in ((chain.name, opl_points(t, opl, sags or {}, stuck, ramp or t.edge)),
                             (f"kit_{chain.name}", kit_points(t, kit))):
            for gate, points in nodes.items():
                columns[f"v({speed.node(label, gate)})"] = points
            columns[f"i(v{speed.supply(label)})"] = [(0, -current)]
    corners = {time for points in columns.values() for time, _ in points if 0 <= time <= t.stop}
    grid = sorted(corners | {k * PS for k in range(int(t.stop / PS) + 1)} | {t.stop})
    functions = {name: pwl(points) for name, points in columns.items()}
    names = ["time", *columns]
    rows = [[when] + [functions[name](when) for name in columns] for when in grid]
    return speed.Waves(names, rows, "synthetic")


def write(path, waves, drop=()):
    names = ["time", *[name for name in waves.columns if name != "time" and name not in drop]]
    lines = [" ".join(names)]
    for i, when in enumerate(waves.time):
        lines.append(" ".join(f"{waves.columns[name][i]: .8e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def opl(waves, t, index, label="inv"):
    return speed.measure_opl(waves, t, label, VDD, index)


# HELD OUTPUTS

def test_ideal_chain_gives_steps_plus_one_gate():
    t = timing()
    waves = synthetic(t)
    first, second = opl(waves, t, 0), opl(waves, t, 1)
    # A = 1 ends on gate 9, A = 0 on gate 10
    assert first.slides == pytest.approx(8 * 50 * PS + 40 * PS, abs=1e-3 * PS)
    assert second.slides == pytest.approx(9 * 50 * PS + 40 * PS, abs=1e-3 * PS)
    assert first.settled == first.slides and first.held_min == 1.0


def test_settled_delay_waits_for_a_sagged_output():
    t = timing()
    back = 800 * PS
    waves = synthetic(t, sags={(0, 4): (0.6, 300 * PS, back)})
    result = opl(waves, t, 0)
    # the dip climbs from 0.6 to 1.0 VDD between 300 and 800 ps, so it passes 0.9 VDD at 675 ps
    assert result.settled == pytest.approx(t.start(0) + 675 * PS - (t.start(0) + 10 * PS), abs=0.01 * PS)
    assert result.slides == pytest.approx(8 * 50 * PS + 40 * PS, abs=1e-3 * PS)
    assert result.held_min == pytest.approx(0.6)


def test_a_dip_that_stays_above_the_recovery_level_does_not_delay():
    t = timing()
    waves = synthetic(t, sags={(0, 4): (0.92, 300 * PS, 800 * PS)})
    result = opl(waves, t, 0)
    assert result.settled == result.slides
    assert result.held_min == pytest.approx(0.92)


def test_held_output_that_never_recovers_fails():
    t = timing()
    waves = synthetic(t, sags={(1, 5): (0.6, 300 * PS, 1400 * PS)})
    with pytest.raises(BenchError, match="inv gate 5 sagged and has not regained 0.9 VDD when CLK falls"):
        opl(waves, t, 1)


@pytest.mark.parametrize("index, gate", [(1, 10), (0, 9), (0, 3)])
def test_gate_that_never_switches_fails(index, gate):
    t = timing()
    waves = synthetic(t, stuck={(index, gate)})
    with pytest.raises(BenchError, match=f"inv gate {gate} never falls in evaluation {index + 1}"):
        opl(waves, t, index)


def test_output_still_falling_at_the_window_end_fails():
    t = timing()
    # on 400 ps ramps gate 8 passes half way 150 ps before CLK falls, so it is at 0.125 VDD then
    late = t.evaluation - 9 * t.step - t.edge / 2 - 50 * PS
    waves = synthetic(t, opl=(40 * PS, late), ramp=400 * PS)
    with pytest.raises(BenchError, match="inv gate 8 is at 0.1. VDD when CLK falls in evaluation 2, so the window"):
        opl(waves, t, 1)


# WORSE OF TWO

@pytest.mark.parametrize("delays", [(40 * PS, 70 * PS), (70 * PS, 40 * PS)])
def test_worse_input_level_gives_the_delays(delays):
    t = timing(step_ps=0)
    (result, *_) = speed.measure(synthetic(t, opl=delays), t, VDD)
    assert result.slides == pytest.approx(70 * PS, abs=1e-3 * PS)
    assert result.settled == pytest.approx(70 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("sags", [{(0, 2): (0.6, 100 * PS, 400 * PS), (1, 3): (0.8, 100 * PS, 200 * PS)},
                                  {(0, 2): (0.8, 100 * PS, 200 * PS), (1, 3): (0.6, 100 * PS, 400 * PS)}])
def test_least_held_output_and_latest_recovery_are_picked(sags):
    t = timing(step_ps=0)
    (result, *_) = speed.measure(synthetic(t, sags=sags), t, VDD)
    assert result.held_min == pytest.approx(0.6)
    # 0.9 VDD is regained at 100 + 300 * 3 / 4 = 325 ps, phase 1 is at half at 10 ps
    assert result.settled == pytest.approx(315 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("delays", [(30 * PS, 45 * PS), (45 * PS, 30 * PS)])
def test_worse_kit_edge_is_picked(delays):
    t = timing()
    (result, *_) = speed.measure(synthetic(t, kit=delays), t, VDD)
    assert result.kit_delay == pytest.approx(10 * 45 * PS, abs=1e-3 * PS)
    assert [edge.delay for edge in result.edges] == pytest.approx([10 * d for d in delays], abs=1e-3 * PS)
    assert result.speedup == pytest.approx(450 / 490)


def test_kit_gate_that_never_switches_fails():
    t = timing()
    waves = synthetic(t, kit=(30 * PS, 120 * PS))
    with pytest.raises(BenchError, match="kit_inv gate (9|10) never switches in evaluation 2"):
        speed.measure_kit(waves, t, "kit_inv", VDD, 1)


def test_energy_is_the_supply_charge_over_evaluation_and_precharge():
    t = timing()
    (result, *_) = speed.measure(synthetic(t, current=2 * UA), t, VDD)
    assert result.energy == pytest.approx(VDD * 2 * UA * t.period)
    assert result.kit_energy == pytest.approx(VDD * 2 * UA * t.period)


def test_figures_carry_the_chain_names_and_units():
    t = timing()
    found = speed.figures(speed.measure(synthetic(t), t, VDD))
    assert found["inv_slides_ps"] == pytest.approx(490, abs=1e-3)
    assert found["kit_nor3_delay_ps"] == pytest.approx(300, abs=1e-3)
    assert found["nor3_energy_fj"] == pytest.approx(VDD * UA * t.period * 1e15)
    assert found["inv_held_min_ratio"] == 1.0
    assert found["mean_speedup"] == pytest.approx(300 / 490)
    assert len(found) == 7 * len(speed.CHAINS) + 1


def test_run_at_another_supply_fails():
    t = timing()
    with pytest.raises(BenchError, match="ran at 1.2 V, not at the corner's 1.08 V"):
        speed.measure(synthetic(t), t, 1.08)


# WAVEFORM FILES

def test_waveform_file_reads_back(tmp_path):
    t = timing()
    waves = speed.Waves.read(write(tmp_path / "waves.txt", synthetic(t)))
    assert speed.figures(speed.measure(waves, t, VDD))["inv_slides_ps"] == pytest.approx(490, abs=1e-3)


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file"),
    ("", "is empty"),
    ("v(y) time\n0 1\n1e-12 1\n", "does not name the columns"),
    ("time v(y)\n0 1\n1e-12 1 3\n", "waves.txt:3: cannot read"),
    ("time v(y)\n0 1\n1e-12 x\n", "waves.txt:3: cannot read"),
    ("time v(y)\n0 1\n1e-12 nan\n", "waves.txt:3: cannot read"),
    ("time v(y)\n0 1\n1e-12\n", "waves.txt:3: cannot read"),
    ("time v(y)\n1e-12 1\n0 1\n", "time runs backwards"),
    ("time v(y)\n0 1\n", "fewer than two points"),
    ("time v(y) v(y)\n0 1 1\n1e-12 1 1\n", "named twice"),
])
def test_bad_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        speed.Waves.read(path)


def test_missing_column_fails(tmp_path):
    t = timing()
    path = write(tmp_path / "waves.txt", synthetic(t), drop={"v(inv_y1)"})
    with pytest.raises(BenchError, match="waves.txt has no column v\\(inv_y1\\)"):
        opl(speed.Waves.read(path), t, 0)


def test_waveform_that_ends_early_fails():
    t = timing()
    waves = synthetic(t)
    cut = bisect_right(waves.time, t.fall(1))
    short = speed.Waves(["time", *waves.columns], [[waves.time[i]] + [waves.columns[n][i] for n in waves.columns]
                                                   for i in range(cut)], "short")
    with pytest.raises(BenchError, match="not over"):
        speed.measure(short, t, VDD)


# DECK

def test_window_follows_the_step_and_the_corner():
    assert speed.timing("tt", 60).evaluation - speed.timing("tt", 50).evaluation == pytest.approx(
        speed.GATES * 10 * PS)
    assert speed.timing("ss", 50).evaluation > speed.timing("tt", 50).evaluation > speed.timing("ff", 50).evaluation
    with pytest.raises(BenchError, match="no window budget for process 'xx'"):
        speed.timing("xx", 50)


def test_run_warms_up_before_it_measures():
    t = speed.timing("tt", 50)
    assert t.levels == speed.WARM + speed.LEVELS == (0, 1, 0)
    assert list(t.measured) == [1, 2]
    assert t.stop == pytest.approx(t.first + 3 * t.period)
    text = speed.deck(t, [], netlist_text(), "cells", "title", "test")
    # three evaluations, each with a rising and a falling ramp on every phase
    phase1 = next(line for line in text.splitlines() if line.startswith("Vphi1 "))
    assert phase1.count("{vdd}") == 2 * 3
    # A of the first OPL gate: 0 while warming up, 1 in mid-precharge, then 0
    a_opl = next(line for line in text.splitlines() if line.startswith("Va_opl "))
    assert [word for word in a_opl.split() if word.startswith("{")] == [
        "{0*vdd}", "{0*vdd}", "{1*vdd}", "{1*vdd}", "{0*vdd})"]


@pytest.mark.parametrize("levels, warm, message", [
    ((), (0,), "measures at least one evaluation"),
    ((1, 2), (0,), r"input levels \(0, 1, 2\) are not all 0 or 1"),
    ((1, 0), (-1,), r"input levels \(-1, 1, 0\) are not all 0 or 1"),
])
def test_bad_input_levels_fail(levels, warm, message):
    with pytest.raises(BenchError, match=message):
        speed.timing("tt", 50, levels, warm)


def test_warm_evaluation_is_run_and_not_measured():
    t = timing(levels=(0, 1, 0), warm=1)
    # the warm evaluation sags to 0.3 VDD and its gate 3 never falls; neither may count
    waves = synthetic(t, opl=(40 * PS, 40 * PS, 40 * PS), kit=(30 * PS, 45 * PS, 30 * PS),
                      sags={(0, 3): (0.3, 300 * PS, 500 * PS), (1, 4): (0.8, 300 * PS, 500 * PS)},
                      stuck={(0, 2)})
    (result, *_) = speed.measure(waves, t, VDD)
    assert [e.level for e in result.evaluations] == [1, 0]
    assert result.held_min == pytest.approx(0.8)
    assert [edge.delay for edge in result.edges] == pytest.approx([450 * PS, 300 * PS], abs=1e-3 * PS)
    with pytest.raises(BenchError, match="inv gate 2 never falls in evaluation 1"):
        opl(waves, t, 0)


def netlist_text(order="A CLK Y VDD VSS"):
    cells = {"ovtri_oplinv_1": order, "ovtri_oplnor3_1": "A B C CLK Y VDD VSS",
             "sg13g2_inv_1": "Y A VDD VSS", "sg13g2_nor3_1": "Y A B C VDD VSS"}
    return "".join(f".subckt {cell} {ports}\n.ends {cell}\n" for cell, ports in cells.items())


def test_deck_wires_ports_in_subckt_order():
    text = speed.deck(speed.timing("tt", 50), [], netlist_text("VSS Y CLK\n+ A VDD"), "cells", "title", "test")
    assert "Xinv1 vss inv_y1 phi1 a_opl vdd_inv ovtri_oplinv_1" in text
    assert "Xinv10l vss inv_l10 phi11 inv_y10 vload ovtri_oplinv_1 m=4" in text
    assert "Xinv9l vss inv_l9 phi10 inv_y9 vload ovtri_oplinv_1 m=3" in text
    assert "Xkit_nor31 kit_nor3_y1 a_kit low low vdd_kit_nor3 vss sg13g2_nor3_1" in text
    assert "Xnor34l nor3_y4 low low phi5 nor3_l4 vload vss ovtri_oplnor3_1 m=3" in text
    assert text.startswith("* title\n* generated by test\n")
    assert text.count("Vphi") == speed.GATES + 1


@pytest.mark.parametrize("order, message", [
    ("A CLK Y VDD VSS SET", "port SET that the speed bench cannot drive"),
    ("A Y VDD VSS", "has no port CLK"),
])
def test_cell_with_other_ports_fails(order, message):
    with pytest.raises(BenchError, match=message):
        speed.deck(speed.timing("tt", 50), [], netlist_text(order), "cells", "title", "test")


def test_cell_missing_from_the_netlist_fails():
    text = netlist_text().replace("sg13g2_nor3_1", "sg13g2_nor2_1")
    with pytest.raises(BenchError, match="cells: no .subckt sg13g2_nor3_1"):
        speed.deck(speed.timing("tt", 50), [], text, "cells", "title", "test")


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    with pytest.raises(BenchError, match="ovtri_oplinv_1.spice is missing: `signoff extract"):
        speed.run(TYPICAL, 50, tmp_path / "run", extracted=tmp_path)
    assert speed.main(["run", "--corner", TYPICAL, "--run", str(tmp_path / "run"), "--extracted", str(tmp_path)]) == 2
    assert "is missing" in capsys.readouterr().err


def fake_run(folder, script):
    """A run on stand-in netlists with an ngspice that runs script in the run folder."""
    cells = folder / "cells"
    cells.mkdir()
    for line in netlist_text().splitlines()[::2]:
        (cells / f"{line.split()[1]}.spice").write_text(f"{line}\n.ends\n")
    ngspice = folder / "fake-ngspice"
    ngspice.write_text(f"#!/bin/sh\ntest -f run.sp || exit 9\n{script}\n")
    ngspice.chmod(0o755)
    return speed.run(TYPICAL, 50, folder / "run", extracted=cells, ngspice=str(ngspice))


@pytest.mark.parametrize("script, message", [
    ("exit 0", "no waveform file"),
    (": > waves.txt", "waves.txt is empty"),
    ("printf 'time v(high)\\n0 1.2\\n1e-9 oops\\n' > waves.txt", "waves.txt:3: cannot read"),
    ("printf 'time v(high)\\n0 1.2\\n1e-9 1.2\\n' > waves.txt", "not over"),
    ("echo 'Error: unknown subckt' && exit 0", "ngspice reported an error: Error: unknown subckt"),
    ("exit 1", "ngspice exited with 1"),
])
def test_run_without_good_waveforms_fails(tmp_path, script, message):
    with pytest.raises(BenchError, match=message):
        fake_run(tmp_path, script)


def test_bench_outside_signoff_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_CORNER, .* not set"):
        speed.run_bench({})
    environ = {name: "x" for name in speed.ENVIRONMENT} | {"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                                                          "SIGNOFF_HEADER": str(tmp_path / "none.spice")}
    with pytest.raises(BenchError, match="none.spice not found"):
        speed.run_bench(environ)
    with pytest.raises(BenchError, match="garbled corner"):
        speed.run_bench(environ | {"SIGNOFF_VDD": "high"})


# SWEEP

def result(name, held_min, settled=500 * PS):
    evaluation = speed.Evaluation(1, settled, settled, held_min, 1e-16)
    return speed.ChainResult(name, (evaluation,), (speed.Edge(1, 2 * settled, 1e-16),))


def points(held, corner="slow_1p08V_125C"):
    """Points of a sweep from {chain: {step: held_min}}."""
    steps = sorted({step for values in held.values() for step in values})
    return [speed.Point(corner, step, tuple(result(name, values[step]) for name, values in held.items()
                                            if step in values))
            for step in steps]


@pytest.mark.parametrize("reverse", [False, True])
def test_sweep_picks_the_least_step_holding_each_floor(reverse):
    swept = points({"inv": {30: 0.69, 35: 0.71, 40: 0.75, 45: 0.70}, "nor3": {30: 0.5, 35: 0.49, 40: 0.7, 45: 0.72}})
    swept = swept[::-1] if reverse else swept
    assert speed.least_step(swept, "slow_1p08V_125C", "inv", 0.7)[0] == 35
    assert speed.least_step(swept, "slow_1p08V_125C", "nor3", 0.7)[0] == 40
    assert speed.least_step(swept, "slow_1p08V_125C", "nor3", 0.5)[0] == 30
    assert speed.least_step(swept, "typ_1p20V_25C", "inv", 0.7) is None
    assert speed.ci_step(swept, ["slow_1p08V_125C"]) == 40


@pytest.mark.parametrize("held", [{"inv": {50: 0.8}, "nor3": {50: 0.69, 55: 0.72}},
                                  {"inv": {50: 0.69, 55: 0.72}, "nor3": {50: 0.8}}])
def test_ci_step_is_the_largest_of_the_chains(held):
    swept = points(held) + points({"inv": {0: 0.9}, "nor3": {0: 0.9}}, corner="typ_1p20V_25C")
    assert speed.ci_step(swept, ["slow_1p08V_125C"]) == 55


def test_sweep_that_never_holds_a_floor_says_so():
    swept = points({"inv": {55: 0.69, 60: 0.695}, "nor3": {55: 0.72, 60: 0.73}})
    text, step, misses = speed.sweep_text(swept, ["slow_1p08V_125C"], ["slow_1p08V_125C"], "test")
    assert step is None
    assert "inv at slow_1p08V_125C holds 0.7 VDD at no step of the sweep" in misses
    assert "| slow_1p08V_125C | inv | none |" in text
    with pytest.raises(BenchError, match="no step of the sweep holds 0.7 VDD"):
        speed.ci_step(swept, ["slow_1p08V_125C"])


def test_sweep_tables_name_their_command():
    swept = points({"inv": {40: 0.72, 45: 0.8}, "nor3": {40: 0.75, 45: 0.8}})
    text, step, misses = speed.sweep_text(swept, ["slow_1p08V_125C"], ["slow_1p08V_125C"], "python3 -m x")
    assert text.startswith("<!-- generated by python3 -m x -->")
    assert step == 40 and misses == []
    assert "| slow_1p08V_125C | nor3 | 40 | 500.0 | 500.0 | 0.750 | 0.10 | 1000.0 | 2.00 |" in text


@pytest.mark.parametrize("words", [["--jobs", "0"], ["--jobs", "1", "--last", "-5"]])
def test_sweep_command_refuses_bad_counts(tmp_path, capsys, words):
    assert speed.main(["sweep", "--out", str(tmp_path), *words]) == 2
    assert "--jobs must be at least 1" in capsys.readouterr().err


def test_sweep_with_a_failed_run_fails(tmp_path):
    with pytest.raises(BenchError, match="runs of the sweep failed:\n  typ_1p20V_25C at 0 ps: .* is missing"):
        speed.sweep(1, tmp_path, extracted=tmp_path / "none", corner_names=[TYPICAL], steps=(0,))
    assert not (tmp_path / "speed_sweep.md").exists()


# REAL DECK AND SECOND CALCULATIONS

def extracted():
    for cell in speed.cells():
        path = EXTRACTED / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: the Makefile extracts it before pytest"
    return EXTRACTED


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("speed")
    results = {r.name: r for r in speed.run(TYPICAL, speed.STEP_PS, folder / "chains", extracted())}
    return folder, results


def test_real_chains_at_the_typical_corner(typical):
    _, results = typical
    assert set(results) == {chain.name for chain in speed.CHAINS}
    for r in results.values():
        assert speed.FLOORS[1] < r.held_min <= 1.0
        assert r.slides <= r.settled
        assert r.speedup == pytest.approx(r.kit_delay / r.settled)
        assert 0 < r.energy < 1e-12 and 0 < r.kit_energy < 1e-12
        for evaluation in r.evaluations:
            assert evaluation.slides > (speed.GATES - 2) * speed.STEP_PS * PS


def test_first_measured_evaluation_is_as_warm_as_a_later_one(tmp_path):
    # At 25 ps and tt the NOR3 chain's held outputs sag to about 0.66 VDD. Straight after
    # the operating point the foot node starts near VDD, and without the warm evaluation
    # the first one sagged to 0.643 VDD against 0.665 in every later one.
    (nor3,) = [chain for chain in speed.CHAINS if chain.name == "nor3"]
    (result,) = speed.run(TYPICAL, 25, tmp_path / "warm", extracted(), chains=(nor3,), levels=(1, 0, 1))
    first, _, second = result.evaluations
    assert (first.level, second.level) == (1, 1)
    assert first.held_min >= second.held_min - 0.002
    assert first.held_min == pytest.approx(0.665, abs=0.005)
    assert first.settled == pytest.approx(second.settled, rel=0.002)


def block(text, head):
    start = text.index(head)
    depth = 0
    for i in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return text[start:i + 1]
    raise AssertionError(f"{head} is not closed")


def numbers(text):
    return [float(word) for word in re.sub(r'[\\",]', " ", text).split()]


def table(cell, name):
    match = re.search(name + r'\s*\(\w+\)\s*\{\s*index_1\s*\("([^"]*)"\);\s*index_2\s*\("([^"]*)"\);'
                      r'\s*values\s*\((.*?)\);', cell, re.S)
    assert match, f"no {name} table"
    slews, loads, values = (numbers(group) for group in match.groups())
    assert len(values) == len(slews) * len(loads)
    return slews, loads, [values[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]


def interpolate(axis, x):
    i = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def lookup(tables, slew, load):
    """Bilinear in slew and load, straight on beyond the grid as STA does."""
    slews, loads, rows = tables
    i, u = interpolate(slews, slew)
    j, v = interpolate(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def wiring_ff(path, pin):
    """Extracted capacitance from pin to other nets, which the Liberty pin capacitance leaves out."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and len(words) == 4 and pin in words[1:3]:
            total += float(words[3]) * 1e15
    return total


def liberty_stages_ns(first):
    """Delays of ten FO4 sg13g2_inv_1 stages from the kit's typical Liberty, with each output edge."""
    lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    cell = block(lib.read_text(), "cell (sg13g2_inv_1)")
    pin = block(cell, "pin (A)")
    # the deck's loads are extracted A pins, which carry this wiring besides the gate
    wiring = wiring_ff(extracted() / "sg13g2_inv_1.spice", "A") * 1e-3
    capacitance = {edge: float(re.search(edge + r"_capacitance\s*:\s*([\d.e-]+)", pin).group(1)) + wiring
                   for edge in ("rise", "fall")}
    # a straight ramp spends 60 % of its time between 20 and 80 %, the Liberty's slew points
    slew, edge, stages = 0.6 * speed.EDGE_PS * 1e-3, first, []
    for _ in range(speed.GATES):
        edge = "fall" if edge == "rise" else "rise"
        load = (speed.LOADS + 1) * capacitance[edge]
        stages.append((edge, lookup(table(cell, f"cell_{edge}"), slew, load)))
        slew = lookup(table(cell, f"{edge}_transition"), slew, load)
    return stages


def simulated_stages_ns(folder, index):
    """Delays of the ten simulated kit inverter stages in one evaluation, with each output edge."""
    corner = bench.corner_by_name(TYPICAL)
    waves = speed.Waves.read(folder / "chains" / "waves.txt")
    t = speed.timing(corner.process, speed.STEP_PS)
    run_index = t.measured[index]
    level, half = t.levels[run_index], corner.vdd / 2
    start, stop = t.start(run_index), t.fall(run_index)
    when = waves.crossings("v(a_kit)", half, bool(level), start, stop)[0]
    stages = []
    for gate in range(1, speed.GATES + 1):
        high = speed.expected(level, gate)
        crossed = waves.crossings(f"v({speed.node('kit_inv', gate)})", half, bool(high), when, stop)[0]
        stages.append(("rise" if high else "fall", (crossed - when) * 1e9))
        when = crossed
    return stages


def test_kit_inverter_chain_against_the_kit_liberty(typical):
    # 20 % on the chain catches a doubled or halved chain and a stage more or less (10 %).
    # At FO4 the kit's inverter rises and falls within 2 % of each other in its Liberty, so
    # an exchanged edge cannot move the chain's figure. Each stage's output edge must still
    # follow the Liberty's order, and the rising and falling stages are summed apart.
    folder, results = typical
    for index, edge in enumerate(results["inv"].edges):
        expected = liberty_stages_ns("rise" if edge.level else "fall")
        assert edge.delay == pytest.approx(sum(d for _, d in expected) * 1e-9, rel=0.2)
        simulated = simulated_stages_ns(folder, index)
        assert [e for e, _ in simulated] == [e for e, _ in expected]
        sums = {kind: {e: sum(d for x, d in stages if x == e) for e in ("rise", "fall")}
                for kind, stages in (("liberty", expected), ("ngspice", simulated))}
        for e in ("rise", "fall"):
            assert sums["ngspice"][e] == pytest.approx(sums["liberty"][e], rel=0.2)


def one_gate_fall(folder):
    """CLK 50 % to Y 50 % of one ovtri_oplinv_1 at FO4, its A held high by a copy of itself.

    The driver also carries the gate's three twins, which switch with it and pull its output
    down through their gate-drain capacitance as they do in the chain.
    """
    corner = bench.corner_by_name(TYPICAL)
    models, osdi = bench.kit_files()
    netlist = extracted() / "ovtri_oplinv_1.spice"
    ports = speed.ports(netlist.read_text(), "ovtri_oplinv_1", str(netlist))
    t = speed.timing(corner.process, speed.STEP_PS)
    early, late = t.first - t.step, t.first + t.step
    lines = [
        "* one ovtri_oplinv_1 at FO4", *bench.header(corner, models), f".include {netlist.resolve()}",
        "Vss vss 0 0", "Vdd vdd 0 {vdd}",
        f"Vphi0 phi0 0 pwl(0 0 {early:.6g} 0 {early + t.edge:.6g} {{vdd}})",
        f"Vphi1 phi1 0 pwl(0 0 {t.first:.6g} 0 {t.first + t.edge:.6g} {{vdd}})",
        f"Vphi2 phi2 0 pwl(0 0 {late:.6g} 0 {late + t.edge:.6g} {{vdd}})",
        speed.instance("driver", "ovtri_oplinv_1", ports,
                       {"A": "vss", "CLK": "phi0", "Y": "a", "VDD": "vdd", "VSS": "vss"}),
        speed.instance("gate", "ovtri_oplinv_1", ports, {"A": "a", "CLK": "phi1", "Y": "y", "VDD": "vdd", "VSS": "vss"}),
        speed.instance("side", "ovtri_oplinv_1", ports,
                       {"A": "a", "CLK": "phi1", "Y": "side", "VDD": "vdd", "VSS": "vss"}, speed.LOADS),
        speed.instance("load", "ovtri_oplinv_1", ports,
                       {"A": "y", "CLK": "phi2", "Y": "load", "VDD": "vdd", "VSS": "vss"}, speed.LOADS + 1),
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t.first + 1e-9:.6g} 0 1p",
        "wrdata waves.txt v(phi1) v(y)", ".endc", ".end",
    ]
    log = bench.simulate("\n".join(lines) + "\n", folder, osdi)
    bench.check_log(log.read_text())
    waves = speed.Waves.read(folder / "waves.txt")
    clk = waves.crossings("v(phi1)", corner.vdd / 2, True, 0, t.first + 1e-9)
    out = waves.crossings("v(y)", corner.vdd / 2, False, 0, t.first + 1e-9)
    assert len(clk) == 1 and len(out) == 1
    return out[0] - clk[0]


def test_opl_inverter_chain_is_nine_steps_and_one_gate(typical):
    # A = 0 ends on gate 10, nine steps after phase 1. The part past the steps is held to one
    # FO4 fall within 20 %, which catches a doubled gate.
    folder, results = typical
    fall = one_gate_fall(folder / "one_gate")
    past_steps = results["inv"].slides - (speed.GATES - 1) * speed.STEP_PS * PS
    assert past_steps == pytest.approx(fall, rel=0.2)
