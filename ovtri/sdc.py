"""Write the SDC of a Verilog netlist of ovtri cells: one clock, phases, false paths and disabled arcs."""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ovtri import cells as c
from ovtri import speed

PERIOD_NS = 2.0
STEP_NS = speed.STEP_PS / 1000                 # the speed bench's CI step
# The least input slew of the Liberty grid: the speed bench's 12 ps phase edge lies below it, and OpenSTA
# extrapolated the CLK arcs there without a warning.
TRANSITION_NS = 0.0186
MASTER = "CLK"
TIES = {"ovtri_tiehi_1": 1, "ovtri_tielo_1": 0}
DIGITS = 4

COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
NAME = r"(?:[A-Za-z_][\w$]*|\\\S+)"
MODULE = re.compile(rf"^module\s+({NAME})\s*(?:\((.*)\))?$", re.S)
DECLARATION = re.compile(r"^(input|output|inout|wire)\b(.*)$", re.S)
INSTANCE = re.compile(rf"^({NAME})\s+({NAME})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({NAME})\s*\(\s*({NAME})?\s*\)$", re.S)
IDENTIFIER = re.compile(rf"^{NAME}$")


class SdcError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: c.Cell
    pins: dict            # pin: net


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list
    drivers: dict = field(default_factory=dict)    # net: (instance, pin), or (None, port) for an input port

    def instance(self, name):
        for found in self.instances:
            if found.name == name:
                return found
        raise SdcError(f"no instance {name}")


# READER

def names(text, where):
    found = [part.strip() for part in text.split(",") if part.strip()]
    for name in found:
        if not IDENTIFIER.match(name):
            raise SdcError(f"{where}: '{name}' is not a net name (buses and ranges are not read)")
    return found


def read(text, known=None):
    """The one module of a structural netlist of ovtri cells."""
    known = {cell.name: cell for cell in (known if known is not None else c.library())}
    statements = [part.strip() for part in COMMENT.sub(" ", text).split(";")]
    module = None
    inputs, outputs, wires, instances = [], [], [], []
    for statement in statements:
        if not statement:
            continue
        if statement == "endmodule" or statement.startswith("endmodule"):
            if module is None:
                raise SdcError("endmodule before any module")
            rest = " ".join([statement[len("endmodule"):], *statements[statements.index(statement) + 1:]]).strip()
            if rest:
                raise SdcError(f"text after endmodule: '{rest.split()[0]}' (one module is read)")
            break
        if module is None:
            match = MODULE.match(statement)
            if not match:
                raise SdcError(f"the netlist does not start with a module: '{statement.split()[0]}'")
            module = match.group(1)
            if re.search(r"\b(input|output|inout)\b", match.group(2) or ""):
                raise SdcError(f"module {module} declares its ports in its header, which is not read")
            continue
        match = DECLARATION.match(statement)
        if match:
            kind, rest = match.groups()
            listed = names(rest, f"{kind} declaration")
            {"input": inputs, "output": outputs, "inout": wires, "wire": wires}[kind].extend(listed)
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise SdcError(f"unreadable statement in module {module}: '{' '.join(statement.split())[:60]}'")
        cell_name, name, body = match.groups()
        if cell_name not in known:
            raise SdcError(f"instance {name} is a {cell_name}, which is not a cell of the library")
        cell = known[cell_name]
        pins = {}
        for part in [part.strip() for part in body.split(",")] if body.strip() else []:
            connection = CONNECTION.match(part)
            if not connection:
                raise SdcError(f"instance {name}: '{part}' is not a named connection .PIN(net)")
            pin, net = connection.groups()
            if pin not in (*cell.inputs, cell.output) and pin not in ("VDD", "VSS"):
                raise SdcError(f"instance {name}: {cell_name} has no pin {pin}")
            if pin in pins:
                raise SdcError(f"instance {name}: pin {pin} is connected twice")
            if net is not None:
                pins[pin] = net
        unconnected = [pin for pin in cell.inputs if pin not in pins]
        if unconnected:
            raise SdcError(f"instance {name}: input {', '.join(unconnected)} is not connected")
        instances.append(Instance(name, cell, pins))
    else:
        raise SdcError("the netlist has no endmodule" if module else "the netlist has no module")
    taken = {}
    for instance in instances:
        if instance.name in taken:
            raise SdcError(f"instance name {instance.name} is used twice")
        taken[instance.name] = instance
    netlist = Netlist(module, inputs, outputs, instances)
    for port in inputs:
        netlist.drivers[port] = (None, port)
    for instance in instances:
        output = instance.cell.output
        net = instance.pins.get(output) if output else None
        if net is None:
            continue
        if net in netlist.drivers:
            other, pin = netlist.drivers[net]
            first = f"input port {pin}" if other is None else f"{other.name}/{pin}"
            raise SdcError(f"net {net} is driven by {first} and by {instance.name}/{output}")
        netlist.drivers[net] = (instance, output)
    return netlist


