"""Time the routed block in OpenSTA at every corner with the SDC of ovtri.sdc, beside ngspice."""
import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ovtri import arrival, bench, sdc

NETLIST = "build/block/block.v"
ODB = "build/block/block.odb"
OUT = "build/block/sta"
LIBERTY = "lib/ovtri_{corner}.lib"
RULES = "ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"
COMPARED = ("typ_1p20V_25C", "slow_1p08V_125C")    # the corners held to ngspice
LEVELS = {"a": 0, "c": 0}     # a low makes chain2 and chain4 fall, so the last output falls on the last phase
MODES = ("pins", "wire")      # pin loads only, as ngspice sees them; and with the OpenRCX SPEF
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
TIMEOUT_S = 300

MARK = "ovtri sta:"
CLOCK_ROW = re.compile(r"^(\S+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)(\s+\(generated\))?$")
PIN_CLOCK = re.compile(rf"^{MARK} clock (\S+) ([01])$")
ARRIVAL_ROW = re.compile(r"^(?:\((\S+) ([\^v])\))?\s*r (\S+):(\S+) f (\S+):(\S+)$")
EDGES = {"r": "^", "f": "v"}
STARTPOINT = re.compile(r"^Startpoint: (\S+) \((.+)\)$")
PATH_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+) \((\S+)\)$")
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%$")
CHECK_GROUP = re.compile(r"^max_delay/setup group (\S+)$")
CHECK_ROW = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
CHECK_HEAD = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
TOOL_ALARM = re.compile(r"^(Warning|Error)\b")


class StaError(RuntimeError):
    pass


@dataclass
class Timed:
    pin: str
    startpoint: str
    launched: str         # as OpenSTA names the startpoint's kind
    arrival: float        # ns, at the pin
    edge: str             # ^ or v at the pin
    text: str


@dataclass
class Check:
    endpoint: str         # the constrained pin
    group: str            # the clock that captures it
    required: float       # ns
    arrival: float        # ns
    slack: float          # ns


@dataclass
class Latest:
    pin: str
    arrival: float        # ns, the latest at the pin of any event that a phase edge launches
    clock: str
    clock_edge: str       # ^ or v
    edge: str             # ^ or v at the pin
    events: list          # (clock, clock edge, pin edge, latest arrival), every clocked one
    unclocked: list       # (pin edge, latest arrival) from inputs with no input delay


# SCRIPT

def script(liberty, netlist, top, sdc_path, spef, outputs, last):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", f"link_design {top}", f"read_sdc {sdc_path}"]
    if spef:
        lines.append(f"read_spef {spef}")
    lines += [f'puts "{MARK} clocks"', "report_clock_properties"]
    for pin in outputs:
        lines.append(f'puts "{MARK} clock {pin} [sta::is_clock [get_pins {{{pin}}}]]"')
    for pin in last:
        lines.append(f'puts "{MARK} arrival {pin}"')
        lines.append(f"report_arrival -digits 4 {{{pin}}}")
        for edge in ("rise", "fall"):
            lines.append(f'puts "{MARK} path {pin} {edge}"')
            lines.append(f"report_checks -unconstrained -path_delay max -{edge}_through [get_pins {{{pin}}}] "
                         f"-format full_clock_expanded -digits 4")
    lines += [f'puts "{MARK} checks"',
              "report_checks -path_delay max -format end -group_path_count 1000 -digits 4",
              f'puts "{MARK} power"', "report_power -digits 4", f'puts "{MARK} end"']
    return "\n".join(lines) + "\n"


