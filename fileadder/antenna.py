"""Antenna areas from cell layouts"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fileadder.layout import LAYERS

CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")
LINKS = (("GatPoly", "Cont"), ("diffusion", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"))


@dataclass(frozen=True)
class Areas:
    """Gate oxide and diffusion on one net, in um2."""

    gate: float = 0.0
    diffusion: float = 0.0

    def __add__(self, other):
        return Areas(self.gate + other.gate, self.diffusion + other.diffusion)


def read(gds_path, name):
    """The named cell of a GDS file."""
    path = Path(gds_path)
    if not path.is_file():
        raise ValueError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file:")[0]
        raise ValueError(f"{path}: not a readable GDS file ({reason})") from None
    top = layout.cell(name)
    if top is None:
        raise ValueError(f"{path}: no cell {name}")
    return layout, top


def trace(layout, top):
    """Areas of every labelled net of a cell, by name."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in ("Activ",) + CONDUCTORS}

    # Split the diffusion at the gates. A diffusion shared by two devices is one piece and counts once.
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    extractor.register(layers["diffusion"], "diffusion")

    # Connect through contacts and vias, and name nets by their labels
    for name in CONDUCTORS + ("diffusion",):
        extractor.connect(layers[name])
    for lower, upper in LINKS:
        extractor.connect(layers[lower], layers[upper])
    for metal in ("Metal1", "Metal2"):
        text = extractor.make_text_layer(layout.layer(*LAYERS[f"{metal}.text"]), f"{metal}.text")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()

    # Measure each net's gates and diffusion
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    scale = layout.dbu ** 2
    areas = {}
    for net in extractor.netlist().circuit_by_name(top.name).each_net():
        if not net.name:
            continue
        names = sorted(set(net.name.split(",")))
        if len(names) > 1:
            raise ValueError(f"{top.name}: labels {' and '.join(names)} are on one net")
        poly = extractor.shapes_of_net(net, layers["GatPoly"], True)
        diffusion = extractor.shapes_of_net(net, layers["diffusion"], True)
        found = Areas((poly & activ).area() * scale, diffusion.area() * scale)
        areas[names[0]] = areas.get(names[0], Areas()) + found
    return areas
