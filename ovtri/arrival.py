"""Arrival of a block's last OPL outputs in ngspice, on ideal phases and the extracted cells."""
import argparse
import re
import sys
from pathlib import Path

from ovtri import bench
from ovtri import sdc
from ovtri import speed
from ovtri.bench import BenchError

CYCLES = 2                          # the first is a warm-up, the second is measured
FIRST_NS = speed.FIRST_PS / 1000    # quiet start before CLK first rises
LARGEST_STEP_PS = 1
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
PLAIN = re.compile(r"^[A-Za-z_]\w*$")


# TIMING

def check_timing(plan, step, transition, period):
    if not transition > 0:
        raise BenchError(f"phase transition {transition} ns is not above zero")
    try:
        sdc.check_clocking(plan, period, step, transition)
    except sdc.SdcError as error:
        raise BenchError(str(error)) from None


def cycle_start(index, period):
    """Start of CLK's rising ramp in cycle index, ns."""
    return FIRST_NS + index * period


def phase_points(rank, step, transition, period):
    """PWL points in seconds of the phase of rank; every phase falls at the half period."""
    edge = sdc.ramp(transition)
    points = [(0.0, 0)]
    for index in range(CYCLES):
        start = cycle_start(index, period)
        rise, fall = start + (rank - 1) * step, start + period / 2
        points += [(rise, 0), (rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, 0)]
    return [(time * 1e-9, value) for time, value in points]


# NETS

def nets_of(netlist):
    """Net of every pin of every simulated instance; an unconnected output gets its own net."""
    used = {net.lower() for net in [*netlist.inputs, *netlist.outputs, *netlist.drivers]}
    used |= {net.lower() for instance in netlist.instances for net in instance.pins.values()}
    found = {}
    for instance in netlist.instances:
        cell = instance.cell
        if not cell.inputs and not cell.output:
            continue
        for pin in ("VDD", "VSS"):
            if pin in instance.pins:
                raise BenchError(f"instance {instance.name} connects {pin} to net {instance.pins[pin]}: the deck "
                                 f"ties supply pins to its supplies")
        pins = {pin: instance.pins[pin] for pin in cell.inputs}
        if cell.output in instance.pins:
            pins[cell.output] = instance.pins[cell.output]
        else:
            own = f"{instance.name}_{cell.output}_open"
            if own.lower() in used:
                raise BenchError(f"the net {own} made for the unconnected {instance.name}/{cell.output} is a net "
                                 f"of the netlist")
            used.add(own.lower())
            pins[cell.output] = own
        found[instance.name] = pins | SUPPLIES
    return found


def check_names(netlist, nets):
    """SPICE reads every name in lower case, so names that differ only in case would merge."""
    wired = [*netlist.inputs, *netlist.outputs,
             *(net for pins in nets.values() for pin, net in pins.items() if pin not in SUPPLIES)]
    for kind, names in (("net", wired), ("instance", list(nets))):
        taken = {}
        for name in names:
            if not PLAIN.match(name):
                raise BenchError(f"{kind} {name} is not a plain name, which the deck cannot write")
            other = taken.setdefault(name.lower(), name)
            if other != name:
                raise BenchError(f"{kind}s {other} and {name} differ only in case, which SPICE does not tell apart")
    for name in wired:
        if name.lower() in SUPPLIES.values():
            raise BenchError(f"net {name} has the name of a supply of the deck")


def held_levels(netlist, plan, levels):
    for port in levels:
        if port in plan.phases:
            raise BenchError(f"a level is given for {port}, which is a phase")
        if port not in netlist.inputs:
            raise BenchError(f"a level is given for {port}, which is not an input port of {netlist.top}")
    held = {}
    for port in netlist.inputs:
        if port in plan.phases:
            continue
        if port not in levels:
            raise BenchError(f"input port {port} has no level: give it 0 or 1")
        if levels[port] not in (0, 1):
            raise BenchError(f"level {levels[port]!r} of input port {port} is not 0 or 1")
        held[port] = int(levels[port])
    return held


def measured_nets(plan, nets):
    found = [net if net is not None else nets[name][plan.netlist.instance(name).cell.output]
             for name, net in plan.last()]
    if not found:
        raise BenchError(f"no OPL cell of {plan.netlist.top} is on a phase, so no output is timed")
    return found


# DECK

def cell_ports(netlist, extracted):
    """Ports in .subckt order of each simulated cell, and the netlist that defines it."""
    found = {}
    for instance in netlist.instances:
        cell = instance.cell
        if cell.name in found or (not cell.inputs and not cell.output):
            continue
        path = Path(extracted) / f"{cell.name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: `signoff extract signoff/ovtri.toml {cell.name}` writes it")
        ports = speed.ports(path.read_text(), cell.name, str(path))
        wanted = {*cell.inputs, cell.output, *SUPPLIES}
        if set(ports) != wanted:
            raise BenchError(f"{path}: {cell.name} has ports {' '.join(ports)}, not the pins "
                             f"{' '.join(sorted(wanted))} of its description")
        found[cell.name] = (ports, path.resolve())
    return found


def wire_lines(wires, nets):
    """A grounded capacitor for each net's wire, in farads."""
    known = {net for pins in nets.values() for pin, net in pins.items() if pin not in SUPPLIES}
    lines = []
    for net, farads in sorted((wires or {}).items()):
        if net not in known:
            raise BenchError(f"wire capacitance is given for {net}, which no simulated pin is on")
        if not farads >= 0:
            raise BenchError(f"wire capacitance {farads:g} F of net {net} is not zero or more")
        lines.append(f"Cw_{net} {net} 0 {farads:.6g}")
    return lines


