"""Merges an instance's top cell with the leaf cells it references into one GDS file."""

import argparse
import os
import sys

import klayout.db as db


def merge(top_path, leaf_folder, out_path):
    layout = db.Layout()
    layout.read(top_path)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{top_path}: expected one top cell, found {len(tops)}")
    top = tops[0]

    # leaf cells arrive as empty ghost cells until their own files are read
    for cell in list(layout.each_cell()):
        if cell.cell_index() == top.cell_index():
            continue
        path = os.path.join(leaf_folder, cell.name + ".gds")
        if not os.path.isfile(path):
            raise ValueError(f"{top.name} references {cell.name}, but {path} does not exist")
        layout.read(path)
    for cell in layout.each_cell():
        if cell.is_ghost_cell() or (cell.cell_index() != top.cell_index() and cell.bbox().empty()):
            raise ValueError(f"{top.name}: cell {cell.name} is still empty after the merge")

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    temporary = out_path + ".tmp"
    layout.write(temporary, options)
    os.replace(temporary, out_path)
    return top.name, sum(1 for _ in layout.each_cell())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True, help="the top cell's GDS, as the tiler wrote it")
    parser.add_argument("--leaves", required=True, help="folder of the leaf GDS files")
    parser.add_argument("--out", required=True, help="merged GDS to write")
    args = parser.parse_args()
    try:
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        name, count = merge(args.top, args.leaves, args.out)
    except (ValueError, RuntimeError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    print(f"merge.py: {args.out}: {name} with {count - 1} leaf cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