# PLAN

@dataclass
class Plan:
    netlist: Netlist
    phases: dict          # input port: rank, 1 for the first phase
    level: dict           # OPL instance on a phase: its phase port
    held: dict            # OPL instance whose CLK a tie holds: the level it holds
    disabled: list        # (instance, pin, output) of data arcs driven by an earlier OPL level

    @property
    def master(self):
        return sorted(port for port, rank in self.phases.items() if rank == 1)

    def latency(self, port, step):
        return (self.phases[port] - 1) * step

    def last(self):
        """The outputs of the OPL instances on the latest phase, as (instance, net)."""
        if not self.phases:
            return []
        latest = max(self.phases.values())
        return [(name, self.netlist.instance(name).pins.get(self.netlist.instance(name).cell.output))
                for name, port in sorted(self.level.items()) if self.phases[port] == latest]

    def clock_name(self, port):
        return MASTER if self.phases[port] == 1 else port


def plan(netlist):
    """Each OPL instance's phase, the phases' order and the data arcs to disable.

    During evaluation an input that an earlier OPL level drives can only fall, and its fall only keeps the
    output high, so its arc is disabled. OpenSTA ignores `when` in its path search and would time every
    gate as switching. Inputs driven by static logic keep their arcs. A CLK pin must be
    on an input port or a tie until the phase cells exist.
    """
    level, held = {}, {}
    for instance in netlist.instances:
        pin = instance.cell.clock
        if not pin:
            continue
        net = instance.pins[pin]
        driver, source = netlist.drivers.get(net, (None, None))
        if source is None:
            raise SdcError(f"{instance.name}/{pin} is on net {net}, which nothing drives: "
                           f"no chain or input gives that phase")
        if driver is None:
            level[instance.name] = source
        elif driver.cell.name in TIES:
            held[instance.name] = TIES[driver.cell.name]
        else:
            raise SdcError(f"{instance.name}/{pin} is on net {net}, driven by {driver.name}/{source} of cell "
                           f"{driver.cell.name}: no chain or input gives that phase")
    # the order of the phases: an OPL level on a phase drives a later phase's data inputs
    before = {port: set() for port in level.values()}
    disabled = []
    for instance in netlist.instances:
        if instance.name not in level:
            continue
        mine = level[instance.name]
        for pin in instance.cell.inputs:
            if pin == instance.cell.clock:
                continue
            driver, _ = netlist.drivers.get(instance.pins[pin], (None, None))
            if driver is None or driver.name not in level:
                continue
            theirs = level[driver.name]
            if theirs == mine:
                raise SdcError(f"{instance.name}/{pin} is driven by {driver.name}, an OPL level on the same "
                               f"phase {mine}: each level needs a later phase")
            before[mine].add(theirs)
            disabled.append((instance.name, pin, instance.cell.output))
    ranks = {}

    def rank(port, path):
        if port in path:
            loop = " -> ".join([*path[path.index(port):], port])
            raise SdcError(f"the phases drive each other in a loop: {loop}")
        if port not in ranks:
            ranks[port] = 1 + max((rank(earlier, [*path, port]) for earlier in sorted(before[port])), default=0)
        return ranks[port]

    for port in sorted(before):
        rank(port, [])
    return Plan(netlist, ranks, level, held, disabled)


