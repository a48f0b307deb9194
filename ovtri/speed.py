"""FO4 chain speed bench: OPL chains on ideal clock phases against chains of kit cells."""
import argparse
import math
import os
import platform
import subprocess
import sys
import time
from bisect import bisect_left, bisect_right
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ovtri import bench
from ovtri.bench import BenchError

STEP_PS = 45               # CI phase step: the sweep's largest 0.7 VDD step of any chain at ss
EDGE_PS = 20               # 0 to 100 % ramp of every phase edge and of the kit chains' input
GATES = 10
LOADS = 3                  # copies of each gate on its own output, besides the next gate
FIRST_PS = 100             # quiet start before the first evaluation
PRINT_PS = 5               # transient step, also the largest internal step
LEVELS = (1, 0)            # input of gate 1 in the measured evaluations
WARM = (0,)                # input of gate 1 in the unmeasured evaluations that run first
SWEEP_STEP_PS = 5
SWEEP_LAST_PS = 70         # the cells before the order study held 0.7 VDD at ss only from 60 to 65 ps
FLOORS = (0.7, 0.5)        # own design floor and the specification's floor
RECOVERED = 0.9            # share of VDD that a sagged held output must regain
SETTLED = 0.1              # distance from its rail, as a share of VDD, at the window's end
ROUNDING = 1e-15           # s, slack at the ends of the waveform file
HANG_S = 3600              # guards against a hung ngspice only; windows bound every run

# Window budgets per gate and per precharge. The gate budget holds the kit NOR3
# chain, the slowest, at any step with a third to spare, and an output that has
# not settled at the window's end fails the run, so a short budget cannot pass.
GATE_PS = {"tt": 230, "ss": 360, "ff": 150}
PRECHARGE_PS = {"tt": 300, "ss": 450, "ff": 250}

EXTRACTED = bench.ROOT / "build" / "extracted"


@dataclass(frozen=True)
class Chain:
    name: str
    opl: str
    kit: str
    sides: tuple = ()      # side inputs held at their non-controlling level, as (port, share of VDD)


CHAINS = (
    Chain("inv", "ovtri_oplinv_1", "sg13g2_inv_1"),
    Chain("nor3", "ovtri_oplnor3_1", "sg13g2_nor3_1", (("B", 0), ("C", 0))),
)


def cells(chains=CHAINS):
    return [cell for chain in chains for cell in (chain.opl, chain.kit)]


def node(chain, gate):
    return f"{chain}_y{gate}"


def supply(chain):
    return f"vdd_{chain}"


def expected(level, gate):
    """Logic value of gate's output in an inverting chain whose first input is level."""
    return level ^ (gate % 2)


# TIMING

@dataclass(frozen=True)
class Timing:
    step: float            # phase step, s
    edge: float
    first: float           # start of phase 1's first rising ramp
    evaluation: float      # from phase 1's rising ramp to the common falling ramp
    precharge: float       # from the falling ramp to the next evaluation
    levels: tuple = LEVELS  # input of gate 1 in every evaluation of the run
    warm: int = 0          # leading evaluations that are run and not measured

    @property
    def period(self):
        return self.evaluation + self.precharge

    @property
    def measured(self):
        return range(self.warm, len(self.levels))

    @property
    def stop(self):
        return self.end(len(self.levels) - 1)

    def start(self, index):
        return self.first + index * self.period

    def fall(self, index):
        return self.start(index) + self.evaluation

    def end(self, index):
        return self.start(index) + self.period

    def rise(self, phase, index):
        return self.start(index) + (phase - 1) * self.step


def timing(process, step_ps, levels=LEVELS, warm=WARM):
    """Windows of a run whose unmeasured evaluations warm come before the measured levels.

    The operating point leaves every foot node near VDD, far above where a real precharge
    leaves it, so a first evaluation straight after it sags further than any later one.
    """
    if process not in GATE_PS:
        raise BenchError(f"no window budget for process '{process}'")
    if step_ps < 0:
        raise BenchError(f"phase step {step_ps} ps is negative")
    if not levels:
        raise BenchError("a run measures at least one evaluation")
    if any(level not in (0, 1) for level in (*warm, *levels)):
        raise BenchError(f"input levels {tuple(warm) + tuple(levels)} are not all 0 or 1")
    # the loads of the last gate sit on one phase more than the chain
    evaluation = GATES * step_ps + EDGE_PS + GATES * GATE_PS[process]
    return Timing(step_ps * 1e-12, EDGE_PS * 1e-12, FIRST_PS * 1e-12,
                  evaluation * 1e-12, PRECHARGE_PS[process] * 1e-12, tuple(warm) + tuple(levels), len(warm))


