"""The OPL input checks: how late each data input of an OPL cell may fall after its clock rises."""
from dataclasses import dataclass
from pathlib import Path

from ovtri import bench, speed
from ovtri.bench import BenchError

TYPE = "non_seq_setup_rising"
FLOOR = 0.7                # share of VDD that the held-high output must keep
TRIES = 4                  # transients a grid point
QUIET_S = 20e-12           # before the first edge
SETTLE_S = {"tt": 0.2e-9, "ss": 0.4e-9, "ff": 0.15e-9}    # for the output to fall or recover
OFF = 0.9                  # share of its swing past which a falling input no longer lets the output fall
STEPS = 150                # largest internal step, as a share of the window
GUARD_S = 3e-12            # the check is stated this much earlier than the boundary found
TOUCH_S = 1e-15            # a try this close to the window's end is at it

# The first guess puts the input's 50 % point LEAD of its 20 to 80 % time after the held output, with the input
# high, would reach the floor. The sag's knee is about KNEE of the slower edge's 20 to 80 % time wide, plus
# KNEE_S, and the output falls by SAG of VDD across it; a step that has not yet bracketed the boundary moves
# between LEAST and MOST knee widths.
LEAD = 0.05
KNEE = 0.15
KNEE_S = 10e-12
SAG = 0.4
LEAST, MOST = 0.25, 1.0
FLATTEST = 0.25            # share of the first guess's slope below which a measured slope is not taken


class CheckError(BenchError):
    pass


@dataclass(frozen=True)
class Window:
    early: float           # s, input 50 % after CLK 50 %: the input is low before CLK starts to rise
    late: float            # s: the input starts to fall after CLK is high and the output has settled


@dataclass(frozen=True)
class Found:
    delay: float           # s, the latest input fall after CLK's rise that keeps the floor
    bracket: float         # s, between the latest kept and the earliest sagged delay tried
    tried: tuple           # (delay, lowest held output as a share of VDD), in the order run


# SEARCH

def window(slew_in, slew_clock, waveform, process):
    """The delays that the search may try, in s, for 20 to 80 % times in ns."""
    head_in, length_in = waveform.middle(slew_in) * 1e-9, waveform.length(slew_in) * 1e-9
    head_clock, length_clock = waveform.middle(slew_clock) * 1e-9, waveform.length(slew_clock) * 1e-9
    return Window(-(head_clock + length_in - head_in) - QUIET_S,
                  length_clock - head_clock + head_in + SETTLE_S[process])


def knee(slew_in, slew_clock):
    return KNEE * max(slew_in, slew_clock) * 1e-9 + KNEE_S


def boundary(tried, floor=FLOOR):
    """The delay at which the lowest held output crosses floor, between the latest kept and the earliest
    sagged delay tried, and that bracket's width; None where the tries do not bracket it."""
    sagged = [pair for pair in tried if pair[1] < floor]
    if not sagged:
        return None
    late = min(sagged)
    kept = [pair for pair in tried if pair[1] >= floor and pair[0] < late[0]]
    if not kept:
        return None
    early = max(kept)
    share = (early[1] - floor) / (early[1] - late[1])
    return early[0] + share * (late[0] - early[0]), late[0] - early[0]


def search(probe, guess, width, span, tries=TRIES, floor=FLOOR):
    """Latest delay that keeps the lowest held output at floor, from at most tries calls of probe(delay).

    The first try is at guess. Until two tries bracket the boundary each step follows the slope of the last
    two (a fall of SAG across width at first), at least LEAST and at most MOST widths long and never past the
    window span. Once bracketed, each try interpolates linearly within the tightest bracket.
    """
    slope = -SAG / width
    tried = []
    delay = min(max(guess, span.early), span.late)
    while True:
        tried.append((delay, probe(delay)))
        found = boundary(tried, floor)
        if len(tried) == tries:
            break
        if found:
            delay = found[0]
            continue
        last, level = tried[-1]
        if len(tried) > 1:
            before, was = tried[-2]
            slope = min((level - was) / (last - before), FLATTEST * -SAG / width) if last != before else slope
        step = (floor - level) / slope
        step = max(min(abs(step), MOST * width), LEAST * width)
        edge = span.late if level >= floor else span.early
        if abs(last - edge) < TOUCH_S:
            break
        delay = min(last + step, edge) if level >= floor else max(last - step, edge)
    if found is None:
        kept = all(level >= floor for _, level in tried)
        far = max(tried) if kept else min(tried)
        end = (span.late if kept else span.early)
        where = "the window's end" if abs(far[0] - end) < TOUCH_S else f"{far[0] * 1e12:.1f} ps"
        if kept:
            raise CheckError(f"every delay tried kept the floor, up to {where} ({len(tried)} tries)")
        raise CheckError(f"no delay tried kept the floor, down to {where} ({len(tried)} tries)")
    return Found(found[0], found[1], tuple(tried))


def worst(checks, row, column):
    """The pin whose check is the largest at one grid point, and that value."""
    if not checks:
        raise CheckError("no check to choose from")
    chosen = max(checks, key=lambda check: (check["values"][row][column], check["pin"]))
    return chosen["pin"], chosen["values"][row][column]


# BENCH