def tcl(tool, label, script, text, folder, log_name):
    """Run a Tcl script in OpenSTA or OpenROAD in its folder, and return the exit code and the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / script).write_text(text)
    try:
        done = subprocess.run([tool, "-no_init", "-no_splash", "-exit", script], cwd=folder, text=True,
                              stdin=subprocess.DEVNULL, capture_output=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise StaError(f"{tool} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{label} ran past {TIMEOUT_S} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    return done.returncode, log


def run_sta(text, folder, sta="sta"):
    returncode, log = tcl(sta, "OpenSTA", "run.tcl", text, folder, "sta.log")
    where = Path(folder) / "sta.log"
    if returncode != 0:
        raise StaError(f"{sta} exited with {returncode}, see {where}")
    alarms = [line for line in log.splitlines() if TOOL_ALARM.match(line)]
    if alarms:
        raise StaError(f"OpenSTA said: {alarms[0]} ({len(alarms)} warnings or errors), see {where}")
    return log


# READER

def sections(log):
    """The report between each mark, by the mark's words."""
    found, name = {}, None
    for line in log.splitlines():
        if line.startswith(MARK):
            words = line[len(MARK):].split()
            if words[0] == "clock":
                found.setdefault("pins", []).append(line)
                continue
            name = " ".join(words)
            if name in found:
                raise StaError(f"section '{name}' is printed twice")
            found[name] = []
            continue
        if name is not None:
            found[name].append(line)
    if "end" not in found:
        raise StaError("the OpenSTA report stops before its end")
    return found


def clocks(lines):
    table = {}
    for line in lines:
        match = CLOCK_ROW.match(line.strip())
        if match:
            name, period, rise, fall, generated = match.groups()
            table[name] = {"period": float(period), "rise": float(rise), "fall": float(fall),
                           "generated": bool(generated)}
    if not table:
        raise StaError("report_clock_properties lists no clock")
    return table


def clock_pins(lines):
    found = {}
    for line in lines:
        match = PIN_CLOCK.match(line)
        if not match:
            raise StaError(f"unreadable clock line: '{line}'")
        found[match.group(1)] = match.group(2) == "1"
    return found


def path(pin, lines):
    """The path through pin, or None where OpenSTA finds none."""
    text = "\n".join(lines).strip()
    if text == "No paths found.":
        return None
    starts = [STARTPOINT.match(line) for line in lines if line.startswith("Startpoint:")]
    if len(starts) != 1 or starts[0] is None:
        raise StaError(f"the path through {pin} has {len(starts)} readable startpoints, not one")
    at = [PATH_LINE.match(line) for line in lines]
    at = [match for match in at if match and match.group(4) == pin]
    if len(at) != 1:
        raise StaError(f"the path through {pin} lists that pin {len(at)} times, not once")
    _, time, edge, _, _ = at[0].groups()
    return Timed(pin, starts[0].group(1), starts[0].group(2), float(time), edge, text)


def latest(pin, lines):
    """The latest clocked event at pin from report_arrival."""
    events, unclocked = [], []
    for line in lines:
        if not line.strip():
            continue
        match = ARRIVAL_ROW.match(line.rstrip())
        if not match:
            raise StaError(f"unreadable arrival line for {pin}: '{line.strip()}'")
        clock, clock_edge, *values = match.groups()
        for (low, high), edge in zip((values[:2], values[2:]), "rf"):
            if (low == "---") != (high == "---"):
                raise StaError(f"unreadable arrival line for {pin}: '{line.strip()}'")
            if high == "---":
                continue
            try:
                value = float(high)
            except ValueError:
                raise StaError(f"unreadable arrival line for {pin}: '{line.strip()}'") from None
            if clock is None:
                unclocked.append((EDGES[edge], value))
            else:
                events.append((clock, clock_edge, EDGES[edge], value))
    if not events:
        raise StaError(f"no phase edge launches an event at {pin}")
    clock, clock_edge, edge, value = max(events, key=lambda event: event[3])
    return Latest(pin, value, clock, clock_edge, edge, events, unclocked)


def power(lines):
    table = {}
    for line in lines:
        match = POWER_ROW.match(line.strip())
        if match and match.group(1) in (*POWER_GROUPS, "Total"):
            name, internal, switching, leakage, total, share = match.groups()
            try:
                table[name] = {"total_w": float(total), "share_pct": float(share)}
            except ValueError:
                raise StaError(f"unreadable power row: '{line.strip()}'") from None
    missing = [name for name in (*POWER_GROUPS, "Total") if name not in table]
    if missing:
        raise StaError(f"report_power has no row {', '.join(missing)}")
    return table


