"""Datasheet page of every ovtri cell, with its figures beside the nearest kit cell's own Liberty."""
import argparse
import itertools
import os
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db
import klayout.lay
import numpy

from ovtri import bench, cells as c, char, liberty
from ovtri.liberty import LibertyError

OWN_LIBERTY = "ovtri_{corner}.lib"
KIT_LIBERTY = "sg13g2_stdcell_{corner}.lib"
KIT_LIBERTY_FOLDER = "libs.ref/sg13g2_stdcell/lib"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
FANOUT = 4
FO4_PIN = "A"
CLOCK = "CLK"
EDGES = ("rise", "fall")
EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}    # timing_type: input edge
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
CHECK_TYPE = "non_seq_setup_rising"
CHECK_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
CHECK_SLEW = 0.51636       # ns, the data input's and CLK's 20 to 80 % time at which the page gives each check
UNITS = (("time_unit", "1ns"), ("leakage_power_unit", "1pW"), ("capacitive_load_unit", ["1", "pf"]))
ROUNDS = 100               # fixed-point rounds before the FO4 slew counts as diverged
CONVERGED_NS = 1e-9
PICTURE_HEIGHT = 480       # px
MARGIN_UM = 0.7            # below the cell, for the scale bar
SCALE_UM = 1.0
TEXT_UM = 0.3              # height of a pin label
CHARACTER_UM = 0.3         # width of one of its characters, 0.27 to 0.29 um as drawn
MISSING = "-"
FF = PS = 1e3              # pF to fF, ns to ps

PLAIN = {"background-color": "#ffffff", "grid-visible": "false"}

# Our pin labels are texts of size 0, which KLayout draws at default-text-size. Font 2 is a
# sans font that scales with the text size, and default-font-size sets the ruler's label.
ANNOTATED = {
    **PLAIN,
    "text-visible": "true",
    "text-lazy-rendering": "false",
    "text-font": "2",
    "default-text-size": f"{TEXT_UM:g}",
    "text-color": "#000000",
    "ruler-color": "#000000",
    "default-font-size": "3",
}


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


def conditions(library):
    """Nominal voltage (V) and temperature (C) of a Liberty."""
    name = library.args[0]
    voltage = number(library, "nom_voltage", f"Liberty {name}")
    temperature = number(library, "nom_temperature", f"Liberty {name}")
    return voltage, temperature


def same_corner(ours, kit):
    if conditions(ours) != conditions(kit):
        (voltage, temperature), (kit_voltage, kit_temperature) = conditions(ours), conditions(kit)
        raise DatasheetError(f"the kit's Liberty {kit.args[0]} is at {kit_voltage:g} V and {kit_temperature:g} C, "
                             f"ours at {voltage:g} V and {temperature:g} C")


def at_corner(library, corner):
    voltage, temperature = conditions(library)
    if (voltage, temperature) != (corner.vdd, corner.temp):
        raise DatasheetError(f"Liberty {library.args[0]} is at {voltage:g} V and {temperature:g} C, the corner "
                             f"{corner.name} at {corner.vdd:g} V and {corner.temp:g} C")


def libraries(lib, kit_lib, corners=None):
    """Our Liberty and the kit's at every signoff corner, by corner name."""
    if corners is None:
        try:
            corners = bench.corners()
        except bench.BenchError as error:
            raise DatasheetError(str(error)) from None
    found = {}
    for corner in corners.values():
        ours = read_liberty(Path(lib) / OWN_LIBERTY.format(corner=corner.name))
        kit = read_liberty(Path(kit_lib) / KIT_LIBERTY.format(corner=corner.name))
        same_corner(ours, kit)
        at_corner(ours, corner)
        found[corner.name] = (ours, kit)
    return found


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


def table(library, timing, kind, where, variables=(SLEW_VARIABLE, LOAD_VARIABLE)):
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
    found = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if found != variables:
        raise DatasheetError(f"{where}: template {group.args[0]} has variables {', '.join(map(str, found))}, "
                             f"not {', '.join(variables)}")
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


def inside(values, value, what, where):
    if not values[0] <= value <= values[-1]:
        raise DatasheetError(f"{where}: {what} {value:.9g} is outside the grid ({values[0]:g} to {values[-1]:g})")