# DECK

def ports(text, cell, where):
    found = None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if found is not None:
                raise BenchError(f"{where}: {cell} is defined twice")
            found = [word for word in words[2:] if "=" not in word]
    if found is None:
        raise BenchError(f"{where}: no .subckt {cell}")
    return found


def instance(name, cell, cell_ports, nets, multiplier=1):
    missing = [port for port in cell_ports if port not in nets]
    if missing:
        raise BenchError(f"{cell} has port {', '.join(missing)} that the speed bench cannot drive")
    unused = [port for port in nets if port not in cell_ports]
    if unused:
        raise BenchError(f"{cell} has no port {', '.join(unused)}")
    line = f"X{name} " + " ".join(nets[port] for port in cell_ports) + f" {cell}"
    return line + (f" m={multiplier}" if multiplier != 1 else "")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def level_points(levels, changes, edge):
    """Points of a source that moves to levels[i] at changes[i]."""
    points = [(0.0, f"{{{levels[0]}*vdd}}")]
    for level, before, change in zip(levels[1:], levels, changes):
        points += [(change, f"{{{before}*vdd}}"), (change + edge, f"{{{level}*vdd}}")]
    return points


def phase_points(t, phase):
    points = [(0.0, 0)]
    for index in range(len(t.levels)):
        rise, fall = t.rise(phase, index), t.fall(index)
        points += [(rise, 0), (rise + t.edge, "{vdd}"), (fall, "{vdd}"), (fall + t.edge, 0)]
    return points


def chain_lines(chain, cell, cell_ports, first_input, clocked, label):
    lines = [f"* {label}", f"V{supply(label)} {supply(label)} 0 {{vdd}}"]
    sides = {port: ("high" if share else "low") for port, share in chain.sides}
    for gate in range(1, GATES + 1):
        driver = first_input if gate == 1 else node(label, gate - 1)
        nets = {"A": driver, "Y": node(label, gate), "VDD": supply(label), "VSS": "vss", **sides}
        loads = {"A": node(label, gate), "Y": f"{label}_l{gate}", "VDD": "vload", "VSS": "vss", **sides}
        if clocked:
            nets["CLK"] = f"phi{gate}"
            loads["CLK"] = f"phi{gate + 1}"
        # the last gate's fourth load stands in for the next gate
        copies = LOADS + 1 if gate == GATES else LOADS
        lines.append(instance(f"{label}{gate}", cell, cell_ports, nets))
        lines.append(instance(f"{label}{gate}l", cell, cell_ports, loads, copies))
    return lines


def vectors(chains=CHAINS):
    names = ["v(high)", "v(phi1)", "v(a_opl)", "v(a_kit)"]
    for label in labels(chains):
        names += [f"v({node(label, gate)})" for gate in range(1, GATES + 1)]
        names.append(f"i(v{supply(label)})")
    return names


def labels(chains=CHAINS):
    return [label for chain in chains for label in (chain.name, f"kit_{chain.name}")]


