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
from ovtri import generator
from ovtri import layout
from ovtri import parasitics
from ovtri import speed
from ovtri.bench import BenchError

TYPICAL = "typ_1p20V_25C"
CONFIG = ("signoff/ovtri.toml", "signoff/ovtri.limits.toml")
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
class Outcome:
    cell: str
    label: str
    nmos: str
    pmos: str
    current: bool
    failure: str = ""                  # why the variant has no figures
    sites: int = 0
    nets: tuple = ()                   # (net, wiring fF, diffusion um2) for Y and the foot node
    settled: float = 0.0               # s
    slides: float = 0.0
    held_min: float = 0.0

    @property
    def drawn(self):
        return not self.failure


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
        chain = chain_of(cell.name)
        shutil.copyfile(Path(extracted) / f"{chain.kit}.spice", netlist.parent / f"{chain.kit}.spice")
        (result,) = speed.run(TYPICAL, step_ps, folder / "speed", netlist.parent, chains=(chain,),
                              made_by=f"python3 -m ovtri.orders, variant {variant.label} of {cell.name}")
    except (layout.LayoutError, OrderError, parasitics.ParasiticsError, BenchError) as error:
        return Outcome(**base, failure=str(error).splitlines()[0])
    return Outcome(**base, sites=sites, nets=nets, settled=result.settled, slides=result.slides,
                   held_min=result.held_min)


# PICK AND REPORT

def pick(outcomes, floor=speed.FLOORS[0]):
    """The drawn outcome whose chain settles soonest with its held outputs at floor or above."""
    holding = [o for o in outcomes if o.drawn and o.held_min >= floor]
    if not holding:
        raise OrderError(f"no order of {outcomes[0].cell if outcomes else 'the cell'} holds {floor} VDD")
    return min(holding, key=lambda o: (o.settled, not o.current))


def table(outcomes, kept):
    lines = ["| variant | NMOS order | PMOS order | sites | Y wiring (fF) | Y diffusion (um2) | foot wiring (fF) "
             "| foot diffusion (um2) | settled (ps) | slides' (ps) | lowest held (VDD) | note |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for o in outcomes:
        notes = [word for word, flag in (("today's", o.current), ("kept", o is kept)) if flag]
        if not o.drawn:
            lines.append(f"| {o.label} | {o.nmos} | {o.pmos} | | | | | | | | | "
                         + "; ".join(notes + [o.failure]) + " |")
            continue
        (_, y_wiring, y_area), (_, foot_wiring, foot_area) = o.nets
        lines.append(f"| {o.label} | {o.nmos} | {o.pmos} | {o.sites} | {y_wiring:.3f} | {y_area:.4f} | "
                     f"{foot_wiring:.3f} | {foot_area:.4f} | {o.settled * 1e12:.1f} | {o.slides * 1e12:.1f} | "
                     f"{o.held_min:.3f} | {', '.join(notes)} |")
    return lines


def report(by_cell, step_ps, made_by):
    lines = [f"<!-- generated by {made_by} -->", ""]
    kept = {}
    for name, outcomes in by_cell.items():
        choice = pick(outcomes)
        kept[name] = choice
        drawn = sum(o.drawn for o in outcomes)
        orders = len({o.label[:-1] for o in outcomes})
        lines += [f"### {name}", "",
                  f"{orders} orders, each with its mirror image (sides a and b), {len(outcomes)} drawings tried, "
                  f"{drawn} drawn, extracted and timed on the speed bench at {TYPICAL} and a phase step of "
                  f"{step_ps:g} ps.", ""]
        lines += table(outcomes, choice) + [""]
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
        print(f"{name}: keep variant {outcome.label} ({outcome.nmos} / {outcome.pmos}), "
              f"settled {outcome.settled * 1e12:.1f} ps")
    print(f"tables in {Path(args.out) / 'orders.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
