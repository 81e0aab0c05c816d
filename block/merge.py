import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

# The kit's stream map puts routing on datatype 0, pins on 2 and their labels on 25, the
# layers that the kit's LVS reads.
MAP_FILE = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.map"


def fail(message):
    sys.exit(f"block/merge.py: {message}")


def main():
    parser = argparse.ArgumentParser(prog="block/merge.py")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--gds", type=Path, nargs="+", required=True, help="GDS of every cell")
    parser.add_argument("--tech-lef", type=Path, required=True, help="the kit's technology LEF")
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="cell and site LEFs")
    args = parser.parse_args()

    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        fail("PDK_ROOT is not set")
    map_file = Path(root) / MAP_FILE
    for path in [map_file, args.tech_lef, args.def_file, *args.gds, *args.lef]:
        if not path.is_file():
            fail(f"no file {path}")

    # READ
    options = db.LoadLayoutOptions()
    lefdef = options.lefdef_config
    lefdef.map_file = str(map_file.resolve())
    lefdef.lef_files = [str(path.resolve()) for path in [args.tech_lef, *args.lef]]
    lefdef.read_lef_with_def = False
    lefdef.macro_resolution_mode = 2
    lefdef.macro_layout_files = [str(path.resolve()) for path in args.gds]
    lefdef.produce_labels = True
    layout = db.Layout()
    layout.read(str(args.def_file), options)

    # CHECK
    # Every placed cell must come from its GDS, with its devices, and not as an empty box.
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{args.def_file} gives {len(tops)} top cells, expected one")
    top = tops[0]
    names = {path.stem for path in args.gds}
    placed = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    unknown = sorted(name for name in placed if name not in names and not name.startswith("VIA_"))
    if unknown:
        fail(f"placed cells with no GDS given: {', '.join(unknown)}")
    used = placed & names
    if not used:
        fail(f"no cell of {', '.join(sorted(names))} is placed in {args.def_file}")
    empty = sorted(name for name in used if layout.cell(name).is_empty())
    if empty:
        fail(f"cells without layout after the merge: {', '.join(empty)}")

    # WRITE
    args.output.parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.write_context_info = False
    layout.write(str(args.output), save)
    print(f"{args.output}: {top.name}, {len(used)} cells from GDS")


if __name__ == "__main__":
    main()
