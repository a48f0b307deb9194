"""Change of every table value, OPL input check, pin capacitance and leakage state of one ovtri.char run against a
reference run."""
import argparse
import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

# Liberty name, output edge and key of each table in the results of ovtri.char
TABLES = (
    ("cell_rise", "rise", "delay"),
    ("rise_transition", "rise", "slew"),
    ("cell_fall", "fall", "delay"),
    ("fall_transition", "fall", "slew"),
    ("rise_power", "rise", "energy"),
    ("fall_power", "fall", "energy"),
)
CAPACITANCES = (("rise_capacitance", "rise"), ("fall_capacitance", "fall"))
CHECK = "non_seq_setup_rising"
KINDS = tuple(name for name, _, _ in TABLES) + (CHECK,) + tuple(name for name, _ in CAPACITANCES) + ("leakage",)


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Change:
    kind: str
    where: str         # corner, cell, pin and grid point or state
    percent: float
    moved: bool = False  # the table point took another side state


@dataclass(frozen=True)
class Summary:
    kind: str
    count: int
    median: float      # %, of the absolute changes
    worst: Change      # the largest absolute change with its sign, the first in reading order on a tie
    held: Change       # the same over the points that kept their side state, None where none did
    moved: int         # points that took another side state


# READING

def load(folder):
    """Results of ovtri.char by corner, from every CORNER.json of a folder."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise CompareError(f"{folder} holds no results of ovtri.char")
    found = {}
    for path in paths:
        try:
            data = json.loads(path.read_text())
            grid = dict(data["grid"])
            if "constraint" in data:
                grid["constraint"] = data["constraint"]
            found[path.stem] = (grid, data["cells"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CompareError(f"{path} is not a result of ovtri.char ({error!r})") from error
    return found


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where}: {value!r} is not a finite number")
    return float(value)


def field(entry, key, where):
    try:
        return entry[key]
    except (KeyError, TypeError, IndexError) as error:
        raise CompareError(f"{where}: no {key}") from error


def by_name(entries, key, where):
    found = {}
    for entry in entries:
        name = field(entry, key, where)
        if name in found:
            raise CompareError(f"{where}: {key} {name} is given twice")
        found[name] = entry
    return found


def matched(reference, candidate, what, where):
    if list(reference) != list(candidate):
        raise CompareError(f"{where}: {what} {', '.join(map(str, reference))} in the reference, "
                           f"{', '.join(map(str, candidate))} in the candidate")


# CHANGES

def relative(candidate, reference, scale, where):
    if candidate == reference:
        return 0.0
    if scale == 0:
        raise CompareError(f"{where}: the reference value 0 gives no relative change")
    return (candidate - reference) / abs(scale) * 100


def table_changes(kind, key, reference, candidate, moved, grid, where, units=("ns", "pF")):
    slews, loads = grid["slews"], grid["loads"]
    rows = {}
    for label, rows_of in (("reference", reference), ("candidate", candidate)):
        if len(rows_of) != len(slews) or any(len(row) != len(loads) for row in rows_of):
            raise CompareError(f"{where} {kind}: the {label} table is not {len(slews)} by {len(loads)}")
        rows[label] = [[number(value, f"{where} {kind} {label}") for value in row] for row in rows_of]
    # energies and checks cross zero, so they are scaled by the table's largest value
    largest = max(abs(value) for row in rows["reference"] for value in row) if key in ("energy", CHECK) else None
    changes = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            ref = rows["reference"][i][j]
            point = f"{where} at {slew:g} {units[0]}, {load:g} {units[1]}"
            change = relative(rows["candidate"][i][j], ref, largest or ref, point)
            changes.append(Change(kind, point, change, moved[i][j]))
    return changes


def arc_changes(reference, candidate, grid, where):
    changes = []
    for kind, out, key in TABLES:
        tables = [field(field(field(arc, "tables", where), out, where), key, where) for arc in (reference, candidate)]
        states = [field(field(field(arc, "tables", where), out, where), "state", where)
                  for arc in (reference, candidate)]
        shape = [len(grid["slews"])] + [len(grid["loads"])] * len(grid["slews"])
        for label, table in zip(("reference", "candidate"), states):
            if not isinstance(table, list) or [len(table)] + [len(row) for row in table] != shape:
                raise CompareError(f"{where} {kind}: the {label} side states are not {shape[0]} by {shape[1]}")
        moved = [[a != b for a, b in zip(row_a, row_b)] for row_a, row_b in zip(*states)]
        changes += table_changes(kind, key, *tables, moved, grid, where)
    for kind, edge in CAPACITANCES:
        ref, cand = (number(field(field(field(arc, "capacitance", where), edge, where), "mean", where),
                            f"{where} {kind}") for arc in (reference, candidate))
        changes.append(Change(kind, where, relative(cand, ref, ref, f"{where} {kind}")))
    return changes


def check_changes(reference, candidate, grid, where):
    """Changes of the OPL input checks of one cell, each scaled by the largest check of its table."""
    ref_checks, cand_checks = (by_name(cell.get("checks", []), "pin", where) for cell in (reference, candidate))
    matched(ref_checks, cand_checks, "input checks of", where)
    if not ref_checks:
        return []
    constraint = field(grid, "constraint", where)
    shape = {"slews": field(constraint, 0, where), "loads": field(constraint, 1, where)}
    found = []
    for pin, ref_check in ref_checks.items():
        tables = [field(check, "values", f"{where} {pin}") for check in (ref_check, cand_checks[pin])]
        moved = [[False] * len(shape["loads"]) for _ in shape["slews"]]
        found += table_changes(CHECK, CHECK, *tables, moved, shape, f"{where} {pin}", ("ns", "ns"))
    return found


def changes(reference, candidate):
    """Every change in reading order (corner, cell, pin)."""
    matched(reference, candidate, "corners", "results")
    found = []
    for corner in reference:
        grid, ref_cells = reference[corner]
        cand_grid, cand_cells = candidate[corner]
        if grid != cand_grid:
            raise CompareError(f"{corner}: the grids differ")
        ref_cells, cand_cells = by_name(ref_cells, "name", corner), by_name(cand_cells, "name", corner)
        matched(ref_cells, cand_cells, "cells", corner)
        for name, ref_cell in ref_cells.items():
            where = f"{corner} {name}"
            cand_cell = cand_cells[name]
            ref_arcs, cand_arcs = (by_name(field(cell, "arcs", where), "pin", where) for cell in (ref_cell, cand_cell))
            matched(ref_arcs, cand_arcs, "arcs from", where)
            for pin, ref_arc in ref_arcs.items():
                found += arc_changes(ref_arc, cand_arcs[pin], grid, f"{where} {pin}")
            found += check_changes(ref_cell, cand_cell, grid, where)
            ref_leak, cand_leak = (field(cell, "leakage", where) for cell in (ref_cell, cand_cell))
            if len(ref_leak) != len(cand_leak):
                raise CompareError(f"{where}: {len(ref_leak)} leakage states in the reference, {len(cand_leak)} "
                                   "in the candidate")
            for ref_state, cand_state in zip(ref_leak, cand_leak):
                state = field(ref_state, "state", where)
                if field(cand_state, "state", where) != state:
                    raise CompareError(f"{where}: leakage states in another order")
                label = f"{where} leakage {state}"
                ref, cand = (number(field(entry, "power", label), label) for entry in (ref_state, cand_state))
                found.append(Change("leakage", label, relative(cand, ref, ref, label)))
    return found


def worst(found):
    if not found:
        return None
    chosen = found[0]
    for change in found[1:]:
        if abs(change.percent) > abs(chosen.percent):
            chosen = change
    return chosen


def summary(found):
    """Median of the absolute changes and the worst change of each kind, in the order of KINDS."""
    result = []
    for kind in KINDS:
        of_kind = [change for change in found if change.kind == kind]
        if of_kind:
            result.append(Summary(kind, len(of_kind), statistics.median(abs(c.percent) for c in of_kind),
                                  worst(of_kind), worst([change for change in of_kind if not change.moved]),
                                  sum(change.moved for change in of_kind)))
    return result


def report(summaries):
    lines = ["| kind | values | median change (%) | worst change (%) | worst at | points of another state | "
             "worst where the state held (%) | at |",
             "|---|---:|---:|---:|---|---:|---:|---|"]
    for entry in summaries:
        held = (f"{entry.held.percent:+.3f} | {entry.held.where}" if entry.held else "none | ")
        lines.append(f"| {entry.kind} | {entry.count} | {entry.median:.3f} | {entry.worst.percent:+.3f} | "
                     f"{entry.worst.where} | {entry.moved} | {held} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.compare", description=__doc__)
    parser.add_argument("reference", help="folder of the reference run's CORNER.json")
    parser.add_argument("candidate", help="folder of the candidate run's CORNER.json")
    args = parser.parse_args(argv)
    try:
        found = changes(load(args.reference), load(args.candidate))
    except CompareError as error:
        print(f"ovtri.compare: {error}", file=sys.stderr)
        return 2
    print("Changes are (candidate - reference) / reference, and for energies (candidate - reference) / the largest "
          "reference value of the table.\n")
    print(report(summary(found)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
