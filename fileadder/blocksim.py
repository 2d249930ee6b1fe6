"""Block schematic simulation over the committed operations"""

import argparse
import sys
from pathlib import Path

from fileadder import ROOT
from fileadder import block
from fileadder import characterise as ch
from fileadder import reference
from fileadder import sums

VDD = 1.2


def simulate(steps, folder):
    """The sums bench's figures for these steps, on the schematic at tt, 1.2 V and 25 C."""
    folder = Path(folder)
    netlist = block.build("rf4x4_cla4", ROOT / "build")
    folder.mkdir(parents=True, exist_ok=True)
    cells = sorted({instance.cell for instance in netlist.instances})
    schematics = folder / "cells.spice"
    cards = sums.diode_cards()
    schematics.write_text("".join(sums.without_diodes((ROOT / "spice" / f"{cell}.spice").read_text(), cards)
                                  for cell in cells))

    # Supply what signoff would: models, temperature, VDD and the cells
    title, body = sums.deck(steps).split("\n", 1)
    supplied = [f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25", f".param vdd={VDD}",
                f".include {schematics}", f".include {ROOT / 'build' / 'block' / 'rf4x4_cla4.spice'}"]
    ch.simulate("\n".join([title.replace("rf4x4_cla4", "rf4x4_cla4 schematic", 1), *supplied, body]),
                folder, "rf4x4_cla4 schematic")
    return sums.figures(steps, sums.read_waves(folder / sums.WAVES), VDD)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.blocksim")
    parser.add_argument("--reads", type=int, default=6, help="reads to simulate after the first writes")
    parser.add_argument("--out", default=str(ROOT / "build" / "blocksim"))
    args = parser.parse_args(argv)
    try:
        chosen, reads = [], 0
        for step in reference.read_operations():
            if not step.write:
                if reads == args.reads:
                    break
                reads += 1
            chosen.append(step)
        values = simulate(chosen, args.out)
    except (reference.OperationsError, block.BlockError, ch.CharacteriseError, sums.SumsError) as error:
        print(f"blocksim: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"blocksim: {name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
