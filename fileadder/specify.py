"""Verilog specify delays from the typical Liberty"""

import argparse
import sys
from pathlib import Path

from fileadder import ROOT
from fileadder import cells as cell_table
from fileadder import liberty, views

TYPICAL = "fileadder_typ_1p20V_25C.lib"

# Table point of every specify delay: second input slew, second load
POINT = (1, 1)


def delays(library, cell):
    """(related, output) to (rise, fall) delay in ns at POINT, for every arc of the cell in the Liberty."""
    found = {}
    group = library.find("cell", cell.name)
    for output in cell.outputs:
        pin = group.find("pin", output) if group else None
        if pin is None:
            raise liberty.LibertyError(f"the Liberty has no pin {output} of {cell.name}")
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            where = f"{cell.name} arc {related} to {output}"
            found[(related, output)] = tuple(liberty.value(timing, kind, POINT, where)
                                             for kind in ("cell_rise", "cell_fall"))
    return found


def write(names, out):
    path = Path(out) / "lib" / TYPICAL
    library = liberty.read(path)
    for name in names:
        cell = cell_table.get(name)
        if cell.kind != "logic":
            continue
        target = Path(out) / "verilog" / f"{cell.name}.v"
        target.write_text(views.verilog(cell, delays(library, cell), f"build/lib/{TYPICAL}"))
        print(f"specify: {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.specify")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        write(args.cells or list(cell_table.CELLS), args.out)
    except (liberty.LibertyError, cell_table.CellError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
