"""Draw the ovtri cells in Magic from their Python descriptions."""
import argparse
import os
import shutil
import struct
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ovtri import cells as c
from ovtri import lef
from ovtri import template as t

KITS = {"ihp-sg13g2": "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"}
MAGIC_SEED = 20261220
MAGIC_TIMEOUT = 300


class LayoutError(RuntimeError):
    pass


def rcfile(kit):
    if kit not in KITS:
        raise LayoutError(f"unknown kit '{kit}': ovtri is drawn for {', '.join(KITS)} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / KITS[kit]
    if not path.is_file():
        raise LayoutError(f"Magic start-up file of kit {kit} not found at {path}")
    return path


# GEOMETRY

def box(x1, y1, x2, y2):
    return tuple(t.snap(v) for v in (x1, y1, x2, y2))


def activ_y(kind, width):
    if kind == "n":
        return t.snap(t.NMOS_ACTIV_Y[1] - width), t.NMOS_ACTIV_Y[1]
    return t.PMOS_ACTIV_Y[0], t.snap(t.PMOS_ACTIV_Y[0] + width)


def activ_x(island):
    reach = t.CONT / 2 + t.CONT_ACTIV_ENCLOSURE
    return t.snap(island.items[0].x - reach), t.snap(island.items[-1].x + reach)


def contact_rows(y1, y2):
    span = y2 - y1 - 2 * t.CONT_ACTIV_ENCLOSURE
    count = int((span + t.CONT_SPACE) // (t.CONT + t.CONT_SPACE) + 1e-9)
    if count < 1:
        raise c.DescriptionError(f"finger of {y2 - y1:.3f} um is too narrow for a contact")
    if count == 1:
        bottom = (y1 + y2 - t.CONT) / 2
        return [t.snap(bottom)]
    first = y1 + t.CONT_ACTIV_ENCLOSURE
    last = y2 - t.CONT_ACTIV_ENCLOSURE - t.CONT
    step = (last - first) / (count - 1)
    return [t.snap(first + n * step) for n in range(count)]


def check_cell(cell):
    if not cell.name.startswith("ovtri_"):
        raise c.DescriptionError(f"cell name '{cell.name}' does not start with ovtri_")
    if not isinstance(cell.sites, int) or cell.sites < 1:
        raise c.DescriptionError(f"{cell.name}: width must be a whole number of sites")
    if (cell.nmos is None) != (cell.pmos is None):
        raise c.DescriptionError(f"{cell.name}: a cell has both islands or neither")
    if cell.nmos is None:
        return
    width = t.cell_width(cell.sites)
    for kind, island, limit in (("n", cell.nmos, t.NMOS_FINGER_MAX), ("p", cell.pmos, t.PMOS_FINGER_MAX)):
        if not isinstance(island, c.Island) or not island.items:
            raise c.DescriptionError(f"{cell.name}: {kind}mos island is empty or garbled")
        if not 0 < island.width <= limit + 1e-9:
            raise c.DescriptionError(
                f"{cell.name}: {kind}mos finger {island.width} um is outside 0 to {limit} um")
        for n, item in enumerate(island.items):
            want = c.Diff if n % 2 == 0 else c.Gate
            if not isinstance(item, want):
                raise c.DescriptionError(
                    f"{cell.name}: {kind}mos item {n} should be a {want.__name__}")
        if len(island.items) % 2 == 0:
            raise c.DescriptionError(f"{cell.name}: {kind}mos island must end in a Diff")
        for end in (island.items[0], island.items[-1]):
            if end.x is None:
                raise c.DescriptionError(f"{cell.name}: {kind}mos island ends need contacts")
        left, right = activ_x(island)
        if left < t.SD_EDGE_CLEARANCE or right > t.snap(width - t.SD_EDGE_CLEARANCE):
            raise c.DescriptionError(
                f"{cell.name}: {kind}mos Activ from {left} to {right} um comes within "
                f"{t.SD_EDGE_CLEARANCE} um of a side edge")
    nets = {d.net for d in cell.nmos.items + cell.pmos.items} | {w.net for w in cell.wires}
    for pin in list(cell.inputs) + [cell.output]:
        if pin not in nets:
            raise c.DescriptionError(f"{cell.name}: pin {pin} is drawn nowhere")
        if pin not in cell.pins:
            raise c.DescriptionError(f"{cell.name}: pin {pin} has no label point")


def shapes(cell):
    """Return (magic type, box, net) for every painted shape, in painting order."""
    check_cell(cell)
    width = t.cell_width(cell.sites)
    o = t.RING_OVERHANG
    out = []
    out.append(("nwell", box(-t.NWELL_OVERHANG, t.NWELL_Y[0], width + t.NWELL_OVERHANG, t.NWELL_Y[1]), "VDD"))

    # rings or solid bars
    for tap, cont, outer, hole, rail in (("psd", "psc", t.PTAP_OUTER, t.PTAP_HOLE, t.VSS_Y),
                                         ("nsd", "nsc", t.NTAP_OUTER, t.NTAP_HOLE, t.VDD_Y)):
        net = "VSS" if tap == "psd" else "VDD"
        if cell.nmos is None:
            out.append((tap, box(-o, outer[0], width + o, outer[1]), net))
        else:
            out.append((tap, box(-o, outer[0], width + o, hole[0]), net))
            out.append((tap, box(-o, hole[1], width + o, outer[1]), net))
            side = t.RING_WIDTH
            out.append((tap, box(-o, outer[0], -o + side, outer[1]), net))
            out.append((tap, box(width + o - side, outer[0], width + o, outer[1]), net))
        for x in t.ring_contact_xs(width):
            out.append((cont, box(x - t.CONT / 2, rail - t.CONT / 2, x + t.CONT / 2, rail + t.CONT / 2), net))

    if cell.nmos is not None:
        for kind, island in (("n", cell.nmos), ("p", cell.pmos)):
            out.extend(island_shapes(kind, island))

    half = t.RAIL_WIDTH / 2
    out.append(("m1", box(0, t.VSS_Y - half, width, t.VSS_Y + half), "VSS"))
    out.append(("m1", box(0, t.VDD_Y - half, width, t.VDD_Y + half), "VDD"))
    for wire in cell.wires:
        if len(wire.box) != 4 or wire.box[0] >= wire.box[2] or wire.box[1] >= wire.box[3]:
            raise c.DescriptionError(f"{cell.name}: wire {wire.net} has a garbled box {wire.box}")
        out.append(("m1", box(*wire.box), wire.net))
    return out


def island_shapes(kind, island):
    diff, fet, dcont = ("ndiff", "nmos", "ndc") if kind == "n" else ("pdiff", "pmos", "pdc")
    y1, y2 = activ_y(kind, island.width)
    left, right = activ_x(island)
    out = [(diff, box(left, y1, right, y2), None)]
    rows = contact_rows(y1, y2)
    for item in island.items:
        if isinstance(item, c.Gate):
            half = t.GATE_LENGTH / 2
            gx1, gx2 = item.x - half, item.x + half
            pad_x = t.grid_x(item.pad)
            if kind == "n":
                pad = t.NMOS_PAD_Y
                out.append(("poly", box(gx1, y1 - t.GATE_EXTENSION, gx2, pad[0]), item.net))
            else:
                pad = t.PMOS_PAD_Y
                out.append(("poly", box(gx1, pad[1], gx2, y2 + t.GATE_EXTENSION), item.net))
            out.append((fet, box(gx1, y1, gx2, y2), item.net))
            px1 = min(pad_x - t.PAD_WIDTH / 2, gx1)
            px2 = max(pad_x + t.PAD_WIDTH / 2, gx2)
            out.append(("poly", box(px1, pad[0], px2, pad[1]), item.net))
            cy = (pad[0] + pad[1]) / 2
            out.append(("pc", box(pad_x - t.CONT / 2, cy - t.CONT / 2, pad_x + t.CONT / 2, cy + t.CONT / 2), item.net))
            out.append(("m1", box(pad_x - t.CONT / 2, cy - t.CONT / 2 - t.M1_ENDCAP,
                                  pad_x + t.CONT / 2, cy + t.CONT / 2 + t.M1_ENDCAP), item.net))
        elif item.x is not None:
            if item.rows == "all":
                chosen = rows
            elif item.rows == "top":
                chosen = rows[-1:]
            elif item.rows == "bottom":
                chosen = rows[:1]
            else:
                raise c.DescriptionError(f"contact rows '{item.rows}' of {item.net} are not all, top or bottom")
            x1, x2 = item.x - t.CONT / 2, item.x + t.CONT / 2
            for y in chosen:
                out.append((dcont, box(x1, y, x2, y + t.CONT), item.net))
            m1y1 = chosen[0] - t.M1_ENDCAP
            m1y2 = chosen[-1] + t.CONT + t.M1_ENDCAP
            if item.rail:
                if kind == "n":
                    m1y1 = t.VSS_Y
                else:
                    m1y2 = t.VDD_Y
            out.append(("m1", box(x1, m1y1, x2, m1y2), item.net))
    return out


def fix_timestamps(path):
    """Copy each creation date over the modification date, which Magic sets to the wall clock."""
    data = bytearray(path.read_bytes())
    offset = 0
    while offset + 4 <= len(data):
        length, record = struct.unpack(">HH", data[offset:offset + 4])
        if length < 4:
            raise LayoutError(f"{path}: garbled GDS record at byte {offset}")
        if record in (0x0102, 0x0502):
            data[offset + 16:offset + 28] = data[offset + 4:offset + 16]
        if record == 0x0400:
            break
        offset += length
    else:
        raise LayoutError(f"{path}: GDS ends without ENDLIB")
    path.write_bytes(bytes(data))


# MAGIC SCRIPT

def tcl(cell, gds_name, lef_name):
    width = t.cell_width(cell.sites)
    lines = [
        f"random seed {MAGIC_SEED}",
        f"cellname rename (UNNAMED) {cell.name}",
        f"load {cell.name}",
    ]
    for layer, (x1, y1, x2, y2), _ in shapes(cell):
        lines.append(f"box {x1} {y1} {x2} {y2}")
        lines.append(f"paint {layer}")

    # ports in schematic order
    index = 1
    for pin in list(cell.inputs) + ([cell.output] if cell.output else []):
        x, y = cell.pins[pin]
        direction = "input" if pin in cell.inputs else "output"
        lines += [f"box {t.snap(x - 0.05)} {t.snap(y - 0.05)} {t.snap(x + 0.05)} {t.snap(y + 0.05)}",
                  f"label {pin} c m1", f"port make {index}",
                  "port use signal", f"port class {direction}"]
        index += 1
    for pin, y, use in (("VDD", t.VDD_Y, "power"), ("VSS", t.VSS_Y, "ground")):
        lines += [f"box {t.snap(width / 2 - 0.05)} {t.snap(y - 0.05)} {t.snap(width / 2 + 0.05)} {t.snap(y + 0.05)}",
                  f"label {pin} c m1", f"port make {index}",
                  f"port use {use}", "port class inout"]
        index += 1

    lines += [
        f"box 0 0 {width} {t.ROW_HEIGHT}",
        "property FIXED_BBOX [box values]",
        "property LEFclass CORE",
        f"property LEFsite {t.SITE_NAME}",
        "property LEFsymmetry {X Y}",
        "gds datestamp 1766188800",
        f"gds write {gds_name}",
        f"lef write {lef_name} -toplayer",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def find_magic(magic):
    path = shutil.which(magic)
    if path is None:
        raise LayoutError(f"Magic not found ('{magic}' is not an executable on PATH)")
    return path


def build(cell, build_dir, kit="ihp-sg13g2", magic="magic"):
    rc = rcfile(kit)
    build_dir = Path(build_dir)
    gds_out = build_dir / "gds" / f"{cell.name}.gds"
    lef_out = build_dir / "lef" / f"{cell.name}.lef"
    for stale in (gds_out, lef_out):
        stale.unlink(missing_ok=True)
    run = build_dir / "magic" / cell.name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / f"{cell.name}.tcl").write_text(tcl(cell, f"{cell.name}.gds", f"{cell.name}.lef"))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), f"{cell.name}.tcl"]
    try:
        result = subprocess.run(command, cwd=run, capture_output=True, text=True,
                                timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise LayoutError(f"{cell.name}: cannot start Magic ({error})") from error
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"{cell.name}: Magic ran past {MAGIC_TIMEOUT} s") from error
    (run / "magic.log").write_text(result.stdout + result.stderr)
    gds = run / f"{cell.name}.gds"
    raw_lef = run / f"{cell.name}.lef"
    if result.returncode != 0:
        raise LayoutError(f"{cell.name}: Magic exited with {result.returncode}, see {run / 'magic.log'}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"{cell.name}: Magic wrote no GDS, see {run / 'magic.log'}")
    if not raw_lef.is_file() or raw_lef.stat().st_size == 0:
        raise LayoutError(f"{cell.name}: Magic wrote no LEF, see {run / 'magic.log'}")
    fix_timestamps(gds)
    try:
        text = lef.finish(raw_lef.read_text(), cell.name)
    except lef.LefError as error:
        raise LayoutError(f"{cell.name}: {error}") from error
    gds_out.parent.mkdir(parents=True, exist_ok=True)
    lef_out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(gds, gds_out.with_suffix(".tmp"))
    os.replace(gds_out.with_suffix(".tmp"), gds_out)
    lef_out.with_suffix(".tmp").write_text(text)
    os.replace(lef_out.with_suffix(".tmp"), lef_out)
    return gds_out, lef_out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.layout", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: the whole library)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--magic", default="magic")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        rcfile(args.kit)
        magic = find_magic(args.magic)
        chosen = [c.by_name(name) for name in args.cells] if args.cells else c.library()
    except (LayoutError, c.DescriptionError) as error:
        print(f"ovtri.layout: {error}", file=sys.stderr)
        return 2
    try:
        lef.write_site(Path(args.build) / "lef" / f"{t.SITE_NAME}.lef")
    except OSError as error:
        print(f"ovtri.layout: cannot write the build folder {args.build} ({error.strerror})", file=sys.stderr)
        return 1
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {cell.name: pool.submit(build, cell, args.build, args.kit, magic) for cell in chosen}
        for name, future in futures.items():
            try:
                gds, _ = future.result()
                print(f"{name}: {gds}")
            except (LayoutError, c.DescriptionError) as error:
                failures.append(str(error))
            except OSError as error:
                failures.append(f"{name}: cannot write {error.filename} ({error.strerror})")
    for failure in failures:
        print(f"ovtri.layout: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
