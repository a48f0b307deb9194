"""Hold ovtri.char to the kit: our Liberty of kit cells against the kit's own Liberty, table by table."""
import argparse
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from ovtri import bench, char, liberty, speed
from ovtri.liberty import LibertyError

KIT_LIBERTY_DIR = "libs.ref/sg13g2_stdcell/lib"
KIT_LIBERTY = "sg13g2_stdcell_{corner}.lib"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TABLES = tuple(name for name, _, _ in liberty.TIMING)
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
PENDING_PCT = 5.0                  # a delay or slew table whose median error is above this is a pending row
UNITS = {"time_unit": "1ns", "capacitive_load_unit": ["1", "pf"], "leakage_power_unit": "1pW"}
CONDITIONS = ("nom_voltage", "nom_temperature")
SAME_GRID = 1e-9                   # relative, between index values read from six digits


class KitCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Spread:
    cell: str
    corner: str
    pin: str
    output: str
    table: str
    median: float      # %, of the signed errors
    worst: float       # %, the largest absolute error with its sign
    at: tuple          # (input slew ns, load pF) of the worst


@dataclass(frozen=True)
class PinRow:
    cell: str
    corner: str
    pin: str
    attribute: str
    ours: float        # pF
    kit: float
    error: float       # %
    span: tuple        # the kit's (low, high) range in pF, or None where it gives none


@dataclass(frozen=True)
class LeakRow:
    cell: str
    corner: str
    condition: str     # the kit's when, or None where no kit row covers the state
    state: str         # our when of one input state
    ours: float        # pW
    kit: float
    error: float       # %
    covers: int        # input states that the kit's row covers


@dataclass
class Comparison:
    spreads: list
    pins: list
    leaks: list


# READING

def read_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitCheckError(f"Liberty file {path} not readable ({error})") from error
    try:
        return liberty.read(text)
    except LibertyError as error:
        raise KitCheckError(f"{path}: {error}") from error


def cell_group(library, name, where):
    try:
        return library.one("cell", name)
    except LibertyError as error:
        raise KitCheckError(f"{where}: {error}") from error


def number(text, where):
    if text is None:
        raise KitCheckError(f"{where}: missing")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise KitCheckError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise KitCheckError(f"{where}: '{text}' is not a finite number")
    return value


def index(group, template, key, where):
    found = group.attributes.get(key, template.attributes.get(key))
    if found is None:
        raise KitCheckError(f"{where}: no {key} in the table or its template")
    if isinstance(found, str):
        found = [found]
    return tuple(number(value, f"{where} {key}") for value in ",".join(found).split(","))


def table(library, timing, kind, where):
    """Index values and rows of one table, the index read from the table or else from its template."""
    where = f"{where} {kind}"
    try:
        group = timing.one(kind)
        if not group.args:
            raise KitCheckError(f"{where} names no template")
        template = library.one("lu_table_template", group.args[0])
        rows = liberty.values(group)
    except LibertyError as error:
        raise KitCheckError(f"{where}: {error}") from error
    slews = index(group, template, "index_1", where)
    loads = index(group, template, "index_2", where)
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise KitCheckError(f"{where}: values are not {len(slews)} rows of {len(loads)}")
    return slews, loads, rows


def pins(cell, direction, where):
    found = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == direction]
    if not found:
        raise KitCheckError(f"{where} has no {direction} pin")
    return found


def output_pin(cell, where):
    found = pins(cell, "output", where)
    if len(found) != 1:
        raise KitCheckError(f"{where} has {len(found)} output pins, not one")
    return found[0]


# LOGIC

def evaluate(expression, values, where):
    """0 or 1 of a Liberty function or when string, whose + and * are read as | and &."""
    try:
        return char.evaluate(expression.replace("+", "|").replace("*", "&"), values)
    except char.CharError as error:
        raise KitCheckError(f"{where}: {error}") from None


