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
from ovtri import generator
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
    drawing = generator.draw(cell)
    width = t.cell_width(drawing.sites)
    lines = [
        f"random seed {MAGIC_SEED}",
        f"cellname rename (UNNAMED) {cell.name}",
        f"load {cell.name}",
    ]
    for layer, (x1, y1, x2, y2), _ in drawing.shapes:
        lines.append(f"box {x1} {y1} {x2} {y2}")
        lines.append(f"paint {layer}")

    # ports in schematic order
    index = 1
    for pin in list(cell.inputs) + ([cell.output] if cell.output else []):
        x, y = drawing.pins[pin]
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
