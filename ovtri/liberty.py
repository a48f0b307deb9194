"""Write the Liberty files of the ovtri cells from ovtri.char results, and read Liberty back."""
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ovtri import cells as c

TEMPLATES = Path(__file__).resolve().parent / "templates"
LIBRARY = "ovtri_{corner}"
DIGITS = 6
SLEW_LOW, SLEW_HIGH = 0.2, 0.8     # slew thresholds, share of VDD, as the kit's Liberty
DELAY_AT = 0.5                     # delay threshold, share of VDD
TIMING = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"))
POWER = (("rise_power", "rise"), ("fall_power", "fall"))
# A clock pin's arcs are edge arcs: CLK rising launches Y's fall (evaluation) and CLK falling Y's rise
# (precharge), so that no phase passes through an OPL cell.
EDGES = (("rising_edge", "fall"), ("falling_edge", "rise"))
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12
# OPL input checks: the data input's fall against the clock's rise
CHECKS = {("non_seq_setup_rising", "fall"): "fall_constraint"}


class LibertyError(ValueError):
    pass


def when(state):
    """Liberty condition of an input state, in the cell's input order."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def number(value):
    return f"{value:.{DIGITS}g}"


def table(values, scale):
    return [[number(value * scale) for value in row] for row in values]


# WRITER

def description(cell):
    try:
        return c.described(cell["name"])
    except c.DescriptionError as error:
        raise LibertyError(str(error)) from None


def timings(tables, edges):
    return [{"name": name, "rows": table(tables[edge][kind], NS)} for name, edge, kind in TIMING if edge in edges]


def timing_groups(cell, arc, clock):
    """The timing groups of one input's arc: two edge arcs from the clock pin, else one combinational arc,
    which holds only while the clock is high in a clocked cell."""
    tables = arc["tables"]
    if arc["pin"] != clock:
        return [{"type": "combinational", "sense": arc["sense"], "when": clock,
                 "timing": timings(tables, ("rise", "fall"))}]
    if arc["sense"] != "negative_unate":
        raise LibertyError(f"{cell['name']}: clock pin {clock} is {arc['sense']}, "
                           f"not negative_unate as CLK low holds Y high")
    return [{"type": kind, "sense": None, "when": "", "timing": timings(tables, (edge,))} for kind, edge in EDGES]


def cell_view(cell):
    described = description(cell)
    states = [{"when": when(entry["state"]), "value": number(entry["power"] * PW)} for entry in cell["leakage"]]
    if not states:
        raise LibertyError(f"{cell['name']} has no leakage state")
    mean = sum(entry["power"] for entry in cell["leakage"]) / len(cell["leakage"])
    arcs = {arc["pin"]: arc for arc in cell["arcs"]}
    missing = [pin for pin in cell["inputs"] if pin not in arcs]
    if missing:
        raise LibertyError(f"{cell['name']}: input {', '.join(missing)} has no arc")
    clock = described.clock
    if clock and clock not in cell["inputs"]:
        raise LibertyError(f"{cell['name']}: clock pin {clock} is not an input "
                           f"({', '.join(cell['inputs']) or 'none'})")
    checks = {}
    for check in cell.get("checks", []):
        if check["pin"] not in cell["inputs"] or check["pin"] == clock:
            raise LibertyError(f"{cell['name']}: a check constrains {check['pin']}, which is not a data input")
        if check["related"] != clock:
            raise LibertyError(f"{cell['name']} pin {check['pin']}: a check is related to {check['related']}, "
                               f"not to the clock {clock or '(none)'}")
        if (check["type"], check["edge"]) not in CHECKS:
            raise LibertyError(f"{cell['name']} pin {check['pin']}: no {check['edge']} check of type "
                               f"{check['type']} is written")
        checks.setdefault(check["pin"], []).append({
            "type": check["type"], "related": check["related"],
            "table": CHECKS[(check["type"], check["edge"])],
            "rows": table(check["values"], NS)})
    for pin in cell["inputs"]:
        if clock and pin != clock and len(checks.get(pin, [])) != len(CHECKS):
            raise LibertyError(f"{cell['name']}: data input {pin} has {len(checks.get(pin, []))} checks against "
                               f"{clock}, not {len(CHECKS)}")
    pins = []
    for pin in cell["inputs"]:
        capacitance = arcs[pin]["capacitance"]
        rise, fall = capacitance["rise"], capacitance["fall"]
        pins.append({
            "name": pin,
            "clock": pin == clock,
            "capacitance": number((rise["mean"] + fall["mean"]) / 2 * PF),
            "rise": number(rise["mean"] * PF),
            "fall": number(fall["mean"] * PF),
            "checks": checks.get(pin, []),
        })
    views = []
    for pin in cell["inputs"]:
        arc = arcs[pin]
        views.append({
            "pin": pin,
            "groups": timing_groups(cell, arc, clock),
            "power": [{"name": name, "rows": table(arc["tables"][edge]["energy"], PJ)} for name, edge in POWER],
        })
    return {
        "name": cell["name"],
        "area": number(cell["area"]),
        "footprint": described.footprint,
        "unused": not cell["output"],
        "dont_use": described.dont_use,
        "leakage": number(mean * PW),
        # one state with no input needs no condition
        "states": states if cell["inputs"] else [],
        "pins": pins,
        "output": cell["output"],
        "function": cell["function"].replace(" ", ""),
        "arcs": views,
    }


def largest_input_capacitance(cells):
    """The largest input pin capacitance of the library, its default_input_pin_cap."""
    found = [float(pin["capacitance"]) for cell in cells for pin in cell["pins"]]
    if not found:
        raise LibertyError("no cell has an input pin, so default_input_pin_cap has no value")
    return number(max(found))


def render(data):
    corner = data["corner"]
    views = [cell_view(cell) for cell in data["cells"]]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("library.lib.j2").render(
        name=LIBRARY.format(corner=corner["name"]),
        corner={"temp": number(corner["temp"]), "vdd": number(corner["vdd"])},
        grid={"slews": [number(value) for value in data["grid"]["slews"]],
              "loads": [number(value) for value in data["grid"]["loads"]]},
        delay_pct=number(DELAY_AT * 100),
        slew_low_pct=number(SLEW_LOW * 100),
        slew_high_pct=number(SLEW_HIGH * 100),
        constraint={"index_1": [number(value) for value in data["constraint"][0]],
                    "index_2": [number(value) for value in data["constraint"][1]]},
        cells=views,
        input_capacitance=largest_input_capacitance(views),
    )


# READER

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)   # name: value, or list of arguments
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        found = [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]
        return found

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has {len(found)} groups {label}, not one")
        return found[0]


TOKENS = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    position = 0
    for match in TOKENS.finditer(text):
        if match.start() != position:
            raise LibertyError(f"unreadable text at offset {position}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise LibertyError(f"unreadable text at offset {position}")


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def read(text):
    """The library group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(stream) or stream[position] != token:
            found = stream[position] if position < len(stream) else "the end"
            raise LibertyError(f"expected '{token}', found '{found}' (token {position})")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(stream) and stream[position] != ")":
            if stream[position] != ",":
                found.append(unquote(stream[position]))
            position += 1
        expect(")")
        return found

    def body(group):
        nonlocal position
        while position < len(stream) and stream[position] != "}":
            name = stream[position]
            position += 1
            if position < len(stream) and stream[position] == ":":
                position += 1
                parts = []
                while position < len(stream) and stream[position] != ";":
                    parts.append(unquote(stream[position]))
                    position += 1
                expect(";")
                group.attributes[name] = " ".join(parts)
            else:
                args = arguments()
                if position < len(stream) and stream[position] == "{":
                    position += 1
                    child = Group(name, args)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    expect(";")
                    group.attributes[name] = args
        return group

    root = Group("", [])
    body(root)
    if position != len(stream):
        raise LibertyError(f"text after the last group (token {position})")
    if root.attributes or len(root.groups) != 1 or root.groups[0].kind != "library":
        raise LibertyError("the text is not one library group")
    return root.groups[0]


