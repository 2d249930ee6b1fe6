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
    return top.name, len(list(top.each_child_cell())), landing_gap(layout, top)


def landing_gap(layout, top, reach=3000):
    """Landings of the power via stacks on Metal2, and the nearest cell pin to any of them, in um.

    Signal routes start on the cells' Metal2 pins, so every Via1 in the top cell belongs to the grid."""
    def region(layer, cells):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        shapes = top.begin_shapes_rec(index)
        if cells:
            shapes.unselect_all_cells()
            shapes.select_cells("fa_*")
        else:
            shapes.unselect_cells("fa_*")
        return db.Region(shapes)

    # Routing and its vias lie outside the library's cells
    via1 = region((19, 0), False)
    landings = region((10, 0), False).interacting(via1)
    pins = region((10, 2), True)
    if landings.is_empty() or pins.is_empty():
        raise ValueError("no power via landing or no cell pin on Metal2")
    pairs = landings.separation_check(pins, reach, False, db.Metrics.Euclidian)
    gaps = [pair.distance() for pair in pairs.each()]
    nearest = min(gaps) * layout.dbu if gaps else reach * layout.dbu
    return landings.count(), nearest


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
        name, masters, (landings, nearest) = stream(args.def_path, args.gds_path, args.lef, args.cells, args.map)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {name} written with {masters} cell masters")
    print(f"stream: {landings} power via landings on Metal2, the nearest cell pin {nearest:.3f} um away")
    return 0


if __name__ == "__main__":
    sys.exit(main())
