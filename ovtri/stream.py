"""Stream the routed block to GDS with our cells' GDS in place of their LEF views."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

TOP = "ovtri_block"


class StreamError(Exception):
    pass


def technology(pdk_root):
    tech_file = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt"
    if not tech_file.is_file():
        raise StreamError(f"the kit's KLayout technology {tech_file} is missing")
    tech = db.Technology()
    tech.load(str(tech_file))
    options = tech.load_layout_options
    options.lefdef_config.map_file = str(tech_file.parent / "sg13g2.map")
    return options


def lef_files(tech_lef, lef_dir):
    files = [Path(tech_lef), Path(lef_dir) / "ovtri_site.lef"]
    files += sorted(p for p in Path(lef_dir).glob("ovtri_*_*.lef"))
    for path in files:
        if not path.is_file():
            raise StreamError(f"missing LEF {path}")
    return [str(p.resolve()) for p in files]


def stream(def_path, gds_dir, out, pdk_root, lef_dir="lef"):
    if not Path(def_path).is_file():
        raise StreamError(f"missing DEF {def_path}")
    options = technology(pdk_root)
    tech_lef = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    options.lefdef_config.lef_files = lef_files(tech_lef, lef_dir)
    options.lefdef_config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.cell(TOP)
    if top is None:
        raise StreamError(f"{def_path} has no design {TOP}")

    # the LEF views of our cells are emptied and filled again from their GDS
    placed = sorted({layout.cell(i.cell_index).name for i in top.each_inst()})
    ours = [name for name in placed if not name.startswith("VIA_")]
    for name in ours:
        layout.cell(name).clear()
    for name in ours:
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.is_file():
            raise StreamError(f"{name} is placed in the block and {gds} is missing")
        layout.read(str(gds))

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(TOP).copy_tree(top)
    for cell in result.each_cell():
        if cell.name != TOP and cell.is_empty():
            raise StreamError(f"cell {cell.name} is empty in the streamed block")

    # written beside and renamed, so that a failed write leaves no block behind
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.stem + ".partial" + out.suffix)
    result.write(str(partial))
    partial.replace(out)
    return ours


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ovtri.stream", description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--gds", required=True, help="folder of our cells' GDS")
    parser.add_argument("--lef", default="lef", help="folder of our cells' LEF")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise StreamError("PDK_ROOT is not set")
        cells = stream(args.def_path, args.gds, args.out, pdk_root, args.lef)
    except StreamError as error:
        print(f"ovtri stream: {error}", file=sys.stderr)
        return 1
    print(f"ovtri stream: {args.out} with {len(cells)} cells: {' '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
