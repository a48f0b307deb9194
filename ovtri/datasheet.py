"""Datasheet page of every ovtri cell, with its figures beside the nearest kit cell's own Liberty."""
import argparse
import os
import shlex
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

import klayout.lay

from ovtri import bench, cells as c, liberty
from ovtri.liberty import LibertyError

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
OWN_PREFIX = "ovtri_"
FANOUT = 4
FO4_PIN = "A"
CLOCK = "CLK"
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
UNITS = (("time_unit", "1ns"), ("leakage_power_unit", "1pW"), ("capacitive_load_unit", ["1", "pf"]))
ROUNDS = 100               # fixed-point rounds before the FO4 slew counts as diverged
CONVERGED_NS = 1e-9
PICTURE_HEIGHT = 480       # px
MISSING = "-"
FF = PS = 1e3              # pF to fF, ns to ps


class DatasheetError(ValueError):
    pass


# LIBERTY

def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such Liberty")
    try:
        library = liberty.read(path.read_text())
    except (OSError, UnicodeDecodeError, LibertyError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    for name, unit in UNITS:
        found = library.attributes.get(name)
        if found != unit:
            raise DatasheetError(f"{path}: {name} is {spaced(found)}, not {spaced(unit)}")
    return library


def spaced(value):
    return " ".join(value) if isinstance(value, list) else value


def cell_group(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise DatasheetError(f"Liberty {library.args[0]} has {len(found)} cells {name}, not one")
    return found[0]


def number(group, key, where):
    text = group.attributes.get(key)
    if text is None:
        raise DatasheetError(f"{where} has no {key}")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {key} '{text}' is not a number") from None


def pins(cell):
    return {pin.args[0]: pin for pin in cell.find("pin")}


def corner(library):
    name = library.args[0]
    voltage = number(library, "nom_voltage", f"Liberty {name}")
    temperature = number(library, "nom_temperature", f"Liberty {name}")
    return voltage, temperature


# TABLES

@dataclass(frozen=True)
class Table:
    where: str
    slews: tuple           # ns
    loads: tuple           # pF
    rows: tuple            # ns, one row per slew


def index(table, template, key, where):
    # a table's own index wins over its template's
    text = table.attributes.get(key) or template.attributes.get(key)
    if not text:
        raise DatasheetError(f"{where} has no {key}, nor has its template")
    if isinstance(text, str):
        text = [text]
    try:
        found = tuple(float(value) for value in ",".join(text).split(","))
    except ValueError:
        raise DatasheetError(f"{where}: {key} has a value that is not a number") from None
    if len(found) < 2 or any(b <= a for a, b in zip(found, found[1:])):
        raise DatasheetError(f"{where}: {key} is not at least two rising values")
    return found


def table(library, timing, kind, where):
    where = f"{where} {kind}"
    try:
        group = timing.one(kind)
    except LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None
    if not group.args:
        raise DatasheetError(f"{where} names no template")
    templates = library.find("lu_table_template", group.args[0])
    if len(templates) != 1:
        raise DatasheetError(f"{where}: {len(templates)} templates {group.args[0]}, not one")
    template = templates[0]
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise DatasheetError(f"{where}: template {group.args[0]} has variables {', '.join(map(str, variables))}, "
                             f"not {SLEW_VARIABLE}, {LOAD_VARIABLE}")
    slews = index(group, template, "index_1", where)
    loads = index(group, template, "index_2", where)
    try:
        rows = liberty.values(group)
    except LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None
    if len(rows) != len(slews):
        raise DatasheetError(f"{where}: {len(rows)} rows of values for {len(slews)} input slews")
    for position, row in enumerate(rows, 1):
        if len(row) != len(loads):
            raise DatasheetError(f"{where}: row {position} has {len(row)} values for {len(loads)} loads")
    return Table(where, slews, loads, tuple(tuple(row) for row in rows))


def segment(values, value, what, where):
    if not values[0] <= value <= values[-1]:
        raise DatasheetError(f"{where}: {what} {value:.9g} is outside the grid ({values[0]:g} to {values[-1]:g})")
    return min(bisect_right(values, value), len(values) - 1) - 1


def interpolate(grid, slew, load):
    """Bilinear value of a table at an input slew (ns) and a load (pF)."""
    i = segment(grid.slews, slew, "input slew", grid.where)
    j = segment(grid.loads, load, "load", grid.where)
    u = (slew - grid.slews[i]) / (grid.slews[i + 1] - grid.slews[i])
    v = (load - grid.loads[j]) / (grid.loads[j + 1] - grid.loads[j])
    rows = grid.rows
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# FO4

@dataclass(frozen=True)
class Fo4:
    load: float            # pF
    rise: float            # ns, output rising
    fall: float
    rise_slew: float       # ns, output slew at the fixed point
    fall_slew: float
    rounds: int


def output_pin(cell, name):
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise DatasheetError(f"{name} has {len(outputs)} output pins, not one")
    return outputs[0]


def timing_group(library, name, pin):
    """The one timing group of a cell's output from pin, and its name for messages."""
    output = output_pin(cell_group(library, name), name)
    where = f"{name} {output.args[0]} from {pin}"
    timings = [group for group in output.find("timing") if group.attributes.get("related_pin") == pin]
    if len(timings) != 1:
        raise DatasheetError(f"{where}: {len(timings)} timing groups, not one")
    return timings[0], where


def fo4(library, name, pin=FO4_PIN, fanout=FANOUT):
    """Delays of a cell driving fanout copies of its own pin, with its own output slew at its input."""
    inputs = pins(cell_group(library, name))
    if pin not in inputs:
        raise DatasheetError(f"{name} has no pin {pin}")
    load = fanout * number(inputs[pin], "capacitance", f"{name} pin {pin}")
    timing, where = timing_group(library, name, pin)
    sense = timing.attributes.get("timing_sense")
    if sense not in ("negative_unate", "positive_unate"):
        raise DatasheetError(f"{where}: timing_sense {sense} has no FO4")
    tables = {kind: table(library, timing, kind, where)
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    # the slew that makes an output edge is that of the input edge the sense gives
    inverting = sense == "negative_unate"
    rise_slew = fall_slew = tables["rise_transition"].slews[0]
    for rounds in range(1, ROUNDS + 1):
        into_rise, into_fall = (fall_slew, rise_slew) if inverting else (rise_slew, fall_slew)
        rise = interpolate(tables["rise_transition"], into_rise, load)
        fall = interpolate(tables["fall_transition"], into_fall, load)
        moved = max(abs(rise - rise_slew), abs(fall - fall_slew))
        rise_slew, fall_slew = rise, fall
        if moved < CONVERGED_NS:
            break
    else:
        raise DatasheetError(f"{where}: the FO4 slew has no fixed point after {ROUNDS} rounds "
                             f"(last step {moved:.3g} ns)")
    into_rise, into_fall = (fall_slew, rise_slew) if inverting else (rise_slew, fall_slew)
    return Fo4(load, interpolate(tables["cell_rise"], into_rise, load),
               interpolate(tables["cell_fall"], into_fall, load), rise_slew, fall_slew, rounds)


# LEAKAGE

@dataclass(frozen=True)
class Leakage:
    cell: float            # pW, cell_leakage_power
    clock_low: float = None    # pW, mean of the states with CLK low
    clock_high: float = None


def condition(text, where):
    """Levels of the pins of a leakage state's when, which must be a plain product."""
    levels = {}
    for term in (text or "").split("&"):
        pin = term.strip().removeprefix("!")
        if not pin.isidentifier() or pin in levels:
            raise DatasheetError(f"{where}: cannot read condition '{text}'")
        levels[pin] = 0 if term.strip().startswith("!") else 1
    return levels


def leakage(library, name, clock=CLOCK):
    cell = cell_group(library, name)
    total = number(cell, "cell_leakage_power", name)
    if clock not in pins(cell):
        return Leakage(total)
    states = {0: [], 1: []}
    for state in cell.find("leakage_power"):
        where = f"{name} leakage_power"
        levels = condition(state.attributes.get("when"), where)
        if clock not in levels:
            raise DatasheetError(f"{where}: condition '{state.attributes['when']}' does not name {clock}")
        states[levels[clock]].append(number(state, "value", where))
    if not states[0] or len(states[0]) != len(states[1]):
        raise DatasheetError(f"{name} has {len(states[0])} leakage states with {clock} low and "
                             f"{len(states[1])} with {clock} high")
    return Leakage(total, sum(states[0]) / len(states[0]), sum(states[1]) / len(states[1]))


# LAYOUT PICTURE

def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    path = Path(root) / bench.KIT / LAYER_PROPERTIES
    if not path.is_file():
        raise DatasheetError(f"layer properties of kit {bench.KIT} not found at {path}")
    return path


def gds_path(folder, name):
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such GDS")
    return path


def draw(gds, name, png, properties, height=PICTURE_HEIGHT):
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: KLayout cannot read it ({str(error).split(':')[0]})") from None
    tops = [cell.name for cell in view.cellview(0).layout().top_cells()]
    if tops != [name]:
        raise DatasheetError(f"{gds}: top cells are {', '.join(tops) or 'none'}, not {name}")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    width = round(height * box.width() / box.height())
    view.save_image(str(png), width, height)


# PAGE

@dataclass(frozen=True)
class Sheet:
    name: str
    function: str
    output: str
    pins: list             # (pin, direction, rise fF, fall fF)
    kit: str
    area: float            # um2
    kit_area: float
    fo4: Fo4
    kit_fo4: Fo4
    leakage: Leakage
    kit_leakage: Leakage


def pin_rows(cell, described):
    found = pins(cell)
    inputs = [name for name, pin in found.items() if pin.attributes.get("direction") == "input"]
    outputs = [name for name, pin in found.items() if pin.attributes.get("direction") == "output"]
    wanted = [described.output] if described.output else []
    if sorted(inputs) != sorted(described.inputs) or outputs != wanted:
        raise DatasheetError(f"{described.name}: the Liberty has pins {', '.join(found) or 'none'}, the cell "
                             f"description {', '.join(described.inputs + tuple(wanted)) or 'none'}")
    rows = []
    for name, pin in found.items():
        if name in inputs:
            where = f"{described.name} pin {name}"
            rows.append((name, "input", number(pin, "rise_capacitance", where) * FF,
                         number(pin, "fall_capacitance", where) * FF))
        else:
            rows.append((name, "output", None, None))
    return rows


def sheet(described, ours, kit):
    cell = cell_group(ours, described.name)
    kit_cell = cell_group(kit, described.nearest_kit)
    output = cell.find("pin", described.output)
    function = output[0].attributes.get("function", "") if output else ""
    if function.replace(" ", "") != described.function.replace(" ", ""):
        raise DatasheetError(f"{described.name}: the Liberty's function '{function}' is not the cell "
                             f"description's '{described.function}'")
    timed = bool(described.inputs)
    return Sheet(
        described.name, described.function, described.output, pin_rows(cell, described), described.nearest_kit,
        number(cell, "area", described.name), number(kit_cell, "area", described.nearest_kit),
        fo4(ours, described.name) if timed else None, fo4(kit, described.nearest_kit) if timed else None,
        leakage(ours, described.name), leakage(kit, described.nearest_kit))


def figure(value, digits):
    return MISSING if value is None else f"{value:.{digits}f}"


def page(cell, made_by, source):
    """Markdown of one sheet, with source saying where its figures come from."""
    lines = [f"<!-- Generated by `{made_by}`. Do not edit. -->", "", f"# {cell.name}", ""]
    if cell.output:
        lines += [f"The cell computes {cell.output} = `{cell.function}`.", "",
                  "| pin | direction | rise capacitance (fF) | fall capacitance (fF) |",
                  "|---|---|---:|---:|"]
        lines += [f"| {pin} | {direction} | {figure(rise, 2)} | {figure(fall, 2)} |"
                  for pin, direction, rise, fall in cell.pins]
    else:
        lines.append("The cell has no logic function and no signal pin.")
    lines += ["", f"![Layout of {cell.name}]({cell.name}.png)", "",
              f"| figure | {cell.name} | {cell.kit} |", "|---|---:|---:|",
              f"| area (um2) | {cell.area:.2f} | {cell.kit_area:.2f} |"]
    if cell.fo4:
        arc = f"from {FO4_PIN}, {CLOCK} high" if CLOCK in (pin for pin, *_ in cell.pins) else f"from {FO4_PIN}"
        lines += [f"| FO4 load, {FANOUT} x capacitance of {FO4_PIN} (fF) | {cell.fo4.load * FF:.2f} "
                  f"| {cell.kit_fo4.load * FF:.2f} |",
                  f"| FO4 rise delay {arc} (ps) | {cell.fo4.rise * PS:.1f} | {cell.kit_fo4.rise * PS:.1f} |",
                  f"| FO4 fall delay {arc} (ps) | {cell.fo4.fall * PS:.1f} | {cell.kit_fo4.fall * PS:.1f} |"]
    if cell.leakage.clock_low is not None:
        lines += [f"| leakage, mean of the states with {CLOCK} low (pW) | {cell.leakage.clock_low:.1f} | {MISSING} |",
                  f"| leakage, mean of the states with {CLOCK} high (pW) | {cell.leakage.clock_high:.1f} | {MISSING} |"]
    lines += [f"| leakage, cell_leakage_power (pW) | {cell.leakage.cell:.1f} | {cell.kit_leakage.cell:.1f} |",
              "", source, ""]
    return "\n".join(lines)


def same_corner(ours, kit):
    if corner(ours) != corner(kit):
        (voltage, temperature), (kit_voltage, kit_temperature) = corner(ours), corner(kit)
        raise DatasheetError(f"the kit's Liberty {kit.args[0]} is at {kit_voltage:g} V and {kit_temperature:g} C, "
                             f"ours at {voltage:g} V and {temperature:g} C")


def source_text(name, liberty_path, kit_path, gds, run, ours, kit):
    revision = kit.attributes.get("revision", "").strip("$ ").removeprefix("Revision:").strip()
    kit_text = f"{Path(kit_path).name} (revision {revision})" if revision else Path(kit_path).name
    corner_name = ours.args[0].removeprefix(OWN_PREFIX)
    return (f"Our figures are read from {liberty_path} as made by {run}, and the kit's from {kit_text}, "
            f"both at {corner_name}. The layout of {Path(gds) / f'{name}.gds'} is drawn by KLayout.")


# COMMAND LINE

def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    return Path(root) / bench.KIT / KIT_LIBERTY


def shown(path):
    """A path under PDK_ROOT as $PDK_ROOT/..., so that pages name no machine's folders."""
    root = os.environ.get("PDK_ROOT")
    if root and Path(path).resolve().is_relative_to(Path(root).resolve()):
        return "$PDK_ROOT/" + str(Path(path).resolve().relative_to(Path(root).resolve()))
    return str(path)


def write(liberty_path, kit_path, gds, out, run, made_by):
    ours, kit = read_liberty(liberty_path), read_liberty(kit_path)
    same_corner(ours, kit)
    properties = layer_properties()
    sheets = {}
    for cell in c.library():
        gds_path(gds, cell.name)
        source = source_text(cell.name, liberty_path, shown(kit_path), gds, run, ours, kit)
        sheets[cell.name] = page(sheet(cell, ours, kit), made_by, source)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in sheets.items():
        draw(gds_path(gds, name), name, out / f"{name}.png", properties)
        (out / f"{name}.md").write_text(text)
    return sorted(sheets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovtri.datasheet", description=__doc__)
    parser.add_argument("--liberty", default="lib/ovtri_typ_1p20V_25C.lib", help="our Liberty at the typical corner")
    parser.add_argument("--kit-liberty", help=f"default: $PDK_ROOT/{bench.KIT}/{KIT_LIBERTY}")
    parser.add_argument("--gds", default="build/gds", help="folder of <cell>.gds")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--run", required=True, help="the run that made our Liberty, as the pages state it")
    args = parser.parse_args(argv)
    try:
        kit_path = args.kit_liberty or kit_liberty()
        made_by = " ".join(["python3 -m ovtri.datasheet", "--liberty", shlex.quote(args.liberty),
                            "--kit-liberty", shown(kit_path), "--gds", shlex.quote(args.gds),
                            "--out", shlex.quote(args.out), "--run", shlex.quote(args.run)])
        names = write(args.liberty, kit_path, args.gds, args.out, args.run, made_by)
    except DatasheetError as error:
        print(f"ovtri.datasheet: {error}", file=sys.stderr)
        return 2
    print(f"ovtri.datasheet: {len(names)} pages in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