def deck(t, head, netlist_text, where, title, made_by, chains=CHAINS):
    lines = [f"* {title}", f"* generated by {made_by}", *head]
    lines += ["Vss vss 0 0", "Vload vload 0 {vdd}", "Vlow low 0 0", "Vhigh high 0 {vdd}"]

    # phases, one more than the chain for the last gate's loads
    for phase in range(1, GATES + 2):
        lines.append(f"Vphi{phase} phi{phase} 0 {pwl(phase_points(t, phase))}")

    # the OPL input moves in mid-precharge and the kit input with phase 1
    middles = [t.fall(index) + t.edge + (t.precharge - t.edge) / 2 for index in range(len(t.levels) - 1)]
    lines.append(f"Va_opl a_opl 0 {pwl(level_points(t.levels, middles, t.edge))}")
    kit_levels = (1 - t.levels[0],) + t.levels
    starts = [t.start(index) for index in range(len(t.levels))]
    lines.append(f"Va_kit a_kit 0 {pwl(level_points(kit_levels, starts, t.edge))}")

    for chain in chains:
        opl_ports = ports(netlist_text, chain.opl, where)
        kit_ports = ports(netlist_text, chain.kit, where)
        lines += chain_lines(chain, chain.opl, opl_ports, "a_opl", True, chain.name)
        lines += chain_lines(chain, chain.kit, kit_ports, "a_kit", False, f"kit_{chain.name}")

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {PRINT_PS}p {t.stop:.6g} 0 {PRINT_PS}p",
        "wrdata waves.txt " + " ".join(vectors(chains)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORMS

class Waves:
    def __init__(self, names, rows, where):
        self.where = where
        self.time = [row[0] for row in rows]
        self.columns = {name: [row[i] for row in rows] for i, name in enumerate(names)}

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"no waveform file {path}")
        lines = path.read_text().splitlines()
        if not lines:
            raise BenchError(f"waveform file {path} is empty")
        names = lines[0].split()
        if not names or names[0] != "time":
            raise BenchError(f"{path}: the first line does not name the columns")
        if len(set(names)) != len(names):
            raise BenchError(f"{path}: a column is named twice")
        rows = []
        for number, line in enumerate(lines[1:], 2):
            words = line.split()
            try:
                row = [float(word) for word in words]
            except ValueError:
                row = []
            if len(row) != len(names) or not all(math.isfinite(value) for value in row):
                raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
            if rows and row[0] < rows[-1][0]:
                raise BenchError(f"{path}:{number}: time runs backwards")
            rows.append(row)
        if len(rows) < 2:
            raise BenchError(f"{path} holds fewer than two points")
        return cls(names, rows, str(path))

    def column(self, name):
        if name not in self.columns:
            raise BenchError(f"{self.where} has no column {name}")
        return self.columns[name]

    def covers(self, start, stop):
        # ngspice prints time to eight digits, so the ends may miss by a rounding
        if start < self.time[0] - ROUNDING or stop > self.time[-1] + ROUNDING:
            raise BenchError(f"{self.where} runs from {self.time[0]:.4g} s to {self.time[-1]:.4g} s, "
                             f"not over {start:.4g} s to {stop:.4g} s")

    def value(self, name, when):
        values = self.column(name)
        self.covers(when, when)
        i = bisect_right(self.time, when)
        if i == 0:
            return values[0]
        if i == len(self.time):
            return values[-1]
        t0, t1 = self.time[i - 1], self.time[i]
        if t1 == t0:
            return values[i]
        return values[i - 1] + (values[i] - values[i - 1]) * (when - t0) / (t1 - t0)

    def segment(self, name, start, stop):
        values = self.column(name)
        self.covers(start, stop)
        lo, hi = bisect_right(self.time, start), bisect_left(self.time, stop)
        times = [start] + self.time[lo:hi] + [stop]
        return times, [self.value(name, start)] + values[lo:hi] + [self.value(name, stop)]

    def crossings(self, name, level, rising, start, stop):
        times, values = self.segment(name, start, stop)
        found = []
        for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
            if (v0 < level <= v1) if rising else (v0 > level >= v1):
                found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        return found

    def least(self, name, start, stop):
        return min(self.segment(name, start, stop)[1])

    def integral(self, name, start, stop):
        times, values = self.segment(name, start, stop)
        return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


# MEASUREMENT

@dataclass(frozen=True)
class Evaluation:
    level: int
    slides: float          # s, phase 1's 50 % point to the last full transition's
    settled: float         # s, also until every sagged held output regains RECOVERED
    held_min: float        # least held-high output over its glitch window, share of VDD
    energy: float          # J from the chain's own supply over the evaluation and its precharge


@dataclass(frozen=True)
class Edge:
    level: int
    delay: float           # s, input 50 % to the last gate's 50 %
    energy: float


def supply_energy(waves, label, vdd, start, stop):
    return -vdd * waves.integral(f"i(v{supply(label)})", start, stop)