def deck(cell, cell_ports, netlist, corner, models, pin, side, load):
    """The cell with CLK low and the data input high, its other inputs at their levels; edges come later."""
    nets = {name: name.lower() for name in cell.inputs}
    nets.update({cell.output: "y", "VDD": "vdd", "VSS": "vss"})
    vdd = corner.vdd
    lines = [f"* {cell.name} {pin} against {cell.clock}, {corner.name}", *bench.header(corner, models),
             f".include {Path(netlist).resolve()}", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vclk {cell.clock.lower()} 0 pwl(0 0 1 0)",
             f"Vin {pin.lower()} 0 pwl(0 {vdd:g} 1 {vdd:g})",
             *(f"V{name.lower()} {name.lower()} 0 {level * vdd:g}" for name, level in side),
             f"Cl y 0 {load * 1e-12:g}",
             speed.instance("dut", cell.name, cell_ports, nets),
             ".end"]
    return "\n".join(lines) + "\n"


def pwl(corners):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in corners) + " ]"


class Bench:
    """Transients of one input against CLK in one ngspice session."""

    def __init__(self, session, corner, waveform, where):
        self.session = session
        self.corner = corner
        self.waveform = waveform
        self.where = where

    def edges(self, slew_in, slew_clock, delay):
        """Start of CLK's rise, its 50 % point and the end of the window, in s."""
        shape = self.waveform
        clock_start = QUIET_S + shape.length(slew_in) * 1e-9 + 2 * QUIET_S
        clock_middle = clock_start + shape.middle(slew_clock) * 1e-9
        in_start = clock_middle + delay - shape.middle(slew_in) * 1e-9
        if in_start < QUIET_S:
            raise CheckError(f"{self.where}: the input's edge would start at {in_start * 1e12:.1f} ps, "
                             "before the quiet start")
        stop = max(in_start + shape.at(OFF, slew_in) * 1e-9, clock_middle) + SETTLE_S[self.corner.process]
        return clock_start, clock_middle, in_start, stop

    def run(self, slew_in, slew_clock, delay, crossing=False):
        """Lowest output after CLK starts to rise, as a share of VDD, and with crossing the time after CLK's
        50 % point at which it first falls through the floor (None where it does not)."""
        vdd = self.corner.vdd
        clock_start, clock_middle, in_start, stop = self.edges(slew_in, slew_clock, delay)
        clock = [(0.0, 0.0), *self.waveform.stretched(clock_start, slew_clock * 1e-9, 0.0, vdd)]
        data = [(0.0, vdd), *self.waveform.stretched(in_start, slew_in * 1e-9, vdd, 0.0)]
        step = stop / STEPS
        reply = self.session.send([
            f"alter @vclk[pwl] = {pwl(clock)}",
            f"alter @vin[pwl] = {pwl(data)}",
            f"tran {step:.4g} {stop:.6g}",
            f"meas tran m_low min v(y) from={clock_start:.6g} to={stop:.6g}",
            'echo "low = $&m_low"'])
        low = self.figure(reply, "low") / vdd
        passed = None
        if crossing and low < FLOOR:
            reply = self.session.send([f"meas tran m_cross when v(y)={FLOOR * vdd:g} fall=1 from={clock_start:.6g}",
                                       'echo "cross = $&m_cross"'])
            passed = self.figure(reply, "cross") - clock_middle
        self.session.send(["destroy all"])
        return low, passed

    def figure(self, reply, name):
        try:
            return bench.figures(reply, [name], "measure", CheckError)[name]
        except BenchError as error:
            raise CheckError(f"{self.where}: {error}, see {self.session.log_path}") from None


def characterise(cell, cell_ports, netlist, corner, grid, load, pin, side, run_dir, osdi, models, waveform):
    """The check of one data input at every grid point: values in s (setup, negative where the input may
    fall after CLK rises), rows by the input's 20 to 80 % time and columns by CLK's (grid.slews, grid.loads
    of the kit's constraint template, in ns)."""
    rows, columns = grid
    text = deck(cell, cell_ports, netlist, corner, models, pin, side, load)
    values = [[None] * len(columns) for _ in rows]
    points = [[None] * len(columns) for _ in rows]
    with bench.Session(text, run_dir, osdi) as session:
        for column, slew_clock in enumerate(columns):
            first = Bench(session, corner, waveform, f"{cell.name} {pin} {corner.name} at {rows[0]} ns, {slew_clock} ns")
            span = window(rows[0], slew_clock, waveform, corner.process)
            # the output's fall with the input still high gives every row its first guess
            low, passed = first.run(rows[0], slew_clock, span.late, crossing=True)
            if low >= FLOOR:
                raise CheckError(f"{first.where}: every delay keeps the floor, the window's end included "
                                 f"(lowest {low:.3f} VDD)")
            _, clock_middle, in_start, _ = first.edges(rows[0], slew_clock, span.late)
            if clock_middle + passed >= in_start:
                raise CheckError(f"{first.where}: the output reaches the floor only after the input starts to "
                                 "fall at the window's end, so the window is too short")
            for row, slew_in in enumerate(rows):
                where = f"{cell.name} {pin} {corner.name} at {slew_in} ns, {slew_clock} ns"
                probe = Bench(session, corner, waveform, where)
                span = window(slew_in, slew_clock, waveform, corner.process)
                tries = TRIES - 1 if row == 0 else TRIES
                try:
                    found = search(lambda delay: probe.run(slew_in, slew_clock, delay)[0],
                                   passed + LEAD * slew_in * 1e-9, knee(slew_in, slew_clock), span, tries)
                except CheckError as error:
                    raise CheckError(f"{where}: {error}") from None
                tried = ((span.late, low), *found.tried) if row == 0 else found.tried
                # the guard covers the interpolation and the search's internal step
                values[row][column] = GUARD_S - found.delay
                points[row][column] = {"boundary": found.delay, "bracket": found.bracket,
                                       "tried": [list(pair) for pair in tried]}
    return {"pin": pin, "related": cell.clock, "type": TYPE, "edge": "fall", "state": dict(side),
            "load": load, "values": values, "points": points}
