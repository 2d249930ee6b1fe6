"""Wire capacitance of extracted nets"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT
from fileadder.cells import CELLS

EXTRACTED = ROOT / "build/extracted"


class WiringError(Exception):
    pass


@dataclass(frozen=True)
class Output:
    cell: str
    pin: str
    wire: float
    neighbour: str
    neighbour_wire: float = None


def capacitors(path, cell):
    """Ports of one cell's extracted subcircuit and (net, net, farads) of every capacitor in it."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist; run make extract")
    ports, found = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()

        # Skip everything before the cell's own subcircuit
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = words[2:]
            continue
        if keyword == ".ends":
            return ports, found
        if keyword[0] != "c":
            continue

        # Take a capacitor only as name, two nets and a plain positive value
        try:
            if len(words) != 4:
                raise ValueError
            value = float(words[3])
            if not (math.isfinite(value) and value > 0):
                raise ValueError
        except ValueError:
            raise WiringError(f"{path} line {number}: can't read the capacitor {line.strip()!r}") from None
        found.append((words[1], words[2], value))
    raise WiringError(f"{path}: no complete .subckt {cell}")


def net_capacitance(path, cell, net):
    """Sum in fF of every capacitor with net on either terminal, whatever the other one is."""
    _, found = capacitors(path, cell)
    name = net.lower()
    touching = [value for first, second, value in found if name in (first.lower(), second.lower())]
    if not touching:
        raise WiringError(f"{path}: {cell} has no capacitor on net {net}")
    return math.fsum(touching) * 1e15


def outputs(folder=EXTRACTED):
    """Every output of every logic cell with its wire, beside the kit neighbour's on the same pin."""
    folder = Path(folder)
    found = []
    for cell in CELLS.values():
        if cell.kind != "logic":
            continue
        kit = folder / f"{cell.neighbour}.spice"
        ports, _ = capacitors(kit, cell.neighbour)
        for pin in cell.outputs:
            wire = net_capacitance(folder / f"{cell.name}.spice", cell.name, pin)
            neighbour_wire = None
            if pin.lower() in (port.lower() for port in ports):
                neighbour_wire = net_capacitance(kit, cell.neighbour, pin)
            found.append(Output(cell.name, pin, wire, cell.neighbour, neighbour_wire))
    return found


def markdown(rows):
    lines = ["| Cell | Output | Wire (fF) | Kit neighbour | Kit wire (fF) |", "|---|---|---|---|---|"]
    for row in rows:
        theirs = "-" if row.neighbour_wire is None else f"{row.neighbour_wire:.2f}"
        lines.append(f"| `{row.cell}` | {row.pin} | {row.wire:.2f} | `{row.neighbour}` | {theirs} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.wiring")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted netlists")
    args = parser.parse_args(argv)
    try:
        print(markdown(outputs(args.extracted)), end="")
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