def interpolate(grid, slew, load):
    """Bilinear value of a table at an input slew (ns) and a load (pF): along the loads, then the slews."""
    inside(grid.slews, slew, "input slew", grid.where)
    inside(grid.loads, load, "load", grid.where)
    at_load = [numpy.interp(load, grid.loads, row) for row in grid.rows]
    return float(numpy.interp(slew, grid.slews, at_load))


# ARCS

@dataclass(frozen=True)
class Edge:
    source: str            # the input edge that makes this output edge, rise or fall
    delay: Table
    transition: Table


def output_pin(cell, name):
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise DatasheetError(f"{name} has {len(outputs)} output pins, not one")
    return outputs[0]


def timing_groups(library, name, pin):
    """The timing groups of a cell's output from pin, and their name for messages."""
    output = output_pin(cell_group(library, name), name)
    where = f"{name} {output.args[0]} from {pin}"
    return [group for group in output.find("timing") if group.attributes.get("related_pin") == pin], where


def timing_group(library, name, pin):
    """The one timing group of a cell's output from pin, and its name for messages."""
    timings, where = timing_groups(library, name, pin)
    if len(timings) != 1:
        raise DatasheetError(f"{where}: {len(timings)} timing groups, not one")
    return timings[0], where


def arc(library, name, pin):
    """Both output edges of the arc from pin, each with its input edge and tables, and the arc's name."""
    timings, where = timing_groups(library, name, pin)
    kinds = sorted(timing.attributes.get("timing_type", "combinational") for timing in timings)
    if kinds == ["combinational"]:
        return combinational(library, timings[0], where), where
    if kinds == sorted(EDGE_TYPES):
        return clocked(library, timings, where), where
    raise DatasheetError(f"{where}: timing groups {', '.join(kinds) or 'none'}, not one combinational "
                         f"or one rising_edge and one falling_edge")