def covered(condition, inputs, output, function, where):
    """Input states in which a when string holds, the output taking the cell's function."""
    found = []
    for state in char.input_states(inputs):
        values = {**state, output: evaluate(function, state, f"{where} function")}
        if evaluate(condition, values, f"{where} when '{condition}'"):
            found.append(state)
    return found


# ERRORS

def error_pct(ours, kit, where):
    if kit <= 0:
        raise KitCheckError(f"{where}: the kit's value {kit:g} gives no relative error")
    return (ours - kit) / kit * 100


def spread(errors):
    """Median of the signed errors and the largest absolute error, the first in grid order on a tie.

    errors holds ((i, j), error) in grid order, input slew outer and load inner.
    """
    if not errors:
        raise KitCheckError("a table with no point has no error")
    worst = errors[0]
    for entry in errors[1:]:
        if abs(entry[1]) > abs(worst[1]):
            worst = entry
    return statistics.median(error for _, error in errors), worst


def same_index(ours, kit):
    return len(ours) == len(kit) and all(math.isclose(a, b, rel_tol=SAME_GRID) for a, b in zip(ours, kit))


# COMPARISON

def library_checks(ours, kit, where):
    for name, expected in UNITS.items():
        for label, library in (("ours", ours), ("kit", kit)):
            found = library.attributes.get(name)
            if found != expected:
                raise KitCheckError(f"{where}: {label} has {name} {found}, not {expected}")
    for name in CONDITIONS:
        values = [number(library.attributes.get(name), f"{where} {label} {name}")
                  for label, library in (("ours", ours), ("kit", kit))]
        if values[0] != values[1]:
            raise KitCheckError(f"{where}: {name} is {values[0]:g} in ours and {values[1]:g} in the kit's")


def timing_groups(cell, output, where):
    found = {}
    for group in output.find("timing"):
        pin = group.attributes.get("related_pin")
        if pin in found:
            raise KitCheckError(f"{where}: two timing groups from {pin}")
        found[pin] = group
    return found


def compare_timing(ours, kit, name, corner, where):
    cells = {"ours": cell_group(ours, name, f"{where} ours"), "kit": cell_group(kit, name, f"{where} kit")}
    outputs = {label: output_pin(cell, f"{where} {label} {name}") for label, cell in cells.items()}
    output = outputs["kit"].args[0]
    if outputs["ours"].args[0] != output:
        raise KitCheckError(f"{where} {name}: output {outputs['ours'].args[0]} in ours, {output} in the kit's")
    groups = {label: timing_groups(cells[label], pin, f"{where} {label} {name}") for label, pin in outputs.items()}
    if list(groups["ours"]) != list(groups["kit"]):
        raise KitCheckError(f"{where} {name}: arcs from {', '.join(map(str, groups['ours']))} in ours, "
                            f"from {', '.join(map(str, groups['kit']))} in the kit's")
    found = []
    for pin, kit_timing in groups["kit"].items():
        ours_timing = groups["ours"][pin]
        arc = f"{where} {name} {pin} to {output}"
        senses = [group.attributes.get("timing_sense") for group in (ours_timing, kit_timing)]
        if senses[0] != senses[1]:
            raise KitCheckError(f"{arc}: timing_sense {senses[0]} in ours, {senses[1]} in the kit's")
        for kind in TABLES:
            slews, loads, kit_rows = table(kit, kit_timing, kind, f"{arc} kit")
            ours_slews, ours_loads, ours_rows = table(ours, ours_timing, kind, f"{arc} ours")
            if not (same_index(ours_slews, slews) and same_index(ours_loads, loads)):
                raise KitCheckError(f"{arc} {kind}: grid differs from the kit's (ours {ours_slews} by {ours_loads}, "
                                    f"kit {slews} by {loads})")
            errors = [((i, j), error_pct(ours_rows[i][j], kit_rows[i][j], f"{arc} {kind} at {slews[i]:g} ns, "
                                                                           f"{loads[j]:g} pF"))
                      for i in range(len(slews)) for j in range(len(loads))]
            median, ((i, j), worst) = spread(errors)
            found.append(Spread(name, corner, pin, output, kind, median, worst, (slews[i], loads[j])))
    return found