def deck(netlist, plan, corner, levels, step=sdc.STEP_NS, transition=sdc.TRANSITION_NS, period=sdc.PERIOD_NS,
         extracted=speed.EXTRACTED, wires=None):
    check_timing(plan, step, transition, period)
    held = held_levels(netlist, plan, levels)
    nets = nets_of(netlist)
    check_names(netlist, nets)
    last = measured_nets(plan, nets)
    cells = cell_ports(netlist, extracted)
    models, _ = bench.kit_files()

    lines = [f"* {netlist.top} on ideal phases at {corner.name}, generated by ovtri.arrival",
             *bench.header(corner, models)]
    lines += [f".include {path}" for _, path in cells.values()]
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "* phases"]
    for port, rank in sorted(plan.phases.items(), key=lambda pair: (pair[1], pair[0])):
        lines.append(f"Vp_{port} {port} 0 {speed.pwl(phase_points(rank, step, transition, period))}")
    lines.append("* held inputs")
    lines += [f"Vp_{port} {port} 0 {'{vdd}' if level else 0}" for port, level in held.items()]
    if wires:
        lines.append("* wires, each lumped at its net")
        lines += wire_lines(wires, nets)
    lines.append("* instances")
    for instance in netlist.instances:
        if instance.name in nets:
            ports, _ = cells[instance.cell.name]
            lines.append(speed.instance(instance.name, instance.cell.name, ports, nets[instance.name]))

    # The first cycle is a warm-up. The operating point leaves the foot nodes near VDD, which made y4 of
    # flow/block.v fall 1 ps later in the first cycle than in the second at typ_1p20V_25C.
    start, stop = cycle_start(CYCLES - 1, period) * 1e-9, cycle_start(CYCLES, period) * 1e-9
    half = f"{corner.vdd / 2:g}"
    clock = plan.master[0]
    lines += [".control",
              f"tran {LARGEST_STEP_PS}p {stop:.6g} 0 {LARGEST_STEP_PS}p",
              f"meas tran clk_half when v({clock})={half} rise=1 from={start:.6g} to={stop:.6g}"]
    for net in last:
        lines += [f"meas tran fall_{net} when v({net})={half} fall=1 from={start:.6g} to={stop:.6g}",
                  f"let arrival_{net} = fall_{net} - clk_half",
                  f'echo "arrival_{net} = $&arrival_{net}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# LOG

def arrivals(log, nets, period=sdc.PERIOD_NS):
    """Arrival in seconds of each net; a net that never falls fails, after any fault of the run itself."""
    failed = [net for net in nets
              if re.search(rf"^\s*meas tran fall_{re.escape(net.lower())}\s.*\bfailed!", log, re.I | re.M)]
    if failed:
        # the failed measure's own errors are expected, any other still fails the run first
        marks = [f"{kind}_{net.lower()}" for net in failed for kind in ("fall", "arrival")]
        bench.check_log("\n".join(line for line in log.splitlines() if not any(m in line.lower() for m in marks)))
        raise BenchError(f"{failed[0]} does not fall through 50 % of VDD in the measured cycle, from "
                         f"{cycle_start(CYCLES - 1, period):g} to {cycle_start(CYCLES, period):g} ns")
    found = bench.figures(log, [f"arrival_{net}" for net in nets])
    return {net: found[f"arrival_{net}"] for net in nets}


# RUN

def measure(netlist_path, corner, levels, run_dir, step=sdc.STEP_NS, transition=sdc.TRANSITION_NS,
            period=sdc.PERIOD_NS, extracted=speed.EXTRACTED, ngspice="ngspice", wires=None):
    """Arrival in ns of each last-phase OPL output after CLK's 50 % point."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist_path} ({error.strerror})") from error
    try:
        netlist = sdc.read(text)
        found = sdc.plan(netlist)
    except sdc.SdcError as error:
        raise BenchError(f"{netlist_path}: {error}") from error
    chosen = bench.corner_by_name(corner)
    _, osdi = bench.kit_files()
    log = bench.simulate(deck(netlist, found, chosen, levels, step, transition, period, extracted, wires), run_dir,
                         osdi, ngspice)
    try:
        times = arrivals(log.read_text(), measured_nets(found, nets_of(netlist)), period)
    except BenchError as error:
        raise BenchError(f"{error}, see {log}") from error
    return {net: time * 1e9 for net, time in times.items()}


# COMMAND LINE

def parse_levels(texts):
    levels = {}
    for text in texts:
        port, equals, value = text.partition("=")
        port, value = port.strip(), value.strip()
        if not equals or not PLAIN.match(port) or value not in ("0", "1"):
            raise BenchError(f"--level '{text}' is not PORT=0 or PORT=1")
        if port in levels:
            raise BenchError(f"--level gives {port} twice")
        levels[port] = int(value)
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.arrival", description=__doc__)
    parser.add_argument("netlist", help="Verilog netlist of ovtri cells, one module")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--level", action="append", default=[], help="held input, PORT=0 or PORT=1")
    parser.add_argument("--run", required=True, help="folder of the ngspice run")
    parser.add_argument("--step", type=float, default=sdc.STEP_NS, help="phase step, ns")
    parser.add_argument("--transition", type=float, default=sdc.TRANSITION_NS, help="phase 20 to 80 %% time, ns")
    parser.add_argument("--period", type=float, default=sdc.PERIOD_NS, help="CLK period, ns")
    parser.add_argument("--extracted", default=str(speed.EXTRACTED))
    args = parser.parse_args(argv)
    try:
        found = measure(args.netlist, args.corner, parse_levels(args.level), args.run, args.step, args.transition,
                        args.period, args.extracted)
    except BenchError as error:
        print(f"ovtri.arrival: {error}", file=sys.stderr)
        return 2
    for net, value in found.items():
        print(f"arrival_{net} = {value:.{sdc.DIGITS}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
