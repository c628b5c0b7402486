import argparse
import sys
import time
from pathlib import Path

import klayout.db as db


class FlowError(Exception):
    pass


def top_cell_of(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FlowError(f"{path} cannot be read: {error}")
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise FlowError(f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}), not one")
    return tops[0]


def read_def(def_path, lef_paths, map_path):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(map_path)
    config.lef_files = [str(path.resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.create_other_layers = False
    config.dbu = 0.001
    # Macros become empty cells named after them (ghost cells), to be filled from the cells' GDS.
    config.macro_resolution_mode = 2
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise FlowError(f"{def_path} cannot be read: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise FlowError(f"{def_path} gave {len(tops)} top cells, not one")
    return layout, tops[0]


def merge(def_path, lef_paths, gds_paths, map_path, out_path):
    for path in [def_path, map_path, *lef_paths, *gds_paths]:
        if not path.is_file():
            raise FlowError(f"{path} does not exist")

    # CELL LAYOUTS
    gds_of = {}
    for path in gds_paths:
        name = top_cell_of(path)
        if name in gds_of:
            raise FlowError(f"cell {name} is in both {gds_of[name]} and {path}")
        gds_of[name] = path

    # BLOCK
    layout, top = read_def(def_path, lef_paths, map_path)
    used = sorted(layout.cell(index).name for index in top.each_child_cell()
                  if layout.cell(index).is_ghost_cell())
    if not used:
        raise FlowError(f"{def_path} places no cell")
    missing = [name for name in used if name not in gds_of]
    if missing:
        raise FlowError(f"no GDS for {', '.join(missing)} (placed in {def_path})")

    # Reading a cell's GDS into the block fills the ghost cell of the same name.
    for name in used:
        layout.read(str(gds_of[name]))
    for name in used:
        cell = layout.cell(name)
        if cell is None or cell.is_ghost_cell() or cell.is_empty():
            raise FlowError(f"cell {name} is still empty after reading {gds_of[name]}")
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top.name]:
        raise FlowError(f"the merged layout has top cells {', '.join(tops)}, not only {top.name}")

    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    return top.name, used


def main(argv=None):
    parser = argparse.ArgumentParser(description="DEF and cell GDS -> block GDS")
    parser.add_argument("--def", dest="def_path", type=Path, required=True)
    parser.add_argument("--lef", type=Path, action="append", required=True,
                        help="technology LEF first, then site and cell LEFs")
    parser.add_argument("--gds", type=Path, action="append", required=True, help="one GDS per cell")
    parser.add_argument("--map", type=Path, required=True, help="the kit's LEF/DEF layer map")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        top, used = merge(args.def_path, args.lef, args.gds, args.map, args.out)
    except FlowError as error:
        print(f"gds.py: {error}", file=sys.stderr)
        return 1
    print(f"gds.py: {args.out}: {top} with {', '.join(used)} in {time.monotonic() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
