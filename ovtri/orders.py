"""Diffusion orders of the OPL cells: every order the generator draws, extracted and run on the speed bench."""
import argparse
import itertools
import os
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ovtri import bench
from ovtri import cells as c
from ovtri import char
from ovtri import edge as shaped
from ovtri import generator
from ovtri import layout
from ovtri import parasitics
from ovtri import speed
from ovtri import template as t
from ovtri.bench import BenchError

TYPICAL = "typ_1p20V_25C"
CORNERS = (TYPICAL, "slow_1p08V_125C")   # the corners of the order rule
WITHIN = 0.03                            # settled delay's share over the fastest that the rule accepts
CONFIG = ("signoff/ovtri.toml", "signoff/ovtri.limits.toml", "signoff/edge.toml")
EXTRACT_HANG_S = 600       # guards against a hung signoff extract only


class OrderError(RuntimeError):
    pass


# ORDERS

def island_devices(island_):
    """(gate, left net, right net) of each device of a described island, in order."""
    tokens = island_.tokens()
    return [(tokens[i], tokens[i - 1], tokens[i + 1]) for i in range(1, len(tokens), 2)]


def island_orders(island_):
    """Every string of the island's devices in which neighbours share a diffusion net, mirrors included."""
    devices = island_devices(island_)
    found = set()
    for chosen in itertools.permutations(devices):
        for flips in itertools.product((False, True), repeat=len(chosen)):
            ends = [(right, left) if flip else (left, right) for (_, left, right), flip in zip(chosen, flips)]
            if all(a[1] == b[0] for a, b in zip(ends, ends[1:])):
                tokens = [ends[0][0]]
                for (gate, _, _), (_, right) in zip(chosen, ends):
                    tokens += [gate, right]
                found.add(" ".join(tokens))
    return sorted(found)


def mirrored(order):
    return " ".join(reversed(order.split()))


@dataclass(frozen=True)
class Variant:
    number: int            # the order, counted once with its mirror image
    side: str              # "a" as found, "b" mirrored
    cell: c.Cell
    current: bool

    @property
    def label(self):
        return f"{self.number}{self.side}"

    @property
    def nmos(self):
        return self.cell.nmos.order

    @property
    def pmos(self):
        return self.cell.pmos.order


def variants(cell):
    """The cell with every pair of island orders, each order and its mirror image under one number.

    The generator packs from the left edge, so it does not draw a mirror image as the mirror
    of the drawing, and both sides are drawn.
    """
    if cell.nmos is None:
        raise OrderError(f"{cell.name} has no devices to order")
    here = (cell.nmos.order, cell.pmos.order)
    seen, out, number = set(), [], 0
    for nmos, pmos in itertools.product(island_orders(cell.nmos), island_orders(cell.pmos)):
        image = (mirrored(nmos), mirrored(pmos))
        if (nmos, pmos) in seen:
            continue
        seen.update({(nmos, pmos), image})
        number += 1
        sides = [("a", (nmos, pmos))] + ([("b", image)] if image != (nmos, pmos) else [])
        for side, (n_order, p_order) in sides:
            drawn = replace(cell, nmos=generator.Island(n_order, cell.nmos.widths),
                            pmos=generator.Island(p_order, cell.pmos.widths))
            out.append(Variant(number, side, drawn, (n_order, p_order) == here))
    if sum(v.current for v in out) != 1:
        raise OrderError(f"{cell.name}: its own order is not among the orders of its devices")
    return out


# ONE VARIANT

@dataclass(frozen=True)
class Timing:
    corner: str
    settled: float                     # s
    slides: float
    held_min: float                    # VDD


@dataclass(frozen=True)
class Outcome:
    cell: str
    label: str
    nmos: str
    pmos: str
    current: bool
    failure: str = ""                  # why the variant has no figures
    sites: int = 0
    clk_cap: float = 0.0               # F, CLK pin, charge over swing at TYPICAL
    nets: tuple = ()                   # (net, wiring fF, diffusion um2) for Y and the foot node
    timings: tuple = ()                # one Timing per corner of the rule

    @property
    def drawn(self):
        return not self.failure

    @property
    def area(self):
        return self.sites * t.SITE_WIDTH * t.ROW_HEIGHT

    def at(self, corner):
        for timing in self.timings:
            if timing.corner == corner:
                return timing
        raise OrderError(f"{self.cell} variant {self.label} was not timed at {corner}")


def chain_of(cell_name):
    for chain in speed.CHAINS:
        if chain.opl == cell_name:
            return chain
    raise OrderError(f"{cell_name} has no chain on the speed bench")


