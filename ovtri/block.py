"""Place and route the ovtri block in OpenROAD, check the router's result and stream it to GDS."""
import argparse
import os
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ovtri import datasheet, liberty, rules, stream
from ovtri import template as t

FLOW = "flow/block.tcl"
NETLIST = "flow/block.v"
LIBERTY = "lib/ovtri_typ_1p20V_25C.lib"
TOP = stream.TOP

# FLOORPLAN (the grid is the template's)
CORE_SITES = 28
CORE_ROWS = 3
MARGIN_SITES = 10          # die edge to core, in x; one row in y
TAP_DISTANCE = 20          # um, tapcell's distance between taps of a row
TAP = "ovtri_tap_1"
FILL = "ovtri_tap_1"       # one site of solid ptap1 and ntap1 bars, as ovtri_fill_1 will be
STRIPE_WIDTH = 0.84        # Metal4
STRIPE_PITCH = 6.72
STRIPE_OFFSET = 1.68
DENSITY = 0.9              # global placement's target
SEED = 1                   # the detailed router's; placement has no seed

# PINS IN PIECES
GATPOLY_OHM_SQ = (7.0, 6.02, 7.98)   # silicided GatPoly (the kit's rsil): typical, least and most
CONTACT_OHM = 15.0                   # one Cont on GatPoly, the kit's Magic extraction value
PHASE_EDGE_PS = 20                   # the speed bench's 0 to 100 % phase ramp
RECT = re.compile(r"^\s*RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;")