def measure_opl(waves, t, label, vdd, index):
    level = t.levels[index]
    start, fall, end = t.start(index), t.fall(index), t.end(index)
    half = vdd / 2
    phase = waves.crossings("v(phi1)", half, True, start, fall)
    if not phase:
        raise BenchError(f"phase 1 never rises in evaluation {index + 1}")
    origin = phase[0]

    falls, held = {}, {}
    for gate in range(1, GATES + 1):
        name = f"v({node(label, gate)})"
        if expected(level, gate):
            held[gate] = name
            continue
        crossed = waves.crossings(name, half, False, start, fall)
        if not crossed:
            raise BenchError(f"{label} gate {gate} never falls in evaluation {index + 1} (A = {level})")
        left = waves.value(name, fall)
        if left > SETTLED * vdd:
            raise BenchError(f"{label} gate {gate} is at {left / vdd:.2f} VDD when CLK falls in evaluation "
                             f"{index + 1}, so the window is too short")
        falls[gate] = crossed[0]
    if not falls:
        raise BenchError(f"{label} has no full transition in evaluation {index + 1}")
    last = falls[max(falls)]

    settled, held_min = last, 1.0
    for gate, name in held.items():
        window = t.rise(gate, index)
        least = waves.least(name, window, fall)
        held_min = min(held_min, least / vdd)
        if least >= RECOVERED * vdd:
            continue
        if waves.value(name, fall) < RECOVERED * vdd:
            raise BenchError(f"{label} gate {gate} sagged and has not regained {RECOVERED} VDD when CLK "
                             f"falls in evaluation {index + 1} (A = {level})")
        settled = max(settled, waves.crossings(name, RECOVERED * vdd, True, window, fall)[-1])

    for gate in range(1, GATES + 1):
        name = f"v({node(label, gate)})"
        if waves.value(name, end) < RECOVERED * vdd:
            raise BenchError(f"{label} gate {gate} is not precharged at the end of evaluation {index + 1}")
    energy = supply_energy(waves, label, vdd, start, end)
    return Evaluation(level, last - origin, settled - origin, held_min, energy)


def measure_kit(waves, t, label, vdd, index):
    level = t.levels[index]
    start, fall, end = t.start(index), t.fall(index), t.end(index)
    half = vdd / 2
    entered = waves.crossings("v(a_kit)", half, bool(level), start, fall)
    if not entered:
        raise BenchError(f"the kit input never {'rises' if level else 'falls'} in evaluation {index + 1}")
    when = entered[0]
    for gate in range(1, GATES + 1):
        name = f"v({node(label, gate)})"
        high = expected(level, gate)
        crossed = waves.crossings(name, half, bool(high), when, fall)
        if not crossed:
            raise BenchError(f"{label} gate {gate} never switches in evaluation {index + 1}")
        for moment in (fall, end):
            if abs(waves.value(name, moment) - high * vdd) > SETTLED * vdd:
                raise BenchError(f"{label} gate {gate} has not settled by the end of evaluation {index + 1}, "
                                 "so the window is too short")
        when = crossed[0]
    energy = supply_energy(waves, label, vdd, start, end)
    return Edge(level, when - entered[0], energy)


@dataclass(frozen=True)
class ChainResult:
    name: str
    evaluations: tuple
    edges: tuple

    @property
    def slides(self):
        return max(evaluation.slides for evaluation in self.evaluations)

    @property
    def settled(self):
        return max(evaluation.settled for evaluation in self.evaluations)

    @property
    def held_min(self):
        return min(evaluation.held_min for evaluation in self.evaluations)

    @property
    def energy(self):
        return sum(evaluation.energy for evaluation in self.evaluations) / len(self.evaluations)

    @property
    def kit_delay(self):
        return max(edge.delay for edge in self.edges)

    @property
    def kit_energy(self):
        return sum(edge.energy for edge in self.edges) / len(self.edges)

    @property
    def speedup(self):
        return self.kit_delay / self.settled

    def figures(self):
        name = self.name
        return {
            f"{name}_settled_ps": self.settled * 1e12,
            f"{name}_slides_ps": self.slides * 1e12,
            f"{name}_held_min_ratio": self.held_min,
            f"{name}_energy_fj": self.energy * 1e15,
            f"{name}_speedup": self.speedup,
            f"kit_{name}_delay_ps": self.kit_delay * 1e12,
            f"kit_{name}_energy_fj": self.kit_energy * 1e15,
        }


def measure(waves, t, vdd, chains=CHAINS):
    measured = waves.least("v(high)", 0, t.stop)
    if abs(measured - vdd) > 1e-3 * vdd or abs(waves.value("v(high)", t.stop) - vdd) > 1e-3 * vdd:
        raise BenchError(f"the deck ran at {measured:g} V, not at the corner's {vdd:g} V")
    results = []
    for chain in chains:
        evaluations = tuple(measure_opl(waves, t, chain.name, vdd, i) for i in t.measured)
        edges = tuple(measure_kit(waves, t, f"kit_{chain.name}", vdd, i) for i in t.measured)
        results.append(ChainResult(chain.name, evaluations, edges))
    return results


