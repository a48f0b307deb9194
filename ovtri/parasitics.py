"""Wiring capacitance and source/drain diffusion of every net of an extracted cell."""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ovtri import cells as c
from ovtri import foot

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
FOOT = "n1"
MISSING = "-"

FF = 1e15                  # F to fF
UM2 = 1e12                 # m2 to um2
UM = 1e6                   # m to um

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
DIFFUSION = ("ad", "pd", "as", "ps")


class ParasiticsError(ValueError):
    pass


@dataclass
class Net:
    name: str
    wiring: float = 0.0     # fF
    area: float = 0.0       # um2, drain and source diffusion
    perimeter: float = 0.0  # um


@dataclass
class Cell:
    name: str
    path: str
    ports: tuple
    nets: dict = field(default_factory=dict)

    def net(self, name):
        if name not in self.nets:
            raise ParasiticsError(f"{self.path}: {self.name} has no net {name}")
        return self.nets[name]

    def add(self, name):
        return self.nets.setdefault(name, Net(name))


def value(text):
    """SPICE number with an optional scale suffix, in SI units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read number '{text}'")
    number, suffix = match.groups()
    return float(number) * (SCALES[suffix.lower()] if suffix else 1.0)


# READING

def logical_lines(text, where):
    """Lines with their continuations joined, as (first line number, text)."""
    try:
        return foot.logical_lines(text, where)
    except foot.NetlistError as error:
        raise ParasiticsError(str(error)) from None


def add_capacitor(cell, words, at):
    if len(words) != 4:
        raise ParasiticsError(f"{at}: capacitor {words[0]} has {len(words)} fields, not 4 (name, two nets, value)")
    name, first, second, text = words
    try:
        farads = value(text)
    except ValueError as error:
        raise ParasiticsError(f"{at}: capacitor {name}: {error}") from None
    if farads < 0:
        raise ParasiticsError(f"{at}: capacitor {name} has a negative value {text}")
    cell.add(first)
    cell.add(second)
    if first != second:
        cell.nets[first].wiring += farads * FF
        cell.nets[second].wiring += farads * FF


def add_mos(cell, words, at):
    device = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5:
        raise ParasiticsError(f"{at}: cannot read device {device} (want d g s b model, then key=value)")
    drain, gate, source, body, model = nodes
    if model.lower() not in MOS:
        raise ParasiticsError(f"{at}: device {device} has unknown model {model}")
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    parameters.setdefault("m", "1")
    figures = {}
    for key in DIFFUSION + ("m",):
        if key not in parameters:
            raise ParasiticsError(f"{at}: device {device} has no {key}")
        try:
            figures[key] = value(parameters[key])
        except ValueError as error:
            raise ParasiticsError(f"{at}: device {device} {key}: {error}") from None
        if figures[key] < 0:
            raise ParasiticsError(f"{at}: device {device} has a negative {key}")

    for net in (drain, gate, source, body):
        cell.add(net)
    copies = figures["m"]
    cell.nets[drain].area += figures["ad"] * copies * UM2
    cell.nets[drain].perimeter += figures["pd"] * copies * UM
    cell.nets[source].area += figures["as"] * copies * UM2
    cell.nets[source].perimeter += figures["ps"] * copies * UM


def read_text(text, name, where="netlist"):
    """Cell of the one .subckt called name in a flat extracted netlist."""
    if not text.strip():
        raise ParasiticsError(f"{where}: the file is empty")
    cell, opened, inside = None, None, False
    for number, line in logical_lines(text, where):
        at = f"{where}:{number}"
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ParasiticsError(f"{at}: .subckt inside {name}, which has no .ends yet")
            if len(words) < 2:
                raise ParasiticsError(f"{at}: .subckt without a name")
            if words[1] != name:
                continue
            if cell is not None:
                raise ParasiticsError(f"{at}: {name} is defined twice (first at line {opened})")
            cell = Cell(name, where, tuple(words[2:]))
            for port in cell.ports:
                cell.add(port)
            opened, inside = number, True
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head[0] == "c":
            add_capacitor(cell, words, at)
        elif head[0] == "x":
            add_mos(cell, words, at)
        else:
            raise ParasiticsError(f"{at}: cannot read line '{line}' in {name}")
    if cell is None:
        raise ParasiticsError(f"{where}: no .subckt {name}")
    if inside:
        raise ParasiticsError(f"{where}:{opened}: .subckt {name} has no .ends")
    return cell


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: cannot read the netlist ({error})") from None
    return read_text(text, name, str(path))


# TABLES

def cell_table(chosen):
    """Markdown table of (cell, net names or None for every net) pairs."""
    rows = ["| cell | net | wiring (fF) | diffusion area (um2) | diffusion perimeter (um) |",
            "|---|---|---:|---:|---:|"]
    for cell, names in chosen:
        for name in names or ordered(cell):
            net = cell.net(name)
            rows.append(f"| {cell.name} | {name} | {wiring(net)} | {area(net)} | {perimeter(net)} |")
    return "\n".join(rows) + "\n"


def ordered(cell):
    return list(cell.ports) + sorted(name for name in cell.nets if name not in cell.ports)


def wiring(net):
    return MISSING if net is None else f"{net.wiring:.3f}"


def area(net):
    return MISSING if net is None else f"{net.area:.4f}"


def perimeter(net):
    return MISSING if net is None else f"{net.perimeter:.2f}"


@dataclass(frozen=True)
class Row:
    opl: str
    kit: str
    net: str
    opl_net: Net
    kit_net: Net           # None where the kit cell has no such net


def opl_pairs():
    return [(cell.name, cell.nearest_kit) for cell in c.library() if "CLK" in cell.inputs]


def comparison(extracted=EXTRACTED, pairs=None):
    """Rows of Y, the foot node and every input of each OPL cell beside the same nets of its kit cell."""
    rows = []
    for opl_name, kit_name in pairs or opl_pairs():
        opl = read_cell(Path(extracted) / f"{opl_name}.spice", opl_name)
        kit = read_cell(Path(extracted) / f"{kit_name}.spice", kit_name)
        try:
            described = c.by_name(opl_name)
        except c.DescriptionError as error:
            raise ParasiticsError(str(error)) from None
        for name in ("Y", FOOT) + tuple(described.inputs):
            rows.append(Row(opl_name, kit_name, name, opl.net(name), kit.nets.get(name)))
    return rows


def comparison_table(rows):
    lines = ["| OPL cell | kit cell | net | OPL wiring (fF) | kit wiring (fF) "
             "| OPL diffusion (um2) | kit diffusion (um2) | OPL perimeter (um) | kit perimeter (um) |",
             "|---|---|---|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row.opl} | {row.kit} | {row.net} "
                     f"| {wiring(row.opl_net)} | {wiring(row.kit_net)} "
                     f"| {area(row.opl_net)} | {area(row.kit_net)} "
                     f"| {perimeter(row.opl_net)} | {perimeter(row.kit_net)} |")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def chosen_cell(argument):
    netlist, _, name = argument.rpartition(":")
    if not netlist or not name:
        raise ParasiticsError(f"'{argument}' is not NETLIST:CELL")
    return read_cell(netlist, name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.parasitics", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="Markdown table of chosen nets of each cell")
    table.add_argument("cells", nargs="+", metavar="NETLIST:CELL",
                       help="extracted netlist and the .subckt to read from it")
    table.add_argument("--nets", help="comma-separated net names, which every cell must have (default: every net, ports first)")
    compare = commands.add_parser("compare", help="OPL cells beside their kit cells (Y, n1, inputs, CLK)")
    compare.add_argument("--extracted", default=str(EXTRACTED), help="folder of <cell>.spice netlists")
    args = parser.parse_args(argv)

    try:
        if args.command == "table":
            names = args.nets.split(",") if args.nets else None
            print(cell_table([(chosen_cell(argument), names) for argument in args.cells]), end="")
        else:
            print(comparison_table(comparison(args.extracted)), end="")
    except ParasiticsError as error:
        print(f"ovtri.parasitics: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
