"""Cell layout pictures for the datasheet"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from fileadder import ROOT
from fileadder import cells as cell_table
from fileadder.layout import LAYERS

# Layer, fill colour and stipple, drawn bottom up
STYLE = (
    ("NWell", 0x909090, 5),
    ("pSD", 0xe8a0a0, 5),
    ("Activ", 0x20b020, 2),
    ("GatPoly", 0xd02020, 2),
    ("Cont", 0x202020, 0),
    ("Metal1", 0x3060ff, 2),
    ("Via1", 0xff20ff, 0),
    ("Metal2", 0xc8a000, 2),
    ("prBoundary", 0x000000, 1),
    ("Metal1.text", 0x000000, 0),
    ("Metal2.text", 0x000000, 0),
)

# Routing layers of a block, by GDS number
ROUTING = (
    ((30, 0), 0x00a0a0, 2),
    ((49, 0), 0x004040, 0),
    ((50, 0), 0x8040c0, 2),
    ((66, 0), 0x201040, 0),
    ((67, 0), 0xe06000, 3),
    ((30, 25), 0x000000, 0),
    ((67, 25), 0x000000, 0),
)
PIXELS_PER_UM = 200


def draw(gds, png, routing=False, pixels=None):
    layout = db.Layout()
    layout.read(str(gds))
    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.12")
    view.clear_layers()

    # Add the layers in drawing order
    styles = [(LAYERS[name], colour, stipple) for name, colour, stipple in STYLE]
    if routing:
        styles = [style for style in styles if style[0][1] != 25] + list(ROUTING)
    for (layer, datatype), colour, stipple in styles:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)

    # Frame the cell with a margin for the rails and the well
    view.max_hier()
    bounds = layout.top_cell().dbbox().enlarged(0.3, 0.3)
    view.zoom_box(bounds)
    scale = pixels / bounds.width() if pixels else PIXELS_PER_UM
    view.save_image(str(png), round(bounds.width() * scale), round(bounds.height() * scale))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.picture")
    parser.add_argument("cells", nargs="*", help="cell names")
    parser.add_argument("--block", help="a routed block's GDS, drawn with its routing layers into --out")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "cells"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    if args.block:
        block = Path(args.block)
        if not block.is_file():
            print(f"picture: {block} is missing; run make block", file=sys.stderr)
            return 1
        draw(block, out, routing=True, pixels=1400)
        print(f"picture: {out}")
        return 0
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        cell = cell_table.get(name)
        gds = cell.folder(args.build, "gds") / f"{cell.name}.gds"
        if not gds.is_file():
            print(f"picture: {gds} is missing; run make cell CELL={cell.name}", file=sys.stderr)
            return 1
        draw(gds, out / f"{cell.name}.png")
        print(f"picture: {out / (cell.name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
