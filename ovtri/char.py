"""Characterise the ovtri cells from their extracted netlists at the signoff corners."""
import argparse
import itertools
import json
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ovtri import bench, cells as c, checks, edge as shaped, speed
from ovtri.bench import BenchError
from ovtri.liberty import DELAY_AT, SLEW_HIGH, SLEW_LOW, when
from ovtri.verilog import IDENTIFIER, TOKEN

START_S = 20e-12                   # quiet time before the first input edge
SETTLE_NS = {"tt": 0.4, "ss": 0.8, "ff": 0.3}    # window after the input edge, with no load
PER_PF_NS = {"tt": 40.0, "ss": 80.0, "ff": 30.0}  # and its growth with load
SCREEN_STEPS = 300                 # a screening window that chooses between side states holds this many steps
FIT_STEPS = 100                    # and one that only fits the sweep's windows this many
EDGE_STEPS = 3                     # an input edge's 20 to 80 % time holds at least this many PWL segments
SLEW_STEPS = 10                    # a predicted output slew holds at least this many internal steps
SETTLE_SLEWS = 4                   # a fitted window lasts this many predicted output slews past the edge
MARGIN_S = 50e-12                  # and this much more
SETTLED = 0.02                     # share of VDD from the rail at a window's end
TAIL_S = 1e-12                     # run past the last window
HANG_S = 1800                      # guards against a hung ngspice only; windows bound every run
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
COUNTS = {4: "four", 7: "seven"}
EXTRACTED = bench.ROOT / "build" / "extracted"
LEF = bench.ROOT / "build" / "lef"

# what each transient prints, each from an ngspice vector m_NAME, which no node name can shadow
MEASURES = ("delay", "slew", "supply", "load", "input", "end", "leak", "start")


class CharError(BenchError):
    pass


@dataclass(frozen=True)
class Grid:
    slews: tuple       # ns, 20 to 80 % of VDD
    loads: tuple       # pF


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str         # negative_unate or positive_unate
    states: tuple      # side states that sensitise the pin, each a tuple of (input, level)


# KIT GRID

def kit_indexes(corner, template, size):
    """index_1 and index_2 of one of the kit's templates at this corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / bench.KIT / KIT_LIBERTY.format(corner=corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"kit Liberty of corner {corner} not readable ({error})") from error
    match = re.search(rf"lu_table_template\s*\(\s*{template}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not match:
        raise CharError(f"{path} has no template {template}")
    indexes = {}
    for key, values in re.findall(r"(index_[12])\s*\(\s*\"([^\"]*)\"\s*\)", match.group(1)):
        try:
            indexes[key] = tuple(float(value) for value in values.split(","))
        except ValueError as error:
            raise CharError(f"{path}: garbled {key} in {template}") from error
    if set(indexes) != {"index_1", "index_2"}:
        raise CharError(f"{path}: template {template} lacks index_1 or index_2")
    found = indexes["index_1"], indexes["index_2"]
    for values in found:
        if len(values) != size or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
            raise CharError(f"{path}: template {template} is not {COUNTS[size]} rising positive values")
    return found


def kit_grid(corner):
    """Index grid of the kit's 7 by 7 delay template at this corner."""
    return Grid(*kit_indexes(corner, TEMPLATE, 7))


def constraint_grid(corner):
    """The kit's constraint grid: the constrained pin's 20 to 80 % times, then the related pin's, in ns."""
    return kit_indexes(corner, CONSTRAINT_TEMPLATE, 4)


# LOGIC