# RUNS

def command_line(args):
    return "python3 -m ovtri.speed " + " ".join(args)


def read_cells(extracted, chains=CHAINS):
    texts = []
    for cell in cells(chains):
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: `signoff extract signoff/ovtri.toml {cell}` writes it")
        texts.append(path.read_text())
    return "\n".join(texts)


def simulate(corner, step_ps, run_dir, head, netlist_text, where, made_by, ngspice="ngspice", chains=CHAINS,
             levels=LEVELS):
    t = timing(corner.process, step_ps, levels)
    _, osdi = bench.kit_files()
    title = f"ovtri FO4 chains at {corner.name}, phase step {step_ps:g} ps"
    text = deck(t, head, netlist_text, where, title, made_by, chains)
    log = bench.simulate(text, run_dir, osdi, ngspice, timeout=HANG_S)
    try:
        bench.check_log(log.read_text())
    except BenchError as error:
        raise BenchError(f"{error}, see {log}") from error
    return measure(Waves.read(Path(run_dir) / "waves.txt"), t, corner.vdd, chains)


def run(corner_name, step_ps, run_dir, extracted=EXTRACTED, made_by=None, ngspice="ngspice", chains=CHAINS,
        levels=LEVELS):
    corner = bench.corner_by_name(corner_name)
    models, _ = bench.kit_files()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist_text = read_cells(extracted, chains)
    netlist = run_dir / "cells.spice"
    netlist.write_text(f"* copied from {Path(extracted).resolve()} by ovtri.speed\n" + netlist_text)
    head = bench.header(corner, models) + [f".include {netlist.resolve()}"]
    made_by = made_by or command_line(["run", "--corner", corner_name, "--step", f"{step_ps:g}", "--run", str(run_dir)])
    return simulate(corner, step_ps, run_dir, head, netlist_text, str(netlist), made_by, ngspice, chains, levels)


ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
               "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def run_bench(environ=os.environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    try:
        corner = bench.Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"],
                              float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise BenchError(f"garbled corner in the environment ({error})") from error
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    head = [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    return simulate(corner, STEP_PS, environ["SIGNOFF_DIR"], head, netlist.read_text(), str(netlist),
                    command_line(["bench"]))


def figures(results):
    found = {}
    for result in results:
        found.update(result.figures())
    found["mean_speedup"] = sum(result.speedup for result in results) / len(results)
    return found


# SWEEP

@dataclass(frozen=True)
class Point:
    corner: str
    step: int
    results: tuple = ()
    error: str = ""


def sweep_point(task):
    corner, step, run_dir, extracted, made_by = task
    try:
        return Point(corner, step, tuple(run(corner, step, run_dir, extracted, made_by)))
    except BenchError as error:
        return Point(corner, step, error=str(error))


def least_step(points, corner, chain, floor):
    """Least step at which every held output of chain stays at or above floor."""
    holding = [(point.step, result) for point in points if point.corner == corner
               for result in point.results if result.name == chain and result.held_min >= floor]
    return min(holding, key=lambda pair: pair[0], default=None)


def ci_step(points, ss_corners):
    """Largest own-floor step of any chain at the ss corners."""
    steps = []
    for corner in ss_corners:
        for chain in CHAINS:
            picked = least_step(points, corner, chain.name, FLOORS[0])
            if picked is None:
                raise BenchError(f"{chain.name} at {corner}: no step of the sweep holds {FLOORS[0]} VDD")
            steps.append(picked[0])
    if not steps:
        raise BenchError("no ss corner in the sweep")
    return max(steps)


def pick_table(points, corners_run, floor):
    label = "own design floor" if floor == FLOORS[0] else "specification floor"
    lines = [f"### Least step holding {floor} VDD ({label})", "",
             "| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) "
             "| kit settled (ps) | speedup |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner in corners_run:
        for chain in CHAINS:
            picked = least_step(points, corner, chain.name, floor)
            if picked is None:
                misses.append(f"{chain.name} at {corner} holds {floor} VDD at no step of the sweep")
                lines.append(f"| {corner} | {chain.name} | none | | | | | | |")
                continue
            step, r = picked
            lines.append(f"| {corner} | {chain.name} | {step} | {r.settled * 1e12:.1f} | {r.slides * 1e12:.1f} | "
                         f"{r.held_min:.3f} | {r.energy * 1e15:.2f} | {r.kit_delay * 1e12:.1f} | {r.speedup:.2f} |")
    return lines + [""], misses


def every_step_table(points, corners_run):
    lines = ["### Every step", "",
             "| corner | chain | step (ps) | settled (ps) | slides' (ps) | lowest held (VDD) | energy (fJ) | speedup |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners_run:
        for chain in CHAINS:
            for point in sorted((p for p in points if p.corner == corner), key=lambda p: p.step):
                (r,) = [r for r in point.results if r.name == chain.name]
                lines.append(f"| {corner} | {chain.name} | {point.step} | {r.settled * 1e12:.1f} | "
                             f"{r.slides * 1e12:.1f} | {r.held_min:.3f} | {r.energy * 1e15:.2f} | {r.speedup:.2f} |")
    return lines + [""]


def provenance():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=bench.ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    day = time.strftime("%Y-%m-%d", time.gmtime())
    return f"commit {commit}, {day}, {platform.machine()} with {os.cpu_count()} cores"


def sweep_text(points, corners_run, ss_corners, made_by):
    """Markdown tables of the sweep, and what the sweep missed."""
    lines = [f"<!-- generated by {made_by} -->", ""]
    misses = []
    for floor in FLOORS:
        table, missed = pick_table(points, corners_run, floor)
        lines += table
        misses += missed
    lines += every_step_table(points, corners_run)
    try:
        step = ci_step(points, ss_corners)
        lines += [f"The CI step is {step} ps, the largest {FLOORS[0]} VDD step of any chain at "
                  f"{', '.join(ss_corners)}.", ""]
    except BenchError as error:
        step = None
        misses.append(str(error))
    return "\n".join(lines), step, misses


def sweep(jobs, out, extracted=EXTRACTED, corner_names=None, steps=range(0, SWEEP_LAST_PS + 1, SWEEP_STEP_PS)):
    table = bench.corners()
    corner_names = corner_names or list(table)
    for name in corner_names:
        bench.corner_by_name(name)
    ss_corners = [name for name in corner_names if table[name].process == "ss"]
    out = Path(out)
    made_by = command_line(["sweep", "--jobs", str(jobs), "--out", str(out), "--last", str(steps[-1]),
                            "--extracted", str(Path(extracted).resolve())]
                           + [word for name in corner_names for word in ("--corner", name)])
    made_by += f" ({provenance()})"
    tasks = [(corner, step, out / "runs" / corner / f"step_{step}", extracted, made_by)
             for corner in corner_names for step in steps]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(sweep_point, tasks))
    failed = [f"{p.corner} at {p.step} ps: {p.error}" for p in points if p.error]
    if failed:
        raise BenchError("runs of the sweep failed:\n  " + "\n  ".join(failed))
    text, step, misses = sweep_text(points, corner_names, ss_corners, made_by)
    out.mkdir(parents=True, exist_ok=True)
    (out / "speed_sweep.md").write_text(text)
    if misses:
        raise BenchError(f"the sweep in {out / 'speed_sweep.md'} misses a floor:\n  " + "\n  ".join(misses))
    return step


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovtri.speed", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="one corner under signoff, from the SIGNOFF_* environment")
    one = commands.add_parser("run", help="one corner at one step")
    one.add_argument("--corner", required=True)
    one.add_argument("--step", type=float, default=STEP_PS)
    one.add_argument("--run", required=True)
    one.add_argument("--extracted", default=str(EXTRACTED))
    many = commands.add_parser("sweep", help="every corner over the step range")
    many.add_argument("--jobs", type=int, required=True)
    many.add_argument("--out", required=True)
    many.add_argument("--corner", action="append")
    many.add_argument("--last", type=int, default=SWEEP_LAST_PS, help="last step in ps, from 0 in 5 ps steps")
    many.add_argument("--extracted", default=str(EXTRACTED))
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            found = figures(run_bench())
        elif args.command == "run":
            found = figures(run(args.corner, args.step, args.run, args.extracted))
        else:
            if args.jobs < 1 or args.last < 0:
                raise BenchError("--jobs must be at least 1 and --last at least 0")
            steps = range(0, args.last + 1, SWEEP_STEP_PS)
            step = sweep(args.jobs, args.out, args.extracted, args.corner, steps)
            print(f"ci_step_ps = {step}")
            return 0
    except BenchError as error:
        print(f"ovtri.speed: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