FIGURE = re.compile(r"^ovtri block figure: (\w+) = (.+)$")
FIGURES = ("die_um", "core_area_um2", "cell_area_um2", "cells", "instances", "signal_nets")
REPORT = "route_drc.rpt"
WIRES = "wire_length.csv"
PRODUCTS = ("block.odb", "block.def", "block.v", "block.gds", REPORT, WIRES, "route.guide", "openroad.log")
UNTIMED = re.compile(r"^\[WARNING (ORD-2011|GRT-0300)\]")   # a cell without Liberty, routing without timing
COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
WIRES_HEADER = ["tool", "net", "total_wl", "#pins"]
VIOLATION = re.compile(r"^violation type: (.+)$")
SOURCES = re.compile(r"^\s+srcs: (.*)$")
BOX = re.compile(r"^\s+bbox = (\(.+\) - \(.+\)) on Layer (\w+)$")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(")
# Verilog-2005 and SystemVerilog keywords; read_slang and iverilog -g2012 refuse each one as an instance name
KEYWORDS = frozenset("""
    accept_on alias always always_comb always_ff always_latch and assert assign assume automatic
    before begin bind bins binsof bit break buf bufif0 bufif1 byte case casex casez cell chandle
    checker class clocking cmos config const constraint context continue cover covergroup coverpoint
    cross deassign default defparam design disable dist do edge else end endcase endchecker endclass
    endclocking endconfig endfunction endgenerate endgroup endinterface endmodule endpackage
    endprimitive endprogram endproperty endsequence endspecify endtable endtask enum event
    eventually expect export extends extern final first_match for force foreach forever fork
    forkjoin function generate genvar global highz0 highz1 if iff ifnone ignore_bins illegal_bins
    implements implies import incdir include initial inout input inside instance int integer
    interconnect interface intersect join join_any join_none large let liblist library local
    localparam logic longint macromodule matches medium modport module nand negedge nettype new
    nexttime nmos nor noshowcancelled not notif0 notif1 null or output package packed parameter pmos
    posedge primitive priority program property protected pull0 pull1 pulldown pullup
    pulsestyle_ondetect pulsestyle_onevent pure rand randc randcase randsequence rcmos real realtime
    ref reg reject_on release repeat restrict return rnmos rpmos rtran rtranif0 rtranif1 s_always
    s_eventually s_nexttime s_until s_until_with scalared sequence shortint shortreal showcancelled
    signed small soft solve specify specparam static string strong strong0 strong1 struct super
    supply0 supply1 sync_accept_on sync_reject_on table tagged task this throughout time
    timeprecision timeunit tran tranif0 tranif1 tri tri0 tri1 triand trior trireg type typedef union
    unique unique0 unsigned until until_with untyped use uwire var vectored virtual void wait
    wait_order wand weak weak0 weak1 while wildcard wire with within wor xnor xor
""".split())


class BlockError(Exception):
    pass


def settings(out, netlist=NETLIST, lef_dir="lef", **changed):
    values = {
        "LEF_DIR": lef_dir, "LIBERTY": LIBERTY, "NETLIST": netlist, "OUT": out,
        "TRACK_X_OFFSET": t.TRACK_X_OFFSET, "TRACK_X_PITCH": t.TRACK_X_PITCH, "TRACK_Y": t.TRACK_Y,
        "SITE_WIDTH": t.SITE_WIDTH, "ROW_HEIGHT": t.ROW_HEIGHT, "RAIL_WIDTH": t.RAIL_WIDTH,
        "CORE_SITES": CORE_SITES, "CORE_ROWS": CORE_ROWS, "MARGIN_SITES": MARGIN_SITES,
        "TAP_DISTANCE": TAP_DISTANCE, "TAP": TAP, "FILL": FILL,
        "STRIPE_WIDTH": STRIPE_WIDTH, "STRIPE_PITCH": STRIPE_PITCH, "STRIPE_OFFSET": STRIPE_OFFSET,
        "DENSITY": DENSITY, "SEED": SEED,
    }
    for key in changed:
        if key not in values:
            raise BlockError(f"unknown setting {key}")
    values.update(changed)
    return {key: str(value) for key, value in values.items()}


# THE FLOW

def run_flow(values, openroad="openroad", flow=FLOW):
    """Runs OpenROAD on the flow with the settings; returns the log."""
    out = Path(values["OUT"])
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, **values)
    if not env.get("PDK_ROOT"):
        raise BlockError("PDK_ROOT is not set")
    try:
        done = subprocess.run([openroad, "-exit", "-no_init", flow], env=env, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BlockError(f"{openroad} is not on PATH") from None
    (out / "openroad.log").write_text(done.stdout)
    return check_log(done.stdout, done.returncode, out / "openroad.log")


def check_log(log, returncode, where):
    """The flow's own message and OpenROAD's errors when it failed; the log when it did not."""
    lines = log.splitlines()
    stops = [line for line in lines if line.startswith("ovtri block:")]
    errors = [line for line in lines if line.startswith("[ERROR") or line.startswith("Error:")]
    untimed = [line for line in lines if UNTIMED.match(line)]
    if returncode == 0 and not stops and not errors and not untimed:
        return log
    said = stops[:1] + errors[:3] + untimed[:1]
    if not said:
        said = [f"openroad ended with exit code {returncode}; its last line: {lines[-1] if lines else '(none)'}"]
    raise BlockError(f"the flow failed ({where}): " + " | ".join(said))


def figures(log):
    found = {}
    for line in log.splitlines():
        if not line.startswith("ovtri block figure:"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise BlockError(f"unreadable figure line: {line!r}")
        name, value = match.groups()
        if name in found:
            raise BlockError(f"figure {name} given twice")
        found[name] = value.strip()
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BlockError(f"the flow gave no figure {', '.join(missing)}")
    try:
        die = [float(v) for v in found["die_um"].split(" x ")]
        if len(die) != 2:
            raise ValueError
        values = {"die_um": tuple(die),
                  "core_area_um2": float(found["core_area_um2"]),
                  "cell_area_um2": float(found["cell_area_um2"]),
                  "cells": int(found["cells"]),
                  "instances": int(found["instances"]),
                  "signal_nets": int(found["signal_nets"])}
    except ValueError:
        raise BlockError(f"a figure is not a number: {found}") from None
    if values["core_area_um2"] <= 0:
        raise BlockError(f"core area is {values['core_area_um2']} um2")
    return values


# THE ROUTER'S REPORT AND WIRES

@dataclass(frozen=True)
class Violation:
    kind: str
    sources: str
    box: str
    layer: str

    def __str__(self):
        return f"{self.kind} ({self.sources}) at {self.box} on {self.layer}"


def violations(path):
    """Every record of the detailed router's DRC report; an empty report has none."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"the router wrote no report {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    found = []
    for start in range(0, len(lines), 3):
        record = lines[start:start + 3]
        kind = VIOLATION.match(record[0])
        sources = SOURCES.match(record[1]) if len(record) > 1 else None
        box = BOX.match(record[2]) if len(record) > 2 else None
        if not (kind and sources and box):
            raise BlockError(f"{path}: unreadable record at line {start + 1}: {' / '.join(record)!r}")
        found.append(Violation(kind.group(1), sources.group(1), box.group(1), box.group(2)))
    return found


def router_count(log):
    """The detailed router's last count of violations in its log."""
    counts = [COUNT.match(line) for line in log.splitlines() if "DRT-0199" in line]
    if not counts:
        raise BlockError("the router's log gives no count of violations")
    if not counts[-1]:
        raise BlockError("the router's last count of violations cannot be read")
    return int(counts[-1].group(1))


def routed_clean(path, log):
    found = violations(path)
    count = router_count(log)
    if count != len(found):
        raise BlockError(f"the router counted {count} violations and its report {path} holds {len(found)}")
    if found:
        raise BlockError(f"the router ended with {len(found)} violations; the first: {found[0]} ({path})")


def wire_length(path):
    """Sum of the detailed routes of the signal nets, from report_wire_length's file."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no wire length report {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != WIRES_HEADER:
        raise BlockError(f"{path}: the header is not {' '.join(WIRES_HEADER)}")
    total = 0.0
    nets = set()
    for row in rows[1:]:
        try:
            if len(row) != 4 or row[0] != "drt:":
                raise ValueError
            length = float(row[2])
        except ValueError:
            raise BlockError(f"{path}: unreadable row {' '.join(row)!r}") from None
        if row[1] in nets:
            raise BlockError(f"{path}: net {row[1]} twice")
        if length <= 0:
            raise BlockError(f"{path}: net {row[1]} has no wire")
        nets.add(row[1])
        total += length
    if not nets:
        raise BlockError(f"{path}: no net")
    return total, len(nets)


# THE NETLIST

def instances(text, where="netlist"):
    """(cell, instance) of every instance in the one module of a structural Verilog netlist."""
    body = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    modules = re.findall(r"\bmodule\s+(\w+)", body)
    if len(modules) != 1 or "endmodule" not in body:
        raise BlockError(f"{where}: not one structural module")
    found = []
    for statement in body.split(";"):
        match = INSTANCE.match(statement.strip("\n"))
        if not match or match.group(1) in KEYWORDS:
            continue
        cell, name = match.groups()
        if name in KEYWORDS:
            raise BlockError(f"{where}: instance {name} of {cell} has a Verilog keyword for its name, "
                             "which Icarus Verilog and Yosys's read_slang refuse")
        found.append((cell, name))
    if not found:
        raise BlockError(f"{where}: no instance")
    return found


def check_netlist(path, what="netlist"):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"missing {what} {path}")
    return instances(path.read_text(), path)


def missing_cells(text, cells, where="netlist"):
    used = {cell for cell, _ in instances(text, where)}
    return sorted(set(cells) - used)


# THE WHOLE RUN

def clear(out):
    """Removes the products of an earlier run, so that a failed run leaves none behind."""
    for name in PRODUCTS:
        (Path(out) / name).unlink(missing_ok=True)


def build(out, netlist=NETLIST, lef_dir="lef", gds_dir="build/gds", openroad="openroad", flow=FLOW, **changed):
    values = settings(str(out), netlist, lef_dir, **changed)
    clear(out)
    start = time.monotonic()
    check_netlist(netlist)
    log = run_flow(values, openroad, flow)
    routed_clean(Path(out) / REPORT, log)
    found = figures(log)
    found["wire_length_um"], found["nets"] = wire_length(Path(out) / WIRES)
    if found["nets"] != found["signal_nets"]:
        raise BlockError(f"{Path(out) / WIRES} gives {found['nets']} nets, the block has {found['signal_nets']}")
    check_netlist(Path(out) / "block.v", "written netlist")
    cells = stream.stream(Path(out) / "block.def", gds_dir, Path(out) / "block.gds", os.environ["PDK_ROOT"], lef_dir)
    found["wall_s"] = time.monotonic() - start
    found["row_cells"] = cells
    return found


# PINS IN PIECES

def pin_pieces(text, where):
    """Metal1 pieces of each signal pin of a cell LEF, as lists of rectangles in um."""
    pieces, pin, layer, rects = {}, None, None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            if pin:
                raise BlockError(f"{where}: pin {pin} has no END")
            pin, layer, rects = words[1], None, []
        elif pin and words[:1] == ["LAYER"]:
            layer = words[1] if len(words) > 1 else None
        elif pin and words[:1] == ["RECT"]:
            match = RECT.match(line)
            if not match:
                raise BlockError(f"{where}: unreadable line {line.strip()!r} in pin {pin}")
            if layer == "Metal1":
                rects.append(tuple(float(value) for value in match.groups()))
        elif pin and words == ["END", pin]:
            if pin not in ("VDD", "VSS"):
                if not rects:
                    raise BlockError(f"{where}: pin {pin} has no Metal1")
                region = db.Region([db.Box(*(round(v * 1000) for v in rect)) for rect in rects]).merged()
                pieces[pin] = sorted(tuple(v / 1000 for v in (b.left, b.bottom, b.right, b.top))
                                     for b in (polygon.bbox() for polygon in region.each()))
            pin = None
    if pin:
        raise BlockError(f"{where}: pin {pin} has no END")
    return pieces


def split_pins(lef_dir, cells):
    """Pins of the cells whose Metal1 is in more than one piece."""
    found = {}
    for cell in cells:
        path = Path(lef_dir) / f"{cell}.lef"
        try:
            text = path.read_text()
        except OSError as error:
            raise BlockError(f"LEF of {cell} not readable ({error})") from None
        for pin, rects in pin_pieces(text, path).items():
            if len(rects) > 1:
                found[(cell, pin)] = rects
    return found


def jumper(gds_path, rects):
    """Length between the end contacts and width, in um, of the channel jumper under a pin's pieces."""
    try:
        g = rules.read_gds(gds_path)
    except rules.RulesError as error:
        raise BlockError(str(error)) from None
    low, high = (g.to_dbu(y) for y in t.JUMPER_Y)
    pieces = [db.Box(*(g.to_dbu(v) for v in rect)) for rect in rects]
    for polygon in g.layers["GatPoly"].each():
        box = polygon.bbox()
        if box.bottom < low or box.top > high:
            continue
        contacts = sorted((c.bbox() for c in (g.layers["Cont"] & db.Region(box)).each()), key=lambda c: c.left)
        covered = {i for c in contacts for i, piece in enumerate(pieces) if piece.contains(c.center())}
        if len(contacts) >= 2 and covered == set(range(len(pieces))):
            return g.um(contacts[-1].left - contacts[0].right), g.um(box.height())
    raise BlockError(f"{gds_path}: no channel jumper joins the Metal1 pieces {rects}")


def jumper_ohms(length, width, sheet):
    return length / width * sheet + 2 * CONTACT_OHM


def pin_capacitance(text, cell, pin):
    """A pin's capacitance in fF from a Liberty text in pF."""
    try:
        return float(liberty.read(text).one("cell", cell).one("pin", pin).attributes["capacitance"]) * 1000
    except (liberty.LibertyError, KeyError, ValueError) as error:
        raise BlockError(f"no capacitance of {cell} pin {pin} in the Liberty ({error})") from None


def split_section(split, liberty_text, gds_dir):
    """The report's section on pins in pieces, each with the jumper that joins them."""
    if not split:
        return []
    lines = ["## Pins in pieces", "",
             "These pins are Metal1 pieces that only a GatPoly jumper in the channel joins, because another "
             "net's Metal1 column lies between them. The LEF gives every piece in one port, so the router may "
             "land on any of them, and the device gates of the other piece are then fed through the jumper. "
             f"Its series resistance is the jumper's squares at the sheet resistance of silicided GatPoly "
             f"(the kit's rsil, {GATPOLY_OHM_SQ[0]:g} ohm per square, {GATPOLY_OHM_SQ[1]:g} to "
             f"{GATPOLY_OHM_SQ[2]:g} at the corners) and one contact of {CONTACT_OHM:g} ohm at each end. "
             "It is not in the extracted netlists, which carry capacitance only. The time constant is at most "
             "that resistance times the whole pin's capacitance in the typical Liberty.", "",
             "| cell | pin | Metal1 pieces, corners (um) | jumper between contacts (um) | resistance (ohm) "
             "| pin capacitance (fF) | time constant at most (ps) |",
             "|---|---|---|---|---|---|---|"]
    worst = 0.0
    for (cell, pin), rects in sorted(split.items()):
        length, width = jumper(Path(gds_dir) / f"{cell}.gds", rects)
        ohms = [jumper_ohms(length, width, sheet) for sheet in GATPOLY_OHM_SQ]
        farads = pin_capacitance(liberty_text, cell, pin)
        pieces = " and ".join(f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})" for x0, y0, x1, y1 in rects)
        lines.append(f"| {cell} | {pin} | {pieces} | {length:.2f} by {width:.2f} | {ohms[0]:.1f} "
                     f"({ohms[1]:.1f} to {ohms[2]:.1f}) | {farads:.2f} | {ohms[2] * farads * 1e-3:.2f} |")
        worst = max(worst, ohms[2] * farads * 1e-3)
    lines += ["", f"The longest time constant, {worst:.2f} ps, is small against the {PHASE_EDGE_PS} ps phase edge "
              "of the speed bench, so either piece serves as the pin.", ""]
    return lines


def page(found, run, made_by, pieces=()):
    width, height = found["die_um"]
    utilisation = 100 * found["cell_area_um2"] / found["core_area_um2"]
    core_w, core_h = CORE_SITES * t.SITE_WIDTH, CORE_ROWS * t.ROW_HEIGHT
    return "\n".join([
        "<!-- Generated by `" + made_by + "`. Do not edit. -->",
        "",
        "# The routed block",
        "",
        f"Figures of `{run}`, in which flow/block.tcl placed and routed flow/block.v in OpenROAD "
        "and ovtri.stream wrote the GDS.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die | {width:.2f} x {height:.2f} um |",
        f"| core | {core_w:.2f} x {core_h:.2f} um, {CORE_ROWS} rows of {CORE_SITES} sites, "
        f"{found['core_area_um2']:.2f} um2 |",
        f"| cells (taps included, fill not) | {found['cells']}, {found['cell_area_um2']:.2f} um2 |",
        f"| utilisation | {utilisation:.1f} % |",
        f"| fill ({FILL}) | {found['instances'] - found['cells']} |",
        f"| row cells placed | {', '.join(found['row_cells'])} |",
        f"| signal wire length (detailed route) | {found['wire_length_um']:.2f} um over {found['nets']} nets |",
        "| router violations | 0 |",
        f"| flow wall time (OpenROAD and the stream-out) | {found['wall_s']:.1f} s |",
        "",
        "## Flow",
        "",
        f"1. The floorplan is on `{t.SITE_NAME}`. The core starts {MARGIN_SITES} sites and one row in from "
        "the die edge, so it lies on the site grid in x and the track grid in y, and its rows flip by turns.",
        f"2. Tracks on Metal1 to Metal5 are {t.TRACK_X_PITCH} um apart in x from {t.TRACK_X_OFFSET} um, "
        f"where our pins sit, and {t.TRACK_Y} um apart in y from 0 (the template's constants).",
        f"3. `{TAP}` is placed at both ends of each row and by OpenROAD's tapcell, at a distance of "
        f"{TAP_DISTANCE} um, within rows.",
        f"4. The power grid has Metal1 follow-pins on the rails and Metal4 stripes {STRIPE_WIDTH} um wide "
        f"at a pitch of {STRIPE_PITCH} um joined to them. The supply pins are on Metal4, because the "
        "block's LVS names VDD and VSS from its pins, and OpenROAD's check_power_grid must find each net "
        "in one piece.",
        "5. The pins are placed on Metal2 and Metal3 at the die edge. Timing-driven global placement at a "
        f"target density of {DENSITY}, detailed placement and a legality check follow. The timing comes from "
        f"the typical Liberty ({LIBERTY}) and the layer RC of OpenROAD-flow-scripts' ihp-sg13g2 platform.",
        f"6. Every gap of a row takes `{FILL}`, one site of solid ptap1 and ntap1 bars, before routing "
        "(design review P7). It stands in for ovtri_fill_1 and ovtri_fill_2 until they are drawn.",
        "7. The signals are routed on Metal2 to Metal5, by the global router with timing and by the "
        f"detailed router with seed {SEED}. Global placement and pin placement take no seed.",
        "8. ovtri.stream reads the DEF with the kit's KLayout technology and layer map and puts our "
        "cells' GDS in place of their LEF views.",
        "",
        "`signoff run` judges build/block/block.gds and block.odb in its routed check, which holds that "
        "every row cell is used as now drawn and runs the kit's KLayout DRC and LVS on the block. It does "
        "not check the block's timing, antennas or density. The block has no phase generator yet, so its "
        "four phases are block inputs, and it has no timing constraints yet, so no path has a slack for "
        "the timing-driven steps to weigh.",
        "",
        *pieces,
        "![the routed block, drawn by KLayout](block.png)",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovtri.block", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/block")
    parser.add_argument("--gds", default="build/gds", help="folder of our cells' GDS")
    parser.add_argument("--doc", help="write the report here, with a picture beside it")
    parser.add_argument("--run", help="the run that the report names; needed with --doc")
    args = parser.parse_args(argv)
    try:
        if args.doc and not args.run:
            raise BlockError("--doc needs --run, the run that the report names")
        found = build(args.out, gds_dir=args.gds)
        if args.doc:
            made_by = " ".join(["python3 -m ovtri.block", "--out", shlex.quote(args.out), "--gds",
                                shlex.quote(args.gds), "--doc", shlex.quote(args.doc), "--run", shlex.quote(args.run)])
            doc = Path(args.doc)
            doc.parent.mkdir(parents=True, exist_ok=True)
            try:
                typical = Path(LIBERTY).read_text()
            except OSError as error:
                raise BlockError(f"Liberty not readable ({error})") from None
            pieces = split_section(split_pins("lef", found["row_cells"]), typical, args.gds)
            doc.write_text(page(found, args.run, made_by, pieces))
            datasheet.draw(Path(args.out) / "block.gds", TOP, doc.parent / "block.png", datasheet.layer_properties())
    except (BlockError, stream.StreamError, datasheet.DatasheetError) as error:
        print(f"ovtri.block: {error}", file=sys.stderr)
        return 1
    print(f"ovtri.block: {args.out}/block.odb and block.gds, {found['instances']} instances, "
          f"{found['wire_length_um']:.2f} um of signal wire, no router violation, {found['wall_s']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