def evaluate(function, values):
    """Value 0 or 1 of a cell function in the project's notation (! & ^ |, parentheses)."""
    tokens = TOKEN.findall(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        if peek() is None:
            raise CharError(f"function '{function}' ends where an operand must be")
        token = take()
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            if peek() != ")":
                raise CharError(f"function '{function}' leaves a parenthesis open")
            take()
            return value
        if token in ("0", "1"):
            return int(token)
        if IDENTIFIER.fullmatch(token):
            if token not in values:
                raise CharError(f"function '{function}' names {token}, which has no value")
            return values[token]
        raise CharError(f"function '{function}' has '{token}' where an operand must be")

    def both():
        value = operand()
        while peek() == "&":
            take()
            value &= operand()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    result = either()
    if peek() is not None:
        raise CharError(f"function '{function}' has '{peek()}' after its end")
    return result


def input_states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def arcs(cell):
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        senses = set()
        states = []
        for side in input_states(others):
            low = evaluate(cell.function, {**side, pin: 0})
            high = evaluate(cell.function, {**side, pin: 1})
            if low != high:
                senses.add("positive_unate" if high else "negative_unate")
                states.append(tuple(sorted(side.items())))
        if len(senses) > 1:
            raise CharError(f"{cell.name}: pin {pin} is not unate, which ovtri.char does not handle")
        if states:
            found.append(Arc(pin, senses.pop(), tuple(states)))
    return found


# WINDOWS

@dataclass(frozen=True)
class Run:
    label: str
    state: tuple       # side state, as (input, level) pairs
    slew: float        # ns
    load: float        # pF
    edge: str          # of the input, rise or fall
    span: float        # s, window after the quiet start
    largest: float     # s, largest internal step

    @property
    def stop(self):
        return START_S + self.span


def rough_span(process, slew_ns, load_pf, waveform):
    """Window of an input edge that holds the slowest cell's output, for the screening runs."""
    return (waveform.length(slew_ns) + SETTLE_NS[process] + PER_PF_NS[process] * load_pf) * 1e-9


def fitted_span(slew_ns, load_pf, grid, slews, waveform):
    """Window of an input edge and the output slew that bounds it, from the screened output slews.

    slews holds the output slews at the least input slew with the most load, at the most input
    slew with the least load, and at the least input slew with the least load. The bound adds
    the last to the other two, each scaled by the point's load or input slew.
    """
    heavy, light, quick = slews
    bound = quick + heavy * load_pf / grid.loads[-1] + light * slew_ns / grid.slews[-1]
    return waveform.length(slew_ns) * 1e-9 + SETTLE_SLEWS * bound + MARGIN_S, bound


def largest_step(bound):
    return bound / SLEW_STEPS


def split(corners, step):
    """The same polyline with corners at most step apart.

    ngspice takes a time point at every corner of a PWL source, so the corners hold the input edge to its own
    step while the largest internal step follows the slower output.
    """
    found = [corners[0]]
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        parts = max(1, math.ceil((t1 - t0) / step * (1 - 1e-9)))
        found += [(t0 + (t1 - t0) * k / parts, v0 + (v1 - v0) * k / parts) for k in range(1, parts + 1)]
    return found


# DECKS

def preamble(cell, netlist, corner, models, title):
    return [f"* {title}", *bench.header(corner, models), f".include {Path(netlist).resolve()}",
            "Vdd vdd 0 {vdd}", "Vss vss 0 0"]


def instance_line(cell, cell_ports, nets):
    return speed.instance("dut", cell.name, cell_ports, nets)


def edge_source(waveform, run, vdd):
    start, end = (0.0, vdd) if run.edge == "rise" else (vdd, 0.0)
    edge = split(waveform.stretched(START_S, run.slew * 1e-9, start, end), run.slew * 1e-9 / EDGE_STEPS)
    corners = [(0.0, start), *edge]
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in corners) + " ]"


