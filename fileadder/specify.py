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
    """(related, output) to delays in ns at POINT, for every arc of the cell in the Liberty.

    A combinational arc gives (rise, fall). An enable pin gives Verilog's six transitions
    (0-1, 1-0, 0-z, z-1, 1-z, z-0), where 0-1 and 1-0 take the enable delays."""
    timings = {}
    group = library.find("cell", cell.name)
    for output in cell.outputs:
        pin = group.find("pin", output) if group else None
        if pin is None:
            raise liberty.LibertyError(f"the Liberty has no pin {output} of {cell.name}")
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            where = f"{cell.name} {kind} arc {related} to {output}"
            timings.setdefault((related, output), {})[kind] = tuple(
                liberty.value(timing, table, POINT, where) for table in ("cell_rise", "cell_fall"))

    found = {}
    for key, kinds in timings.items():
        if set(kinds) == {"combinational"}:
            found[key] = kinds["combinational"]
        elif set(kinds) == {"three_state_enable", "three_state_disable"}:
            (on_rise, on_fall), (off_low, off_high) = kinds["three_state_enable"], kinds["three_state_disable"]
            found[key] = (on_rise, on_fall, off_low, on_rise, off_high, on_fall)
        else:
            raise liberty.LibertyError(f"{cell.name} arc {key[0]} to {key[1]} has timing types "
                                       f"{', '.join(sorted(kinds))}; specify takes one combinational arc "
                                       "or an enable with its disable")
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