def extract(folder, cell_name, root=bench.ROOT, signoff="signoff"):
    """Extract build/gds/CELL.gds of folder, a small copy of the project, with signoff's own extraction."""
    for name in CONFIG:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(root / name, folder / name)
    (folder / "cells").mkdir(exist_ok=True)
    shutil.copyfile(root / "cells" / f"{cell_name}.cdl", folder / "cells" / f"{cell_name}.cdl")
    try:
        result = subprocess.run([signoff, "extract", CONFIG[0], cell_name], cwd=folder, capture_output=True,
                                text=True, timeout=EXTRACT_HANG_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise OrderError(f"cannot start signoff ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise OrderError(f"signoff extract ran past {EXTRACT_HANG_S} s") from error
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    netlist = folder / "build" / "extracted" / f"{cell_name}.spice"
    if result.returncode != 0 or not netlist.is_file():
        last = (result.stdout + result.stderr).strip().splitlines()
        raise OrderError(f"signoff extract failed: {last[-1] if last else f'exit {result.returncode}'}")
    return netlist


def clk_capacitance(cell, netlist, run_dir, corner_name=TYPICAL):
    """CLK pin capacitance by charge over swing, A high and other inputs low, mean of both edges.

    One grid point is enough, because the charge over the whole window hardly moves with slew or load.
    """
    corner = bench.corner_by_name(corner_name)
    models, osdi = bench.kit_files()
    grid = char.kit_grid(corner_name)
    found = [arc for arc in char.arcs(cell) if arc.pin == "CLK"]
    if not found:
        raise OrderError(f"{cell.name} has no arc from CLK")
    arc = found[0]
    state = tuple(sorted((pin, int(pin == "A")) for pin in cell.inputs if pin != "CLK"))
    if state not in arc.states:
        raise OrderError(f"{cell.name}: A high does not sensitise CLK")
    waveform = shaped.read()
    span = char.rough_span(corner.process, grid.slews[0], grid.loads[0], waveform)
    runs = [char.Run(f"clk{edge[0]}", state, grid.slews[0], grid.loads[0], edge, span, span / char.SCREEN_STEPS)
            for edge in ("rise", "fall")]
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise OrderError(f"netlist of {cell.name} not readable ({error})") from None
    cell_ports = speed.ports(text, cell.name, netlist)
    deck = char.arc_deck(cell, cell_ports, netlist, corner, models, arc, runs, waveform)
    values = char.run_deck(deck, run_dir, [name for run in runs for name in char.point_names(run.label)], osdi)
    charges = [char.point(values, run, corner, arc.sense)["charge"] for run in runs]
    return sum(charges) / len(charges) / corner.vdd


def run_variant(task):
    variant, folder, step_ps, extracted, magic, signoff = task
    cell = variant.cell
    base = dict(cell=cell.name, label=variant.label, nmos=variant.nmos, pmos=variant.pmos,
                current=variant.current)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        sites = generator.draw(cell).sites
    except generator.DescriptionError as error:
        return Outcome(**base, failure=f"refused by the generator: {error}")
    try:
        layout.build(cell, folder / "build", magic=magic)
        netlist = extract(folder, cell.name, signoff=signoff)
        read = parasitics.read_cell(netlist, cell.name)
        nets = tuple((name, read.net(name).wiring, read.net(name).area) for name in ("Y", parasitics.FOOT))
        clk_cap = clk_capacitance(cell, netlist, folder / "clk")
        chain = chain_of(cell.name)
        shutil.copyfile(Path(extracted) / f"{chain.kit}.spice", netlist.parent / f"{chain.kit}.spice")
        timings = []
        for corner in CORNERS:
            (result,) = speed.run(corner, step_ps, folder / "speed" / corner, netlist.parent, chains=(chain,),
                                  made_by=f"python3 -m ovtri.orders, variant {variant.label} of {cell.name}")
            timings.append(Timing(corner, result.settled, result.slides, result.held_min))
    except (layout.LayoutError, OrderError, parasitics.ParasiticsError, BenchError) as error:
        return Outcome(**base, failure=str(error).splitlines()[0])
    return Outcome(**base, sites=sites, clk_cap=clk_cap, nets=nets, timings=tuple(timings))


# PICK AND REPORT

def holding(outcomes, corners=CORNERS, floor=speed.FLOORS[0]):
    """The drawn outcomes whose held outputs stay at floor or above at every corner."""
    return [o for o in outcomes if o.drawn and all(o.at(corner).held_min >= floor for corner in corners)]


def fastest(outcomes, corners=CORNERS, floor=speed.FLOORS[0]):
    """Least settled delay at each corner among the outcomes that hold the floor."""
    found = holding(outcomes, corners, floor)
    if not found:
        name = outcomes[0].cell if outcomes else "the cell"
        raise OrderError(f"no order of {name} holds {floor} VDD at {' and '.join(corners)}")
    return {corner: min(o.at(corner).settled for o in found) for corner in corners}


def near(outcome, best, within=WITHIN):
    """Whether the outcome settles within its share of the fastest at every corner of best."""
    return all(outcome.at(corner).settled <= best[corner] * (1 + within) for corner in best)


def pick(outcomes, corners=CORNERS, floor=speed.FLOORS[0], within=WITHIN):
    """Fewest sites among the orders near the fastest at every corner, then the least CLK capacitance."""
    best = fastest(outcomes, corners, floor)
    candidates = [o for o in holding(outcomes, corners, floor) if near(o, best, within)]
    return min(candidates, key=lambda o: (o.sites, o.clk_cap, not o.current))


def table(outcomes, kept, best, corners=CORNERS):
    timed = " | ".join(f"settled {corner} (ps) | lowest held {corner} (VDD)" for corner in corners)
    lines = [f"| variant | NMOS order | PMOS order | sites | area (um2) | CLK (fF) | Y wiring (fF) "
             f"| Y diffusion (um2) | foot wiring (fF) | foot diffusion (um2) | {timed} | note |",
             "|---|---|---|---|---|---|---|---|---|---|" + "---|---|" * len(corners) + "---|"]
    for o in outcomes:
        notes = [word for word, flag in (("today's", o.current), ("kept", o is kept)) if flag]
        if not o.drawn:
            lines.append(f"| {o.label} | {o.nmos} | {o.pmos} |" + " |" * (7 + 2 * len(corners)) + " "
                         + "; ".join(notes + [o.failure]) + " |")
            continue
        if o not in holding([o]):
            notes.append(f"under {speed.FLOORS[0]} VDD")
        elif not near(o, best):
            notes.append(f"over {WITHIN:.0%} from the fastest")
        (_, y_wiring, y_area), (_, foot_wiring, foot_area) = o.nets
        figures = " | ".join(f"{o.at(corner).settled * 1e12:.1f} | {o.at(corner).held_min:.3f}" for corner in corners)
        lines.append(f"| {o.label} | {o.nmos} | {o.pmos} | {o.sites} | {o.area:.2f} | {o.clk_cap * 1e15:.2f} | "
                     f"{y_wiring:.3f} | {y_area:.4f} | {foot_wiring:.3f} | {foot_area:.4f} | {figures} | "
                     f"{', '.join(notes)} |")
    return lines


def report(by_cell, step_ps, made_by, corners=CORNERS):
    lines = [f"<!-- generated by {made_by} -->", ""]
    kept = {}
    for name, outcomes in by_cell.items():
        choice = pick(outcomes, corners)
        best = fastest(outcomes, corners)
        kept[name] = choice
        drawn = sum(o.drawn for o in outcomes)
        orders = len({o.label[:-1] for o in outcomes})
        bounds = " and ".join(f"{best[corner] * 1e12:.1f} ps at {corner}" for corner in corners)
        lines += [f"### {name}", "",
                  f"{orders} orders, each with its mirror image (sides a and b), {len(outcomes)} drawings tried, "
                  f"{drawn} drawn, extracted and timed on the speed bench at {' and '.join(corners)} and a phase "
                  f"step of {step_ps:g} ps.", "",
                  f"The fastest orders that hold {speed.FLOORS[0]} VDD settle in {bounds}. Variant {choice.label} "
                  f"is kept, with {choice.sites} sites and {choice.clk_cap * 1e15:.2f} fF on CLK: the fewest sites "
                  f"within {WITHIN:.0%} of the fastest at every corner, and then the least CLK capacitance.", ""]
        lines += table(outcomes, choice, best, corners) + [""]
    return "\n".join(lines), kept


def study(names, step_ps, jobs, out, extracted=speed.EXTRACTED, magic="magic", signoff="signoff"):
    # a missing tool would otherwise show as a failure of every variant
    magic = layout.find_magic(magic)
    if shutil.which(signoff) is None:
        raise OrderError(f"signoff not found ('{signoff}' is not an executable on PATH)")
    out = Path(out)
    made_by = (f"python3 -m ovtri.orders --step {step_ps:g} --jobs {jobs} --out {out} "
               + " ".join(names) + f" ({speed.provenance()})")
    tasks = []
    for name in names:
        for variant in variants(c.by_name(name)):
            tasks.append((variant, out / "runs" / name / f"variant_{variant.label}", step_ps, extracted, magic,
                          signoff))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(run_variant, tasks))
    by_cell = {name: [o for o in outcomes if o.cell == name] for name in names}
    text, kept = report(by_cell, step_ps, made_by)
    out.mkdir(parents=True, exist_ok=True)
    (out / "orders.md").write_text(text)
    return kept


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovtri.orders", description=__doc__)
    parser.add_argument("cells", nargs="*", default=["ovtri_oplinv_1", "ovtri_oplnor3_1"])
    parser.add_argument("--step", type=float, default=speed.STEP_PS, help="phase step in ps")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/orders")
    parser.add_argument("--extracted", default=str(speed.EXTRACTED), help="folder with the kit cells' netlists")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1 or args.step < 0:
            raise OrderError("--jobs must be at least 1 and --step at least 0")
        kept = study(args.cells, args.step, args.jobs, args.out, args.extracted)
    except (OrderError, layout.LayoutError, generator.DescriptionError, BenchError) as error:
        print(f"ovtri.orders: {error}", file=sys.stderr)
        return 2
    for name, outcome in kept.items():
        settled = ", ".join(f"{outcome.at(corner).settled * 1e12:.1f} ps at {corner}" for corner in CORNERS)
        print(f"{name}: keep variant {outcome.label} ({outcome.nmos} / {outcome.pmos}), {outcome.sites} sites, "
              f"CLK {outcome.clk_cap * 1e15:.2f} fF, settled {settled}")
    print(f"tables in {Path(args.out) / 'orders.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