def combinational(library, timing, where):
    sense = timing.attributes.get("timing_sense")
    if sense not in ("negative_unate", "positive_unate"):
        raise DatasheetError(f"{where}: timing_sense {sense} has no FO4")
    tables = {kind: table(library, timing, kind, where)
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    opposite = dict(zip(EDGES, reversed(EDGES)))
    return {out: Edge(out if sense == "positive_unate" else opposite[out], tables[f"cell_{out}"],
                      tables[f"{out}_transition"])
            for out in EDGES}


def clocked(library, timings, where):
    """Edges of a rising_edge and a falling_edge group, each of which must make one output edge."""
    edges = {}
    for timing in timings:
        kind = timing.attributes["timing_type"]
        there = f"{where} {kind}"
        made = [out for out in EDGES if timing.find(f"cell_{out}") or timing.find(f"{out}_transition")]
        if len(made) != 1:
            raise DatasheetError(f"{there} makes {len(made)} output edges, not one")
        out, source = made[0], EDGE_TYPES[kind]
        sense = timing.attributes.get("timing_sense")
        if sense not in (None, "positive_unate" if out == source else "negative_unate"):
            raise DatasheetError(f"{there}: timing_sense {sense} for an output {out} from an input {source}")
        if out in edges:
            raise DatasheetError(f"{where}: the rising_edge and falling_edge groups both make a {out}")
        edges[out] = Edge(source, table(library, timing, f"cell_{out}", there),
                          table(library, timing, f"{out}_transition", there))
    return edges


# FO4

@dataclass(frozen=True)
class Fo4:
    load: float            # pF
    rise: float            # ns, output rising
    fall: float
    rise_slew: float       # ns, output slew at the fixed point
    fall_slew: float
    rounds: int


def fo4(library, name, pin=FO4_PIN, fanout=FANOUT):
    """Delays of the arc from pin, driving fanout copies of the cell's pin A, with its own output slew at pin."""
    inputs = pins(cell_group(library, name))
    for wanted in (FO4_PIN, pin):
        if wanted not in inputs:
            raise DatasheetError(f"{name} has no pin {wanted}")
    load = fanout * number(inputs[FO4_PIN], "capacitance", f"{name} pin {FO4_PIN}")
    edges, where = arc(library, name, pin)

    # the slew into an output edge is that of its input edge, which a copy of the cell makes
    slews = dict.fromkeys(EDGES, edges["rise"].transition.slews[0])
    for rounds in range(1, ROUNDS + 1):
        found = {out: interpolate(edge.transition, slews[edge.source], load) for out, edge in edges.items()}
        moved = max(abs(found[out] - slews[out]) for out in EDGES)
        slews = found
        if moved < CONVERGED_NS:
            break
    else:
        raise DatasheetError(f"{where}: the FO4 slew has no fixed point after {ROUNDS} rounds "
                             f"(last step {moved:.3g} ns)")
    delays = {out: interpolate(edge.delay, slews[edge.source], load) for out, edge in edges.items()}
    return Fo4(load, delays["rise"], delays["fall"], slews["rise"], slews["fall"], rounds)


# INPUT CHECKS

def input_check(library, name, pin, clock=CLOCK, slew=CHECK_SLEW):
    """How late pin may fall after the clock rises, in ns, with both edges slew in 20 to 80 % time."""
    where = f"{name} pin {pin}"
    timings = [timing for timing in pins(cell_group(library, name))[pin].find("timing")
               if timing.attributes.get("timing_type") == CHECK_TYPE]
    if len(timings) != 1 or timings[0].attributes.get("related_pin") != clock:
        raise DatasheetError(f"{where}: {len(timings)} {CHECK_TYPE} groups, not one against {clock}")
    grid = table(library, timings[0], "fall_constraint", f"{where} {CHECK_TYPE}", CHECK_VARIABLES)
    return -interpolate(grid, slew, slew)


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


def framed(layout, cell):
    """The area of a picture (um): the cell, its labels, and a margin below them for the scale bar."""
    box = cell.dbbox()
    right = max(box.right, box.left + SCALE_UM + MARGIN_UM / 2)

    # labels are drawn right of their origin, and a narrow cell's run past its edge
    for layer in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(layer)
        shapes.shape_flags = klayout.db.Shapes.STexts
        for item in shapes.each():
            text = item.shape().dtext.transformed(item.dtrans())
            right = max(right, text.x + CHARACTER_UM * len(text.string))
    return klayout.db.DBox(box.left, box.bottom - MARGIN_UM, right, box.top)


def scale_bar(frame):
    bar = klayout.lay.Annotation()
    left, y = frame.left + MARGIN_UM / 4, frame.bottom + MARGIN_UM * 3 / 4
    bar.p1 = klayout.db.DPoint(left, y)
    bar.p2 = klayout.db.DPoint(left + SCALE_UM, y)
    bar.style = klayout.lay.Annotation.StyleRuler
    bar.fmt = f"{SCALE_UM:g} um"
    bar.main_position = klayout.lay.Annotation.PositionCenter
    bar.main_xalign = klayout.lay.Annotation.AlignCenter
    bar.main_yalign = klayout.lay.Annotation.AlignTop
    return bar


def draw(gds, name, png, properties, height=PICTURE_HEIGHT, annotated=False):
    """A picture of the top cell of a GDS, annotated with its labels and a scale bar on request."""
    view = klayout.lay.LayoutView()
    for key, value in (ANNOTATED if annotated else PLAIN).items():
        view.set_config(key, value)
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: KLayout cannot read it ({str(error).split(':')[0]})") from None
    tops = [cell.name for cell in view.cellview(0).layout().top_cells()]
    if tops != [name]:
        raise DatasheetError(f"{gds}: top cells are {', '.join(tops) or 'none'}, not {name}")
    view.load_layer_props(str(properties))
    view.max_hier()
    if annotated:
        frame = framed(view.cellview(0).layout(), view.cellview(0).cell)
        view.insert_annotation(scale_bar(frame))
        view.zoom_box(frame)
    else:
        frame = view.cellview(0).cell.dbbox()
        view.zoom_fit()
    view.save_image(str(png), round(height * frame.width() / frame.height()), height)


# PAGE

@dataclass(frozen=True)
class Figures:
    corner: str
    capacitances: dict     # input pin: (rise fF, fall fF)
    fo4: dict              # input pin: Fo4
    kit_fo4: dict          # input pin: Fo4, or None where the kit cell has no such pin
    leakage: Leakage
    kit_leakage: Leakage
    checks: dict           # data input of an OPL cell: how late it may fall after CLK rises, ns


@dataclass(frozen=True)
class Sheet:
    name: str
    function: str
    output: str
    pins: list             # (pin, direction), in the Liberty's order
    inputs: tuple          # in the cell description's order
    sides: dict            # input pin: the side state of its arc in words
    precharge: str         # the sentence on CLK, or ""
    use: str               # the sentence on dont_use and clock pins, or ""
    kit: str
    area: float            # um2
    kit_area: float
    corners: tuple         # Figures, one per corner


def listed(names, joint="and"):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} {joint} {names[-1]}"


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


