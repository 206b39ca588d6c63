"""Merge the routed DEF of a block with the GDS of the cells it places, into one GDS."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db


class MergeError(Exception):
    pass


def def_options(lefs, layer_map):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.dbu = 0.001
    return options


def merge(def_path, lefs, layer_map, views, top, output):
    for path in [def_path, layer_map, *lefs]:
        if not Path(path).is_file():
            raise MergeError(f"missing input {path}")

    # The DEF reader makes a dummy of a macro that no LEF holds, and a flipped row then places it wrongly.
    macros = set()
    for path in lefs:
        macros.update(re.findall(r"^MACRO\s+(\S+)", Path(path).read_text(), flags=re.MULTILINE))

    layout = db.Layout()
    layout.read(str(def_path), def_options(lefs, layer_map))
    if not layout.has_cell(top):
        raise MergeError(f"{def_path} holds no design {top}")

    # CELL GDS
    # The DEF reader leaves a placeholder for every placed macro. Each is emptied and filled from the cell's
    # own GDS (VIEWS/CELL/CELL.gds, beside the LEF of the same build), so that no LEF geometry reaches the merged layout.
    top_cell = layout.cell(top)
    placed = sorted(layout.cell(index).name for index in top_cell.each_child_cell()
                    if not layout.cell(index).name.startswith("VIA_"))
    for name in placed:
        if name not in macros:
            raise MergeError(f"no LEF holds cell {name}")
        path = Path(views) / name / f"{name}.gds"
        if not path.is_file():
            raise MergeError(f"missing cell GDS {path} for {name}")
        layout.cell(name).clear()
        layout.read(str(path))
        if layout.cell(name).is_empty():
            raise MergeError(f"{path} holds no shapes of cell {name}")

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top).copy_tree(top_cell)
    strays = [cell.name for cell in merged.each_cell() if cell.name != top and cell.parent_cells() == 0]
    if strays:
        raise MergeError(f"cells outside {top}: {', '.join(strays)}")

    # Written beside the output and renamed, so that a failed run leaves no half-written GDS. The stream
    # carries no time stamp, so that every run writes the same bytes.
    output = Path(output)
    partial = output.with_name(output.stem + ".partial.gds")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    merged.write(str(partial), options)
    os.replace(partial, output)
    return placed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", action="append", required=True, help="the technology LEF first, then site and cells")
    parser.add_argument("--map", dest="layer_map", required=True)
    parser.add_argument("--views", required=True, help="the folder that holds CELL/CELL.gds of every cell")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        placed = merge(args.def_path, args.lef, args.layer_map, args.views, args.top, args.output)
    except (MergeError, RuntimeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    print(f"merge: wrote {args.output} with {', '.join(placed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