def compare_pins(ours, kit, name, corner, where):
    cells = {"ours": cell_group(ours, name, f"{where} ours"), "kit": cell_group(kit, name, f"{where} kit")}
    inputs = {label: {pin.args[0]: pin for pin in pins(cell, "input", f"{where} {label} {name}")}
              for label, cell in cells.items()}
    if sorted(inputs["ours"]) != sorted(inputs["kit"]):
        raise KitCheckError(f"{where} {name}: inputs {', '.join(inputs['ours'])} in ours, "
                            f"{', '.join(inputs['kit'])} in the kit's")
    found = []
    for pin in sorted(inputs["kit"]):
        for attribute in CAPACITANCES:
            at = f"{where} {name} pin {pin} {attribute}"
            ours_value = number(inputs["ours"][pin].attributes.get(attribute), f"{at} ours")
            kit_value = number(inputs["kit"][pin].attributes.get(attribute), f"{at} kit")
            span = None
            if attribute != "capacitance" and f"{attribute}_range" in inputs["kit"][pin].attributes:
                span = inputs["kit"][pin].attributes[f"{attribute}_range"]
                if not isinstance(span, list) or len(span) != 2:
                    raise KitCheckError(f"{at}_range of the kit is not two values")
                span = tuple(number(value, f"{at}_range kit") for value in span)
            found.append(PinRow(name, corner, pin, attribute, ours_value, kit_value,
                                error_pct(ours_value, kit_value, at), span))
    return found


def leakage_rows(cell, label, where):
    rows = []
    for group in cell.find("leakage_power"):
        condition = group.attributes.get("when")
        if condition is None:
            raise KitCheckError(f"{where} {label}: a leakage_power group has no when")
        rows.append((condition, number(group.attributes.get("value"), f"{where} {label} when '{condition}'")))
    if not rows:
        raise KitCheckError(f"{where} {label}: no leakage_power group")
    return rows


def compare_leakage(ours, kit, name, corner, where):
    cells = {"ours": cell_group(ours, name, f"{where} ours"), "kit": cell_group(kit, name, f"{where} kit")}
    outputs = {label: output_pin(cell, f"{where} {label} {name}") for label, cell in cells.items()}
    functions = {label: pin.attributes.get("function") for label, pin in outputs.items()}
    for label, function in functions.items():
        if function is None:
            raise KitCheckError(f"{where} {label} {name}: output has no function")
    inputs = [pin.args[0] for pin in pins(cells["kit"], "input", f"{where} kit {name}")]
    output = outputs["kit"].args[0]
    where = f"{where} {name}"
    for state in char.input_states(inputs):
        values = [evaluate(function, state, f"{where} {label} function") for label, function in functions.items()]
        if values[0] != values[1]:
            raise KitCheckError(f"{where}: function '{functions['ours']}' of ours and '{functions['kit']}' of the "
                                f"kit's differ at {liberty.when(state)}")

    # ours gives one value per input state
    states = {}
    for condition, value in leakage_rows(cells["ours"], "ours", where):
        found = covered(condition, inputs, output, functions["ours"], f"{where} ours")
        if len(found) != 1:
            raise KitCheckError(f"{where}: our when '{condition}' covers {len(found)} input states, not one")
        key = liberty.when(found[0])
        if key in states:
            raise KitCheckError(f"{where}: our leakage of {key} is given twice")
        states[key] = value
    every = [liberty.when(state) for state in char.input_states(inputs)]
    missing = [key for key in every if key not in states]
    if missing:
        raise KitCheckError(f"{where}: ours has no leakage of {', '.join(missing)}")

    rows = []
    seen = set()
    for condition, value in leakage_rows(cells["kit"], "kit", where):
        found = covered(condition, inputs, output, functions["kit"], f"{where} kit")
        if not found:
            raise KitCheckError(f"{where}: the kit's when '{condition}' covers no input state")
        for state in found:
            key = liberty.when(state)
            seen.add(key)
            rows.append(LeakRow(name, corner, condition, key, states[key], value,
                                error_pct(states[key], value, f"{where} leakage when '{condition}'"), len(found)))
    rows += [LeakRow(name, corner, None, key, states[key], None, None, 0) for key in every if key not in seen]
    return rows