def side_state(described, pin):
    """Levels of the other inputs under which the Liberty's arc from pin is timed, in words."""
    try:
        found = {timed.pin: timed.states for timed in char.arcs(described)}
    except bench.BenchError as error:
        raise DatasheetError(str(error)) from None
    if pin not in found:
        raise DatasheetError(f"{described.name}: no state of the other inputs lets {pin} switch {described.output}")
    states = [dict(state) for state in found[pin]]
    others = [other for other in described.inputs if other != pin]
    fixed = [other for other in others if len({state[other] for state in states}) == 1]
    free = [other for other in others if other not in fixed]
    words = [f"{listed(group)} {level}" for level, group in
             (("high", [other for other in fixed if states[0][other]]),
              ("low", [other for other in fixed if not states[0][other]])) if group]
    if free:
        levels = {tuple(state[other] for other in free) for state in states}
        every = set(itertools.product((0, 1), repeat=len(free)))
        for level, value in (("high", 0), ("low", 1)):
            if levels == every - {(value,) * len(free)}:
                words.append(f"{listed(free, 'or')} {level}")
        words.append(f"slowest of {len(states)} states")
    return ", ".join(words)


def precharge(described):
    """The sentence on the clock of an OPL cell, once its function is seen to hold the output high."""
    if CLOCK not in described.inputs:
        return ""
    data = [pin for pin in described.inputs if pin != CLOCK]
    for levels in itertools.product((0, 1), repeat=len(data)):
        try:
            value = char.evaluate(described.function, {**dict(zip(data, levels)), CLOCK: 0})
        except bench.BenchError as error:
            raise DatasheetError(f"{described.name}: {error}") from None
        if value != 1:
            raise DatasheetError(f"{described.name}: {CLOCK} low does not hold {described.output} high "
                                 f"in '{described.function}'")
    return (f"{CLOCK} low precharges {described.output} and holds it high, and with {CLOCK} high the cell "
            f"computes its function of {listed(data)}.")


def use(cells, name):
    """How the Liberty lets tools use the cell, which every corner must give alike."""
    found = {}
    for corner, cell in cells.items():
        clocks = [pin_name for pin_name, pin in pins(cell).items() if pin.attributes.get("clock") == "true"]
        found[corner] = (cell.attributes.get("dont_use") == "true", tuple(clocks))
    if len(set(found.values())) != 1:
        raise DatasheetError(f"{name}: the corners' Liberty disagree on dont_use or the clock pins")
    dont_use, clocks = next(iter(found.values()))
    words = []
    if dont_use:
        words.append("The Liberty marks the cell dont_use, so synthesis never maps logic onto it.")
    for pin in clocks:
        words.append(f"{pin} is a clock pin whose rising edge launches the fall of the output and whose falling "
                     f"edge launches its rise, and `python -m ovtri.sdc` writes the constraints of a netlist "
                     f"that uses the cell.")
    return " ".join(words)


def one_area(cells, name):
    """The area of a cell, which every corner's Liberty must give alike (um2)."""
    found = {corner: number(cell, "area", name) for corner, cell in cells.items()}
    if len(set(found.values())) != 1:
        raise DatasheetError(f"{name} has the areas " + ", ".join(f"{area:g} um2 at {corner}"
                                                                  for corner, area in found.items()))
    return next(iter(found.values()))


def kit_fo4(kit, kit_cell, described, pin):
    if pin in pins(kit_cell):
        return fo4(kit, described.nearest_kit, pin)
    if pin == CLOCK:
        return None
    raise DatasheetError(f"the kit's {described.nearest_kit} has no pin {pin} of {described.name}")