# WRITER

def number(value):
    return f"{value:.{DIGITS}f}"


def ramp(transition):
    """0 to 100 % time of a phase edge whose 20 to 80 % time is transition."""
    return transition / 0.6


def check_clocking(found, period, step, transition):
    if not period > 0:
        raise SdcError(f"period {period} ns is not above zero")
    if step < 0:
        raise SdcError(f"phase step {step} ns is negative")
    if transition < 0:
        raise SdcError(f"phase transition {transition} ns is negative")
    latest = max(found.phases.values(), default=1)
    end = (latest - 1) * step + ramp(transition)
    if end >= period / 2:
        raise SdcError(f"the last phase's rise ends {end:g} ns after CLK starts, "
                       f"not within CLK's high half of {period / 2:g} ns")


def write(found, source, period=PERIOD_NS, step=STEP_NS, transition=TRANSITION_NS):
    check_clocking(found, period, step, transition)
    lines = [f"# Generated by `python -m ovtri.sdc` from {source} (module {found.netlist.top}). Do not edit.",
             f"# CLK: period {number(period)} ns; phase step {number(step)} ns; phase transition "
             f"{number(transition)} ns (20 to 80 %).",
             "# Input and output delays are the user's to add.", ""]
    if not found.phases:
        lines.append("# no OPL cell is on a phase: no clock")
        return "\n".join(lines) + "\n"
    # Independent clocks with waveform offsets made OpenSTA capture a phase's check at time 0, so the
    # later phases are generated clocks of CLK with their step as source latency.
    masters = found.master
    lines.append("# CLK, the first phase")
    lines.append(f"create_clock -name {MASTER} -period {number(period)} -waveform {{0 {number(period / 2)}}} "
                 f"[get_ports {{{' '.join(masters)}}}]")
    later = sorted((rank, port) for port, rank in found.phases.items() if rank > 1)
    if later:
        lines.append("")
        lines.append("# each later phase a generated clock of CLK, one step per level, as source latency")
    for rank, port in later:
        lines.append(f"create_generated_clock -name {port} -source [get_ports {masters[0]}] -divide_by 1 "
                     f"[get_ports {port}]")
        lines.append(f"set_clock_latency -source {number(found.latency(port, step))} [get_clocks {port}]")
    clocks = " ".join(found.clock_name(port) for port in [*masters, *(port for _, port in later)])
    lines += ["", f"set_clock_transition {number(transition)} [get_clocks {{{clocks}}}]", "",
              "# a falling phase launches only the precharge",
              f"set_false_path -fall_from [get_clocks {{{clocks}}}]"]
    if found.disabled:
        lines += ["", "# inputs driven by an earlier OPL level only fall during evaluation, which keeps Y high"]
        for instance, pin, output in found.disabled:
            lines.append(f"set_disable_timing -from {pin} -to {output} [get_cells {{{instance}}}]")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.sdc", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Verilog netlist of ovtri cells, one module")
    parser.add_argument("--out", help="SDC file to write (default: print it)")
    parser.add_argument("--period", type=float, default=PERIOD_NS, help="CLK period, ns")
    parser.add_argument("--step", type=float, default=STEP_NS, help="phase step, ns")
    parser.add_argument("--transition", type=float, default=TRANSITION_NS, help="phase 20 to 80 %% time, ns")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
    except OSError as error:
        print(f"ovtri.sdc: cannot read {args.netlist} ({error})", file=sys.stderr)
        return 2
    try:
        found = plan(read(text))
        sdc = write(found, args.netlist, args.period, args.step, args.transition)
    except SdcError as error:
        print(f"ovtri.sdc: {args.netlist}: {error}", file=sys.stderr)
        return 2
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(sdc)
    else:
        sys.stdout.write(sdc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