def checks(lines):
    """Every setup-type check of the design, from report_checks in its end format."""
    found, groups = [], []
    if [line.strip() for line in lines if line.strip()] == ["No paths found."]:
        return found
    for line in lines:
        text = line.strip()
        if not text or CHECK_HEAD.match(text):
            continue
        match = CHECK_GROUP.match(text)
        if match:
            groups.append(match.group(1))
            continue
        match = CHECK_ROW.match(text)
        if not match or not groups:
            raise StaError(f"unreadable check line: '{text}'")
        endpoint, _, required, arrival, slack, verdict = match.groups()
        check = Check(endpoint, groups[-1], float(required), float(arrival), float(slack))
        if (check.slack < 0) != (verdict == "VIOLATED"):
            raise StaError(f"check line says {verdict} of a slack of {slack}: '{text}'")
        found.append(check)
    empty = [group for group in groups if group not in {check.group for check in found}]
    if empty:
        raise StaError(f"check group {empty[0]} lists no endpoint")
    return found


def worst(found):
    """The check with the least slack; of equal ones, the first endpoint by name."""
    if not found:
        raise StaError("the design has no check")
    return min(found, key=lambda check: (check.slack, check.endpoint))


def read_report(log, last):
    found = sections(log)
    wanted = ["clocks", "checks", "power", *(f"arrival {pin}" for pin in last),
              *(f"path {pin} {edge}" for pin in last for edge in ("rise", "fall"))]
    for name in wanted:
        if name not in found:
            raise StaError(f"the OpenSTA report has no section '{name}'")
    return {
        "clocks": clocks(found["clocks"]),
        "clock_pins": clock_pins(found.get("pins", [])),
        "latest": {pin: latest(pin, found[f"arrival {pin}"]) for pin in last},
        "paths": {(pin, edge): path(pin, found[f"path {pin} {edge}"]) for pin in last for edge in ("rise", "fall")},
        "checks": checks(found["checks"]),
        "power": power(found["power"]),
    }


# BLOCK

def opl_pins(found):
    """Output pins of the OPL instances on a phase, and those of the latest phase."""
    netlist = found.netlist
    outputs = [f"{name}/{netlist.instance(name).cell.output}" for name in sorted(found.level)]
    last = [f"{name}/{netlist.instance(name).cell.output}" for name, _ in found.last()]
    if not last:
        raise StaError(f"module {netlist.top} has no OPL instance on a phase")
    return outputs, last


