"""Block GDS from the routed DEF and the cells' GDS"""

import argparse
import sys
from pathlib import Path

import klayout.db as db


def stream(def_path, gds_path, lefs, cells, layer_map):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # The reader takes relative paths from the DEF's folder
    config.map_file = str(Path(layer_map).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False

    # Take every cell from its own GDS, never from its LEF abstract
    config.macro_layout_files = [str(Path(path).resolve()) for path in cells]
    config.macro_resolution_mode = 2
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.top_cell()
    missing = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if missing:
        raise ValueError(f"no GDS for {', '.join(sorted(missing))}")
    layout.write(str(gds_path))
    return top.name, len(list(top.each_child_cell()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 flow/stream.py")
    parser.add_argument("def_path")
    parser.add_argument("gds_path")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--map", required=True)
    args = parser.parse_args(argv)
    print(f"stream: {args.def_path} to {args.gds_path}")
    try:
        name, masters = stream(args.def_path, args.gds_path, args.lef, args.cells, args.map)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {name} written with {masters} cell masters")
    return 0


if __name__ == "__main__":
    sys.exit(main())