def sheet(described, found):
    """One cell's figures from our Liberty and the kit's, found by corner name."""
    cells = {corner: cell_group(ours, described.name) for corner, (ours, kit) in found.items()}
    kit_cells = {corner: cell_group(kit, described.nearest_kit) for corner, (ours, kit) in found.items()}
    for corner, cell in cells.items():
        output = cell.find("pin", described.output)
        function = output[0].attributes.get("function", "") if output else ""
        if function.replace(" ", "") != described.function.replace(" ", ""):
            raise DatasheetError(f"{described.name}: the Liberty's function '{function}' at {corner} is not the "
                                 f"cell description's '{described.function}'")
    figures = []
    for corner, (ours, kit) in found.items():
        rows = pin_rows(cells[corner], described)
        figures.append(Figures(
            corner, {pin: (rise, fall) for pin, direction, rise, fall in rows if direction == "input"},
            {pin: fo4(ours, described.name, pin) for pin in described.inputs},
            {pin: kit_fo4(kit, kit_cells[corner], described, pin) for pin in described.inputs},
            leakage(ours, described.name), leakage(kit, described.nearest_kit),
            {pin: input_check(ours, described.name, pin) for pin in described.inputs
             if described.clock and pin != described.clock}))
    return Sheet(
        described.name, described.function, described.output,
        [(pin, direction) for pin, direction, *_ in pin_rows(next(iter(cells.values())), described)],
        described.inputs, {pin: side_state(described, pin) for pin in described.inputs}, precharge(described),
        use(cells, described.name), described.nearest_kit, one_area(cells, described.name), one_area(kit_cells, described.nearest_kit),
        tuple(figures))


def figure(value, digits):
    return MISSING if value is None else f"{value:.{digits}f}"


def delay(found, edge):
    """An FO4 delay in ps, or None for an arc that the cell does not have."""
    return None if found is None else getattr(found, edge) * PS


def row(label, unit, pairs, digits):
    return f"| {label} | {unit} | " + " | ".join(f"{figure(own, digits)} | {figure(kit, digits)}"
                                                 for own, kit in pairs) + " |"


def page(cell, made_by, source):
    """Markdown of one sheet, with source saying where its figures come from."""
    corners = cell.corners
    lines = [f"<!-- Generated by `{made_by}`. Do not edit. -->", "", f"# {cell.name}", ""]
    if cell.output:
        lines.append(" ".join(filter(None, [f"The cell computes {cell.output} = `{cell.function}`.", cell.precharge,
                                            cell.use])))
        if cell.inputs:
            lines += ["", "Input capacitances are given as rise / fall in fF."]
        lines += ["", "| pin | direction | " + " | ".join(figures.corner for figures in corners) + " |",
                  "|---|---|" + "---:|" * len(corners)]
        for pin, direction in cell.pins:
            values = [MISSING if direction == "output" else
                      " / ".join(f"{value:.2f}" for value in figures.capacitances[pin]) for figures in corners]
            lines.append(f"| {pin} | {direction} | " + " | ".join(values) + " |")
    else:
        lines.append("The cell has no logic function and no signal pin.")
    lines += ["", f"![Layout of {cell.name}]({cell.name}.png)", "",
              f"| figure | {cell.name} | {cell.kit} |", "|---|---:|---:|",
              f"| area (um2) | {cell.area:.2f} | {cell.kit_area:.2f} |", ""]

    # figures by corner, ours beside the kit's
    lines.append(f"At each corner our {cell.name} stands beside the kit's {cell.kit}.")
    if cell.inputs:
        lines[-1] += (f" An FO4 delay is read from the tables of its arc at a load of {FANOUT} times the "
                      f"capacitance of pin {FO4_PIN}, with the arc's own output slew as its input slew.")
    if any(figures.kit_fo4[pin] is None for figures in corners for pin in cell.inputs):
        lines[-1] += f" The kit's {cell.kit} has no {CLOCK} pin, so its {CLOCK} figures are shown as {MISSING}."
    if corners[0].checks:
        lines[-1] += (f" The latest fall of a data input is its Liberty check against {CLOCK} "
                      f"({CHECK_TYPE}): the output, held high with 1 fF on it, keeps 0.7 VDD if the input falls "
                      f"no later than this after {CLOCK}'s rise, both at 50 % of VDD. The kit's {cell.kit} has no "
                      f"such check, so it is shown as {MISSING}.")
    lines += ["", "| figure | unit | " + " | ".join(f"ours {figures.corner} | kit {figures.corner}"
                                                   for figures in corners) + " |",
              "|---|---|" + "---:|" * (2 * len(corners))]
    if cell.inputs:
        lines.append(row(f"FO4 load, {FANOUT} x capacitance of {FO4_PIN}", "fF",
                         [(figures.fo4[FO4_PIN].load * FF, figures.kit_fo4[FO4_PIN].load * FF)
                          for figures in corners], 2))
    for pin in cell.inputs:
        arc_text = ", ".join(filter(None, [f"from {pin}", cell.sides[pin]]))
        for edge in EDGES:
            lines.append(row(f"FO4 {edge} delay {arc_text}", "ps",
                             [(delay(figures.fo4[pin], edge), delay(figures.kit_fo4[pin], edge))
                              for figures in corners], 1))
    for pin in corners[0].checks:
        lines.append(row(f"latest fall of {pin} after {CLOCK} rises, both in {CHECK_SLEW * PS:.0f} ps", "ps",
                         [(figures.checks[pin] * PS, None) for figures in corners], 1))
    if corners[0].leakage.clock_low is not None:
        for level, key in (("low", "clock_low"), ("high", "clock_high")):
            lines.append(row(f"leakage, mean of the states with {CLOCK} {level}", "pW",
                             [(getattr(figures.leakage, key), getattr(figures.kit_leakage, key))
                              for figures in corners], 1))
    lines += [row("leakage, cell_leakage_power", "pW",
                  [(figures.leakage.cell, figures.kit_leakage.cell) for figures in corners], 1),
              "", source, ""]
    return "\n".join(lines)