def spef(odb, out, openroad="openroad"):
    """OpenRCX with the kit's pattern rules on the routed block."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StaError("PDK_ROOT is not set")
    rules = Path(root) / RULES
    if not rules.is_file():
        raise StaError(f"OpenRCX rules not found at {rules}")
    if not Path(odb).is_file():
        raise StaError(f"routed block {odb} not found; run `make block`")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / "block.spef"
    target.unlink(missing_ok=True)
    script = "\n".join([f"read_db {Path(odb).resolve()}", "define_process_corner -ext_model_index 0 nominal",
                        f"extract_parasitics -ext_model_file {rules}", f"write_spef {target.resolve()}", ""])
    returncode, _ = tcl(openroad, "OpenRCX", "rcx.tcl", script, out, "rcx.log")
    if returncode != 0 or not target.is_file():
        raise StaError(f"OpenRCX wrote no SPEF (exit {returncode}), see {out / 'rcx.log'}")
    return target


def net_capacitance(text):
    """Total capacitance of each net of a SPEF, coupling included, in farads."""
    units = {"PF": 1e-12, "FF": 1e-15}
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in units:
        raise StaError("the SPEF has no *C_UNIT in PF or FF")
    try:
        scale = float(unit.group(1)) * units[unit.group(2).upper()]
    except ValueError:
        raise StaError(f"unreadable *C_UNIT '{unit.group(0).strip()}'") from None
    names = {}
    mapped = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*[A-Z])", text, re.M | re.S)
    for line in (mapped.group(1).splitlines() if mapped else []):
        if line.strip():
            words = line.split()
            if len(words) != 2 or not words[0].startswith("*"):
                raise StaError(f"unreadable *NAME_MAP line '{line.strip()}'")
            names[words[0]] = words[1]
    found = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        words = line.split()
        if len(words) != 3:
            raise StaError(f"unreadable line '{line.strip()}'")
        name = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
        if name.startswith("*"):
            raise StaError(f"net {words[1]} is not in the SPEF's *NAME_MAP")
        try:
            total = float(words[2]) * scale
        except ValueError:
            raise StaError(f"unreadable line '{line.strip()}'") from None
        if name in found:
            raise StaError(f"net {name} has two *D_NET sections")
        found[name] = total
    if not found:
        raise StaError("the SPEF has no *D_NET section")
    return found


def time_block(netlist_path, out, corners, spef_path=None):
    """OpenSTA at each corner, with pin loads only and, given a SPEF, with the wire too."""
    found = sdc.plan(sdc.read(Path(netlist_path).read_text()))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sdc_path = out / "block.sdc"
    sdc_path.write_text(sdc.write(found, netlist_path))
    outputs, last = opl_pins(found)
    results = {}
    for corner in corners:
        liberty = Path(LIBERTY.format(corner=corner)).resolve()
        if not liberty.is_file():
            raise StaError(f"Liberty {liberty} not found")
        for mode in MODES:
            if mode == "wire" and spef_path is None:
                continue
            text = script(liberty, Path(netlist_path).resolve(), found.netlist.top, sdc_path.resolve(),
                          Path(spef_path).resolve() if mode == "wire" else None, outputs, last)
            log = run_sta(text, out / corner / mode)
            results[(corner, mode)] = read_report(log, last)
    return found, outputs, last, results


def carriers(report):
    """OPL output pins that carry a clock, by is_clock or by a path through them that starts at a clock port."""
    found = {pin for pin, flag in report["clock_pins"].items() if flag}
    found |= {pin for (pin, _), path in report["paths"].items() if path and path.launched.startswith("clock source")}
    return sorted(found)


def summary(results, last, arrivals):
    rows = []
    for (corner, mode), report in sorted(results.items()):
        for pin in last:
            event = report["latest"][pin]
            path = report["paths"][(pin, "rise" if event.edge == "^" else "fall")]
            check = worst(report["checks"])
            rows.append({
                "corner": corner, "mode": mode, "pin": pin, "arrival_ns": event.arrival, "edge": event.edge,
                "clock": event.clock, "clock_edge": event.clock_edge,
                "startpoint": path.startpoint if path else None, "launched": path.launched if path else None,
                "ngspice_ns": arrivals.get((corner, mode), {}).get(pin),
                "clocks": sorted(report["clocks"]), "carriers": carriers(report),
                "check_slack_ns": check.slack, "check_endpoint": check.endpoint, "check_clock": check.group,
                "checks": len(report["checks"]),
                "power": report["power"],
            })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.sta", description=__doc__)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--odb", default=ODB)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        corners = list(bench.corners())
        spef_path = spef(args.odb, args.out)
        found, outputs, last, results = time_block(args.netlist, args.out, corners, spef_path)
        wires = net_capacitance(spef_path.read_text())
        arrivals = {}
        for corner in COMPARED:
            for mode, lumped in (("pins", None), ("wire", wires)):
                measured = arrival.measure(args.netlist, corner, LEVELS, Path(args.out) / corner / mode / "ngspice",
                                           wires=lumped)
                arrivals[(corner, mode)] = {f"{name}/{found.netlist.instance(name).cell.output}": measured[net]
                                            for name, net in found.last()}
        rows = summary(results, last, arrivals)
    except (OSError, sdc.SdcError, StaError, bench.BenchError) as error:
        print(f"ovtri.sta: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    (out / "report.json").write_text(json.dumps(rows, indent=1) + "\n")
    for (corner, mode), report in sorted(results.items()):
        for (pin, edge), path in report["paths"].items():
            text = path.text if path else "No paths found."
            (out / corner / mode / f"path_{pin.replace('/', '_')}_{edge}.txt").write_text(text + "\n")
    for row in rows:
        compared = f", ngspice {row['ngspice_ns']:.4f} ns" if row["ngspice_ns"] is not None else ""
        print(f"ovtri.sta: {row['corner']} {row['mode']}: {row['pin']} {row['edge']} at {row['arrival_ns']:.4f} ns "
              f"from {row['clock']} {row['clock_edge']}{compared}; worst of {row['checks']} checks "
              f"{row['check_slack_ns']:.4f} ns at {row['check_endpoint']}; "
              f"clock power {row['power']['Clock']['share_pct']:.1f} %; "
              f"clocks on OPL outputs: {', '.join(row['carriers']) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