def arc_deck(cell, cell_ports, netlist, corner, models, arc, runs, waveform):
    """One transient per run, each from the operating point of its starting state."""
    side_pins = [pin for pin in cell.inputs if pin != arc.pin]
    nets = {pin: pin.lower() for pin in cell.inputs}
    nets.update({cell.output: "y", "VDD": "vdd", "VSS": "vss"})
    lines = preamble(cell, netlist, corner, models, f"{cell.name} {arc.pin} to {cell.output}, {corner.name}")
    lines += [f"Vin {arc.pin.lower()} 0 pwl(0 0 1 0)",
              *(f"V{pin.lower()} {pin.lower()} 0 0" for pin in side_pins),
              "Vl y yl 0",
              f"Cl yl 0 {1e-15:g}",
              instance_line(cell, cell_ports, nets),
              ".control",
              *run_lines(cell, corner, arc, runs, waveform),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_lines(cell, corner, arc, runs, waveform):
    """Control lines of the runs, for a deck or for ngspice's input once the deck has run."""
    side_pins = [pin for pin in cell.inputs if pin != arc.pin]
    vdd = corner.vdd
    lines = []
    for run in runs:
        out = output_edge(arc.sense, run.edge)
        low, high = (SLEW_LOW, SLEW_HIGH) if out == "rise" else (SLEW_HIGH, SLEW_LOW)
        stop = run.stop
        lines += [f"alter @vin[pwl] = {edge_source(waveform, run, vdd)}",
                  f"alter cl {run.load * 1e-12:.6g}"]
        lines += [f"alter v{pin.lower()} {dict(run.state)[pin] * vdd:g}" for pin in side_pins]
        # the run goes on a little past its window, so that measures at its end find a point
        lines += [
            f"tran {run.largest:.4g} {stop + TAIL_S:.6g}",
            f"meas tran m_delay trig v({arc.pin.lower()}) val={DELAY_AT * vdd:g} {run.edge}=1 "
            f"targ v(y) val={DELAY_AT * vdd:g} {out}=1",
            f"meas tran m_first when v(y)={low * vdd:g} {out}=1",
            f"meas tran m_last when v(y)={high * vdd:g} {out}=1",
            "let m_slew = m_last - m_first",
            f"meas tran m_supply integ i(vdd) from=0 to={stop:.6g}",
            f"meas tran m_load integ i(vl) from=0 to={stop:.6g}",
            f"meas tran m_input integ i(vin) from=0 to={stop:.6g}",
            f"meas tran m_end find v(y) at={stop:.6g}",
            f"meas tran m_leak find i(vdd) at={START_S / 2:.6g}",
            f"meas tran m_start find v(y) at={START_S / 2:.6g}",
        ]
        lines += [f'echo "{run.label}_{name} = $&m_{name}"' for name in MEASURES]
        lines.append("destroy all")
    return lines


def leakage_deck(cell, cell_ports, netlist, corner, models, states):
    nets = {pin: pin.lower() for pin in cell.inputs}
    nets.update({"VDD": "vdd", "VSS": "vss"})
    if cell.output:
        nets[cell.output] = "y"
    lines = preamble(cell, netlist, corner, models, f"{cell.name} leakage, {corner.name}")
    lines += [f"V{pin.lower()} {pin.lower()} 0 0" for pin in cell.inputs]
    lines += [instance_line(cell, cell_ports, nets), ".control"]
    for index, state in enumerate(states):
        lines += [f"alter v{pin.lower()} {level * corner.vdd:g}" for pin, level in state.items()]
        # power from every source, because at -40 C the gate leakage fed by high inputs exceeds the channels'
        sources = ["i(vdd)", *(f"i(v{pin.lower()})" for pin, level in state.items() if level)]
        lines += ["op", f"let p{index} = -({' + '.join(sources)}) * {corner.vdd:g}",
                  f'echo "leak{index}_p = $&p{index}"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# LOG

def printed(log, names):
    """Values of exactly the names expected, each printed once as a number."""
    return bench.figures(log, names, "measure", CharError)


def output_edge(sense, input_edge):
    if (sense == "positive_unate") == (input_edge == "rise"):
        return "rise"
    return "fall"


def point(values, run, corner, sense):
    """Delay, slew, energies and input charge of one run's edge, in SI units."""
    vdd = corner.vdd
    v = {name: values[f"{run.label}_{name}"] for name in MEASURES}
    out = output_edge(sense, run.edge)
    level = vdd if out == "rise" else 0.0
    if abs(v["end"] - level) > SETTLED * vdd:
        raise CharError(f"{run.label}: output is at {v['end']:.4g} V, not settled at the end of the window, "
                        "which is too short")
    if abs(v["start"] - (vdd - level)) > SETTLED * vdd:
        raise CharError(f"{run.label}: output starts at {v['start']:.4g} V, not at the other rail")
    if v["slew"] <= 0 or v["delay"] <= -1e-9:
        raise CharError(f"{run.label}: the edge gave slew {v['slew']:.4g} s and delay {v['delay']:.4g} s")
    return {
        "output": out,
        "delay": v["delay"],
        "slew": v["slew"],
        "supply": -v["supply"] * vdd,
        # the operating point that the run starts from has leakage alone in its supply current
        "leakage": -v["leak"] * vdd * run.stop,
        # the supply's energy for the load's charge, on the supply integral's own time points
        "load": v["load"] * vdd if out == "rise" else 0.0,
        # charge drawn from the input source, positive for either input edge
        "charge": -v["input"] if run.edge == "rise" else v["input"],
    }


def internal_energy(edge):
    """Supply energy of one edge less leakage over its window and the load's CV2 where it is charged."""
    return edge["supply"] - edge["leakage"] - edge["load"]


# CHOICE OF SIDE STATE

def slowest(screen):
    """Side states to sweep for one output edge: the slowest at each screening point.

    screen maps a state index to its delays at the screening points, in the same point order.
    """
    if not screen:
        raise CharError("no side state was screened")
    lengths = {len(delays) for delays in screen.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise CharError("side states were screened at different points")
    chosen = set()
    for position in range(lengths.pop()):
        chosen.add(max(screen, key=lambda state: (screen[state][position], -state)))
    return sorted(chosen)


# RUNS

def run_deck(text, run_dir, names, osdi):
    log = bench.simulate(text, run_dir, osdi, timeout=HANG_S)
    return logged(log.read_text(), names, log)


def logged(text, names, log):
    try:
        return printed(text, names)
    except BenchError as error:
        raise CharError(f"{error}, see {log}") from error


def point_names(label):
    return [f"{label}_{name}" for name in MEASURES]


def characterise_arc(cell, cell_ports, netlist, corner, grid, arc, run_dir, osdi, models, waveform):
    # screening: every sensitising state at the grid's corners; the third fits the windows only
    points = ((grid.slews[0], grid.loads[-1]), (grid.slews[-1], grid.loads[0]), (grid.slews[0], grid.loads[0]))
    placed = []
    for index, state in enumerate(arc.states):
        for position, (slew_ns, load_pf) in enumerate(points):
            span = rough_span(corner.process, slew_ns, load_pf, waveform)
            steps = SCREEN_STEPS if len(arc.states) > 1 and position < 2 else FIT_STEPS
            for edge in ("rise", "fall"):
                placed.append((index, position, Run(f"s{index}p{position}{edge[0]}", state, slew_ns, load_pf,
                                                    edge, span, span / steps)))
    screen_runs = [run for _, _, run in placed]
    screened = {}
    chosen = {}
    runs = []

    def sweep(log):
        """Control lines of the sweep, from the screening that the log holds."""
        values = logged(log, [n for run in screen_runs for n in point_names(run.label)], Path(run_dir) / "run.log")
        for index, position, run in placed:
            found = point(values, run, corner, arc.sense)
            screened[(index, position, found["output"])] = (run, found)
        for out in ("rise", "fall"):
            screen = {index: [screened[(index, position, out)][1]["delay"] for position in (0, 1)]
                      for index in range(len(arc.states))}
            chosen[out] = slowest(screen)

        # the chosen states over the whole grid, each output edge alone, windows fitted
        for out in ("rise", "fall"):
            for index in chosen[out]:
                edge = screened[(index, 0, out)][0].edge
                slews = [screened[(index, position, out)][1]["slew"] for position in range(len(points))]
                for i, slew_ns in enumerate(grid.slews):
                    for j, load_pf in enumerate(grid.loads):
                        span, bound = fitted_span(slew_ns, load_pf, grid, slews, waveform)
                        runs.append(Run(f"s{index}{out[0]}x{i}y{j}", arc.states[index], slew_ns, load_pf, edge,
                                        span, largest_step(bound)))
        return "\n".join(run_lines(cell, corner, arc, runs, waveform)) + "\n"

    # screening and sweep in one ngspice process, so that the models load once
    deck = arc_deck(cell, cell_ports, netlist, corner, models, arc, screen_runs, waveform)
    log = bench.converse(deck, run_dir, osdi, sweep, timeout=HANG_S)
    values = logged(log.read_text(), [n for run in runs for n in point_names(run.label)], log)
    measured = {run.label: point(values, run, corner, arc.sense) for run in runs}
    runs_by_label = {run.label: run for run in runs}

    tables = {out: {key: [[0.0] * len(grid.loads) for _ in grid.slews]
                    for key in ("delay", "slew", "energy", "state")} for out in ("rise", "fall")}
    for i in range(len(grid.slews)):
        for j in range(len(grid.loads)):
            for out in ("rise", "fall"):
                index = max(chosen[out], key=lambda state: (measured[f"s{state}{out[0]}x{i}y{j}"]["delay"], -state))
                edge = measured[f"s{index}{out[0]}x{i}y{j}"]
                tables[out]["delay"][i][j] = edge["delay"]
                tables[out]["slew"][i][j] = edge["slew"]
                tables[out]["energy"][i][j] = internal_energy(edge)
                tables[out]["state"][i][j] = index

    # pin capacitance: charge over swing, every swept run
    charges = {"rise": [], "fall": []}
    for label, edge in measured.items():
        charges[runs_by_label[label].edge].append(edge["charge"] / corner.vdd)
    for direction, found in charges.items():
        if min(found) <= 0:
            raise CharError(f"{cell.name} pin {arc.pin}: input charge of a {direction} edge is not positive")
    return {
        "pin": arc.pin,
        "sense": arc.sense,
        "screened": {out: [dict(arc.states[index]) for index in chosen[out]] for out in chosen},
        "states": [dict(state) for state in arc.states],
        "tables": tables,
        "capacitance": {direction: {"mean": sum(found) / len(found), "low": min(found), "high": max(found)}
                        for direction, found in charges.items()},
    }


def characterise_leakage(cell, cell_ports, netlist, corner, run_dir, osdi, models):
    states = input_states(cell.inputs)
    names = [f"leak{index}_p" for index in range(len(states))]
    values = run_deck(leakage_deck(cell, cell_ports, netlist, corner, models, states), run_dir, names, osdi)
    found = []
    for index, state in enumerate(states):
        power = values[f"leak{index}_p"]
        if power < 0:
            raise CharError(f"{cell.name}: leakage of state {when(state) or 'with no input'} is negative "
                            f"({power:.4g} W)")
        found.append({"state": state, "power": power})
    return found


def cell_area(name, lef_dir=LEF):
    if name in [cell.name for cell in c.kit()]:
        return kit_area(name)
    path = Path(lef_dir) / f"{name}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"LEF of {name} not readable ({error})") from error
    return size_area(text, path)


def kit_area(name):
    """Area of a kit cell from the SIZE of its macro in the kit's LEF."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / bench.KIT / KIT_LEF
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"kit LEF not readable ({error})") from error
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise CharError(f"{path} has no MACRO {name}")
    return size_area(match.group(1), f"{path} MACRO {name}")


def size_area(text, where):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise CharError(f"{where} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


# JOBS

def job(kind, cell_name, corner_name, pin, out, extracted):
    cell = c.described(cell_name)
    corner = bench.corner_by_name(corner_name)
    models, osdi = bench.kit_files()
    netlist = Path(extracted) / f"{cell.name}.spice"
    if not netlist.is_file():
        raise CharError(f"extracted netlist {netlist} not found; run `make extract`")
    cell_ports = speed.ports(netlist.read_text(), cell.name, netlist)
    run_dir = Path(out) / "runs" / corner_name / cell_name / {"arc": pin, "check": f"{pin}_check"}.get(kind, kind)
    if kind == "leakage":
        return characterise_leakage(cell, cell_ports, netlist, corner, run_dir, osdi, models)
    grid = kit_grid(corner_name)
    if kind == "check":
        return characterise_check(cell, cell_ports, netlist, corner, grid, pin, run_dir, osdi, models)
    found = [arc for arc in arcs(cell) if arc.pin == pin]
    if not found:
        raise CharError(f"{cell.name} has no arc from pin {pin}")
    arc = found[0]
    return characterise_arc(cell, cell_ports, netlist, corner, grid, arc, run_dir, osdi, models, shaped.read())


def characterise_check(cell, cell_ports, netlist, corner, grid, pin, run_dir, osdi, models):
    """The input check of a data pin against the clock, at the least load of the delay grid."""
    found = [arc for arc in arcs(cell) if arc.pin == pin]
    if not found:
        raise CharError(f"{cell.name} has no arc from pin {pin}")
    states = found[0].states
    if len(states) != 1:
        raise CharError(f"{cell.name} pin {pin}: {len(states)} side states sensitise it, and the input check "
                        "takes the one state of a pin")
    side = tuple((name, level) for name, level in states[0] if name != cell.clock)
    return checks.characterise(cell, cell_ports, netlist, corner, constraint_grid(corner.name), grid.loads[0],
                               pin, side, run_dir, osdi, models, shaped.read())


def data_pins(cell):
    """Inputs of an OPL cell that have a check against its clock."""
    return [pin for pin in cell.inputs if cell.clock and pin != cell.clock]


def timed_job(*entry):
    """A job's result and the CPU seconds of the ngspice runs it started."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = job(*entry)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def jobs(cell_names, corner_names):
    found = []
    for corner_name in corner_names:
        for name in cell_names:
            cell = c.described(name)
            found.append(("leakage", name, corner_name, ""))
            found += [("arc", name, corner_name, arc.pin) for arc in arcs(cell)]
            found += [("check", name, corner_name, pin) for pin in data_pins(cell)]
    # arcs and checks of wide cells first, so that the pool stays full at the end
    return sorted(found, key=lambda entry: (entry[0] == "leakage", -len(c.described(entry[1]).inputs)))


def characterise(cell_names, corner_names, out, extracted=EXTRACTED, lef_dir=LEF, workers=None, cpu=None):
    """Results by corner; cpu, a dict if given, gets the ngspice CPU seconds of each cell and of each kind of
    job (arc, check, leakage)."""
    out = Path(out)
    todo = jobs(cell_names, corner_names)
    # the cores this process may run on, which taskset and CI limits narrow
    workers = workers or len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {entry: pool.submit(timed_job, *entry, out, extracted) for entry in todo}
        done = {entry: future.result() for entry, future in futures.items()}
    results = {entry: result for entry, (result, _) in done.items()}
    if cpu is not None:
        for (kind, name, _, _), (_, seconds) in done.items():
            cpu[name] = cpu.get(name, 0.0) + seconds
            cpu[kind] = cpu.get(kind, 0.0) + seconds
    corners = {}
    for corner_name in corner_names:
        corner = bench.corner_by_name(corner_name)
        grid = kit_grid(corner_name)
        cells_out = []
        for name in cell_names:
            cell = c.described(name)
            cells_out.append({
                "name": name,
                "function": cell.function,
                "inputs": list(cell.inputs),
                "output": cell.output,
                "area": cell_area(name, lef_dir),
                "leakage": results[("leakage", name, corner_name, "")],
                "arcs": [results[("arc", name, corner_name, arc.pin)] for arc in arcs(cell)],
                "checks": [results[("check", name, corner_name, pin)] for pin in data_pins(cell)],
            })
        corners[corner_name] = {
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "grid": {"slews": list(grid.slews), "loads": list(grid.loads)},
            "constraint": [list(index) for index in constraint_grid(corner_name)],
            "cells": cells_out,
        }
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.char", description=__doc__)
    parser.add_argument("--cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--corners", nargs="*", help="default: every signoff corner")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--jobs", type=int, default=0, help="default: one worker per core")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the cell netlists")
    args = parser.parse_args(argv)
    try:
        names = args.cells or [cell.name for cell in c.library()]
        corner_names = args.corners or list(bench.corners())
        began = time.monotonic()
        cpu = {}
        found = characterise(names, corner_names, args.out, args.extracted, workers=args.jobs or None, cpu=cpu)
    except (BenchError, c.DescriptionError) as error:
        print(f"ovtri.char: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner_name, data in found.items():
        (out / f"{corner_name}.json").write_text(json.dumps(data, indent=1) + "\n")
    print(f"ovtri.char: {len(names)} cells at {len(corner_names)} corners in "
          f"{time.monotonic() - began:.0f} s, results in {out}")
    kinds = {kind: cpu.pop(kind) for kind in ("arc", "check", "leakage") if kind in cpu}
    print("ovtri.char: ngspice CPU s by cell, all corners: "
          + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items())
          + f", {sum(cpu.values()):.1f} in all")
    print("ovtri.char: ngspice CPU s by kind of job: "
          + ", ".join(f"{kind} {seconds:.1f}" for kind, seconds in kinds.items()))
    for corner_name, data in found.items():
        rows, columns = data["constraint"]
        for cell in data["cells"]:
            if cell["checks"]:
                pin, value = checks.worst(cell["checks"], 1, 1)
                print(f"ovtri.char: {cell['name']} at {corner_name}: latest input check {pin}, {value * 1e12:.1f} ps "
                      f"at {rows[1]} ns and {columns[1]} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