def source_text(name, lib, kit_path, gds, run, found):
    revisions = {corner: kit.attributes.get("revision", "").strip("$ ").removeprefix("Revision:").strip()
                 for corner, (ours, kit) in found.items()}
    if len(set(revisions.values())) == 1:
        revision = next(iter(revisions.values()))
        kit_text = KIT_LIBERTY + (f" (revision {revision})" if revision else "")
    else:
        kit_text = KIT_LIBERTY + " (revision " + ", ".join(f"{revision or 'none'} at {corner}"
                                                          for corner, revision in revisions.items()) + ")"
    return (f"Our figures are read from {Path(lib) / OWN_LIBERTY} as made by {run}, and the kit's from "
            f"{kit_text} in {kit_path}, with {{corner}} each of {listed(found)}. "
            f"The layout of {Path(gds) / f'{name}.gds'} is drawn by KLayout.")


# COMMAND LINE

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    return Path(root) / bench.KIT / KIT_LIBERTY_FOLDER


def shown(path):
    """A path under PDK_ROOT as $PDK_ROOT/..., so that pages name no machine's folders."""
    root = os.environ.get("PDK_ROOT")
    if root and Path(path).resolve().is_relative_to(Path(root).resolve()):
        return "$PDK_ROOT/" + str(Path(path).resolve().relative_to(Path(root).resolve()))
    return str(path)


def write(lib, kit_lib, gds, out, run, made_by):
    found = libraries(lib, kit_lib)
    properties = layer_properties()
    sheets = {}
    for cell in c.library():
        gds_path(gds, cell.name)
        source = source_text(cell.name, lib, shown(kit_lib), gds, run, found)
        sheets[cell.name] = page(sheet(cell, found), made_by, source)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in sheets.items():
        draw(gds_path(gds, name), name, out / f"{name}.png", properties, annotated=True)
        (out / f"{name}.md").write_text(text)
    return sorted(sheets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovtri.datasheet", description=__doc__)
    parser.add_argument("--lib", default="lib", help=f"folder of our {OWN_LIBERTY}")
    parser.add_argument("--kit-lib", help=f"folder of the kit's {KIT_LIBERTY}, "
                                          f"default $PDK_ROOT/{bench.KIT}/{KIT_LIBERTY_FOLDER}")
    parser.add_argument("--gds", default="build/gds", help="folder of <cell>.gds")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--run", required=True, help="the run that made our Liberty, as the pages state it")
    args = parser.parse_args(argv)
    try:
        kit_lib = args.kit_lib or kit_folder()
        made_by = " ".join(["python3 -m ovtri.datasheet", "--lib", shlex.quote(args.lib),
                            "--kit-lib", shown(kit_lib), "--gds", shlex.quote(args.gds),
                            "--out", shlex.quote(args.out), "--run", shlex.quote(args.run)])
        names = write(args.lib, kit_lib, args.gds, args.out, args.run, made_by)
    except DatasheetError as error:
        print(f"ovtri.datasheet: {error}", file=sys.stderr)
        return 2
    print(f"ovtri.datasheet: {len(names)} pages in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
