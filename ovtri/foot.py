"""Check the clocked devices of each OPL cell in its extracted netlist."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ovtri import cells as c

NMOS = {"sg13_lv_nmos", "sg13_hv_nmos"}
PMOS = {"sg13_lv_pmos", "sg13_hv_pmos"}
SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    def nets(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclass(frozen=True)
class Other:
    name: str
    nets: tuple


def logical_lines(text, where):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_subckt(text, cell, where="netlist"):
    """Return (ports, devices, others) of one .subckt in a flat SPICE netlist."""
    ports, devices, others = None, [], []
    inside = False
    for number, line in logical_lines(text, where):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}:{number}: .subckt without a name")
            inside = words[1] == cell
            if inside:
                if ports is not None:
                    raise NetlistError(f"{where}: {cell} is defined twice")
                ports = words[2:]
            continue
        if head == ".ends":
            inside = False
            continue
        if head in (".end", ".include", ".lib", ".param", ".global"):
            continue
        if not inside:
            continue
        kind = head[0]
        nodes = [word for word in words[1:] if "=" not in word]
        if kind in "xm":
            if len(nodes) != 5:
                raise NetlistError(f"{where}:{number}: cannot read device line '{line}'")
            drain, gate, source, body, model = nodes
            if model in NMOS | PMOS:
                devices.append(Device(words[0], model, drain, gate, source, body))
            else:
                others.append(Other(words[0], tuple(nodes[:4])))
        elif kind in "cr" and len(nodes) == 3:
            others.append(Other(words[0], tuple(nodes[:2])))
        else:
            raise NetlistError(f"{where}:{number}: cannot read line '{line}'")
    if ports is None:
        raise NetlistError(f"{where}: no .subckt {cell}")
    return ports, devices, others


def foot_problems(ports, devices, others, cell):
    """Where the clocked devices differ from the OPL structure."""
    for net in ("CLK", "Y") + SUPPLIES:
        if net not in ports:
            return [f"{cell}: port {net} is missing"]
    problems = []
    feet = [d for d in devices if d.model in NMOS and d.gate == "CLK"]
    precharge = [d for d in devices if d.model in PMOS and d.gate == "CLK"]
    if not feet:
        problems.append(f"{cell}: no NMOS has its gate on CLK")
    if not precharge:
        problems.append(f"{cell}: no PMOS has its gate on CLK")
    for d in feet:
        ends = (d.drain, d.source)
        if ends.count("VSS") != 1:
            problems.append(f"{cell}: CLK NMOS {d.name} between {d.drain} and {d.source} "
                            "does not have exactly one terminal on VSS")
        elif "CLK" in ends or d.body == "CLK":
            problems.append(f"{cell}: CLK NMOS {d.name} has CLK on a terminal")
    for d in precharge:
        if sorted((d.drain, d.source)) != ["VDD", "Y"] or d.body == "CLK":
            problems.append(f"{cell}: CLK PMOS {d.name} between {d.drain} and {d.source} "
                            "does not lie between VDD and Y")
    for d in devices:
        if d.gate != "CLK" and "CLK" in d.nets():
            problems.append(f"{cell}: {d.model} {d.name} has CLK on a terminal other than its gate")
    for other in others:
        if other.name[0].lower() != "c" and "CLK" in other.nets:
            problems.append(f"{cell}: device {other.name} is on CLK")
    return problems


def check_file(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no extracted netlist")
    ports, devices, others = read_subckt(path.read_text(), cell, str(path))
    return foot_problems(ports, devices, others, cell)


def opl_cells():
    return [cell.name for cell in c.library() if "CLK" in cell.inputs]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.foot", description=__doc__)
    parser.add_argument("cells", nargs="*", help="OPL cell names (default: every OPL cell)")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)
    names = args.cells or opl_cells()
    if not names:
        print("ovtri.foot: no OPL cell to check", file=sys.stderr)
        return 2
    problems = []
    try:
        for name in names:
            problems += check_file(Path(args.extracted) / f"{name}.spice", name)
    except NetlistError as error:
        print(f"ovtri.foot: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"ovtri.foot: {problem}")
    print(f"ovtri.foot: {len(names)} OPL cells checked, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