def compare(ours_path, kit_path, cells, corner):
    ours, kit = read_library(ours_path), read_library(kit_path)
    library_checks(ours, kit, corner)
    result = Comparison([], [], [])
    for name in cells:
        result.spreads += compare_timing(ours, kit, name, corner, corner)
        result.pins += compare_pins(ours, kit, name, corner, corner)
        result.leaks += compare_leakage(ours, kit, name, corner, corner)
    return result


def pending(spreads):
    return [entry for entry in spreads if abs(entry.median) > PENDING_PCT]


# REPORT

def signed(value):
    return f"{value:+.2f}"


def source_text(title, result):
    lines = [f"## {title}", "", "### Delay and slew", "",
             "| cell | corner | arc | table | median (%) | worst (%) | worst at (ns, pF) |",
             "|---|---|---|---|---|---|---|"]
    for entry in result.spreads:
        lines.append(f"| {entry.cell} | {entry.corner} | {entry.pin} to {entry.output} | {entry.table} | "
                     f"{signed(entry.median)} | {signed(entry.worst)} | {entry.at[0]:g}, {entry.at[1]:g} |")
    lines += ["", "### Pin capacitance", "",
              "| cell | corner | pin | attribute | ours (fF) | kit (fF) | error (%) | kit range (fF) | ours in range |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in result.pins:
        span, inside = "none", ""
        if row.span:
            span = f"{row.span[0] * 1e3:.3f} to {row.span[1] * 1e3:.3f}"
            inside = "yes" if row.span[0] <= row.ours <= row.span[1] else "no"
        lines.append(f"| {row.cell} | {row.corner} | {row.pin} | {row.attribute} | {row.ours * 1e3:.3f} | "
                     f"{row.kit * 1e3:.3f} | {signed(row.error)} | {span} | {inside} |")
    lines += ["", "### Leakage", "",
              "| cell | corner | kit when | state | ours (pW) | kit (pW) | error (%) | note |",
              "|---|---|---|---|---|---|---|---|"]
    for row in result.leaks:
        if row.condition is None:
            lines.append(f"| {row.cell} | {row.corner} | none | {row.state} | {row.ours:.1f} | | | "
                         "no kit row covers this state |")
            continue
        note = f"the kit's row covers {row.covers} states" if row.covers > 1 else ""
        lines.append(f"| {row.cell} | {row.corner} | {row.condition} | {row.state} | {row.ours:.1f} | "
                     f"{row.kit:.1f} | {signed(row.error)} | {note} |")
    return lines + [""]


def pending_lines(extracted, schematic):
    """Tables of the extracted netlists whose median is past the limit, with the schematic's median beside."""
    beside = {(e.cell, e.corner, e.pin, e.table): e for e in schematic.spreads} if schematic else {}
    lines = []
    for entry in pending(extracted.spreads):
        line = (f"{entry.cell} {entry.corner} {entry.pin} to {entry.output} {entry.table}: "
                f"median {signed(entry.median)} %")
        other = beside.get((entry.cell, entry.corner, entry.pin, entry.table))
        if schematic is None:
            line += ", no run on the kit's schematic netlist"
        elif other is None:
            line += ", not in the run on the kit's schematic netlist"
        elif abs(other.median) > PENDING_PCT:
            line += f", {signed(other.median)} % on the kit's schematic netlist, which does not close the gap"
        else:
            line += f", {signed(other.median)} % on the kit's schematic netlist, which closes the gap"
        lines.append(line)
    return lines


def report_text(extracted, schematic, made_by):
    lines = [f"<!-- generated by {made_by} -->", "",
             "Error is (ours - kit) / kit in %. The median is that of the signed errors over every grid point. "
             "The worst is the largest absolute error with its sign, the first in grid order (input slew outer, "
             "load inner) on a tie.", ""]
    lines += source_text("Extracted netlists", extracted)
    if schematic is None:
        lines += ["## The kit's schematic netlists", "", "Not run.", ""]
    else:
        lines += source_text("The kit's schematic netlists", schematic)
    found = pending_lines(extracted, schematic)
    lines += [f"## Delay and slew tables with a median above {PENDING_PCT:g} %", ""]
    lines += [f"- {line}" for line in found] if found else ["None."]
    return "\n".join(lines) + "\n", found


# KIT NETLISTS

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitCheckError("PDK_ROOT is not set")
    return Path(root) / bench.KIT


def schematic_netlists(cells, out, source=None):
    """Each cell's subcircuit from the kit's schematic netlist, in a file of its own."""
    source = Path(source) if source else kit_root() / KIT_NETLIST
    try:
        text = source.read_text()
    except OSError as error:
        raise KitCheckError(f"kit netlist {source} not readable ({error})") from error
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in cells:
        found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if len(found) != 1:
            raise KitCheckError(f"{source} has {len(found)} subcircuits {name}, not one")
        (out / f"{name}.spice").write_text(f"* {name}, copied by python3 -m ovtri.kitcheck from {source}\n"
                                           f"{found[0]}\n")


# COMMAND LINE

def liberty_pair(corner, ours_dir, kit_dir):
    ours = Path(ours_dir) / f"{liberty.LIBRARY.format(corner=corner)}.lib"
    kit = Path(kit_dir) / KIT_LIBERTY.format(corner=corner)
    return ours, kit


def run(cells, corners, ours_dir, schematic_dir, kit_dir, out, made_by):
    kit_dir = kit_dir or kit_root() / KIT_LIBERTY_DIR
    results = []
    for folder in (ours_dir, schematic_dir):
        if folder is None:
            results.append(None)
            continue
        joined = Comparison([], [], [])
        for corner in corners:
            found = compare(*liberty_pair(corner, folder, kit_dir), cells, corner)
            joined.spreads += found.spreads
            joined.pins += found.pins
            joined.leaks += found.leaks
        results.append(joined)
    text, found = report_text(*results, made_by)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovtri.kitcheck", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    copy = commands.add_parser("netlists", help="the kit cells' subcircuits from the kit's schematic netlist")
    copy.add_argument("--cells", nargs="+", required=True)
    copy.add_argument("--out", required=True)
    check = commands.add_parser("compare", help="our Liberty of the kit cells against the kit's")
    check.add_argument("--cells", nargs="+", required=True)
    check.add_argument("--corners", nargs="+", required=True)
    check.add_argument("--ours", required=True, help="folder of our Liberty from the extracted netlists")
    check.add_argument("--schematic", help="folder of our Liberty from the kit's schematic netlists")
    check.add_argument("--kit", help="folder of the kit's Liberty; default: the kit's own under PDK_ROOT")
    check.add_argument("--out", required=True, help="report file")
    args = parser.parse_args(argv)
    try:
        if args.command == "netlists":
            schematic_netlists(args.cells, args.out)
            return 0
        words = ["compare", "--cells", *args.cells, "--corners", *args.corners, "--ours", args.ours]
        words += ["--schematic", args.schematic] if args.schematic else []
        words += ["--kit", args.kit] if args.kit else []
        made_by = f"python3 -m ovtri.kitcheck {' '.join(words + ['--out', args.out])} ({speed.provenance()})"
        text, found = run(args.cells, args.corners, args.ours, args.schematic, args.kit, args.out, made_by)
    except KitCheckError as error:
        print(f"ovtri.kitcheck: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    print(f"ovtri.kitcheck: {len(found)} delay or slew tables with a median above {PENDING_PCT:g} %, "
          f"report in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