def values(group):
    """Rows of a table group, as floats."""
    rows = group.attributes.get("values")
    if not rows:
        raise LibertyError(f"table {group.kind} has no values")
    try:
        found = [[float(value) for value in row.split(",")] for row in rows]
    except ValueError as error:
        raise LibertyError(f"table {group.kind} has a value that is not a number") from error
    # float() takes nan and inf, which no table may hold
    if not all(math.isfinite(value) for row in found for value in row):
        raise LibertyError(f"table {group.kind} has a value that is not a finite number")
    return found


def arc_table(library, cell, pin, related, kind):
    """Values of one timing or power table of a cell's output pin."""
    output = library.one("cell", cell).one("pin", pin)
    groups = "internal_power" if kind.endswith("_power") else "timing"
    found = [g for g in output.find(groups) if g.attributes.get("related_pin") == related]
    if len(found) > 1:
        # a clock pin has two timing groups, each with the tables of one output edge
        found = [g for g in found if g.find(kind)]
        if len(found) != 1:
            raise LibertyError(f"{cell} pin {pin} has {len(found)} {groups} groups from {related} "
                               f"with {kind}, not one")
    if len(found) != 1:
        raise LibertyError(f"{cell} pin {pin} has {len(found)} {groups} groups from {related}, not one")
    return values(found[0].one(kind))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.liberty", description=__doc__)
    parser.add_argument("--char", default="build/char", help="folder of the ovtri.char results")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    results = sorted(Path(args.char).glob("*.json"))
    if not results:
        print(f"ovtri.liberty: no ovtri.char result in {args.char}; run `make lib`", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for path in results:
        try:
            data = json.loads(path.read_text())
            text = render(data)
            read(text)
        except (OSError, ValueError, KeyError, TypeError, jinja2.TemplateError) as error:
            print(f"ovtri.liberty: {path}: {error}", file=sys.stderr)
            return 2
        (out / f"{LIBRARY.format(corner=data['corner']['name'])}.lib").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
