"""Verilog specify delays from the typical Liberty"""

import argparse
import sys
from pathlib import Path

from fileadder import ROOT
from fileadder import cells as cell_table
from fileadder import characterise, liberty, views
from fileadder import config as cfg

TYPICAL = "typ_1p20V_25C"

# Point of every specify delay: the kit index's second input slew and second load, ns and pF,
# which every refined table keeps
POINT = (characterise.SLEWS[1], characterise.LOADS[1])

# Table point of every timing check: the constraint index's first slew, the nearest to POINT's
CHECK_POINT = (0, 0)

EDGES = {"rising": "posedge", "falling": "negedge"}


def delays(library, cell):
    """(related, output) to delays in ns at POINT, for every arc of the cell in the Liberty.

    A combinational or edge arc gives (rise, fall). An enable pin gives Verilog's six transitions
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
                liberty.value_at(timing, table, *POINT, where) for table in ("cell_rise", "cell_fall"))

    found = {}
    for key, kinds in timings.items():
        if len(kinds) == 1 and set(kinds) <= {"combinational", "rising_edge", "falling_edge"}:
            found[key] = next(iter(kinds.values()))
        elif set(kinds) == {"three_state_enable", "three_state_disable"}:
            (on_rise, on_fall), (off_low, off_high) = kinds["three_state_enable"], kinds["three_state_disable"]
            found[key] = (on_rise, on_fall, off_low, on_rise, off_high, on_fall)
        else:
            raise liberty.LibertyError(f"{cell.name} arc {key[0]} to {key[1]} has timing types "
                                       f"{', '.join(sorted(kinds))}; specify takes one combinational or edge "
                                       "arc, or an enable with its disable")
    return found


def edges(library, cell):
    """(related, output) to posedge or negedge, for every edge arc of the cell in the Liberty."""
    found = {}
    for output in cell.outputs:
        for timing in library.find("cell", cell.name).find("pin", output).all("timing"):
            kind = timing.attributes.get("timing_type", "")
            if kind in ("rising_edge", "falling_edge"):
                found[(timing.attributes.get("related_pin"), output)] = EDGES[kind.split("_")[0]]
    return found


def checks(library, cell):
    """Timing checks of the cell at CHECK_POINT, each the larger of its rise and fall tables, in ns:
    (kind, edge, reference pin, data pin or "", limit) for setup, hold and width."""
    group = library.find("cell", cell.name)
    found = []
    for pin in cell.inputs:
        pin_group = group.find("pin", pin)
        if pin_group is None:
            raise liberty.LibertyError(f"the Liberty has no pin {pin} of {cell.name}")
        for timing in pin_group.all("timing"):
            kind = timing.attributes.get("timing_type", "")
            related = timing.attributes.get("related_pin")
            where = f"{cell.name} {kind} of {pin} to {related}"
            tables = [table for table in ("rise_constraint", "fall_constraint") if timing.find(table)]
            if kind == "min_pulse_width":
                for table in tables:
                    edge = "posedge" if table == "rise_constraint" else "negedge"
                    found.append(("width", edge, pin, "", liberty.value(timing, table, (CHECK_POINT[0], 0), where)))
            elif kind.startswith(("setup_", "hold_")) and tables:
                limit = max(liberty.value(timing, table, CHECK_POINT, where) for table in tables)
                found.append((kind.split("_")[0], EDGES[kind.split("_")[1]], related, pin, limit))
    return found


def typical_libraries(config, out):
    """The Liberty files that the configuration reads at the typical corner, as built under out."""
    for entry in config.get("corner", []):
        if entry.get("name") == TYPICAL and entry.get("lib"):
            return [Path(out) / "lib" / Path(name).name for name in entry["lib"]]
    raise liberty.LibertyError(f"the configuration names no Liberty file at {TYPICAL}")


def write(names, out, paths):
    libraries = [(path, liberty.read(path)) for path in paths]
    for name in names:
        cell = cell_table.get(name)
        if cell.kind != "logic":
            continue
        holding = [(path, library) for path, library in libraries if library.find("cell", cell.name) is not None]
        if not holding:
            raise liberty.LibertyError(f"{cell.name} is in none of {', '.join(path.name for path in paths)}")
        path, library = holding[0]
        target = cell.folder(out, "verilog") / f"{cell.name}.v"
        target.write_text(views.verilog(cell, delays(library, cell), f"build/lib/{path.name}", edges(library, cell),
                                        checks(library, cell)))
        print(f"specify: {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.specify")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the configuration)")
    parser.add_argument("--config", default=characterise.CONFIG)
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        configuration = cfg.load_config(args.config)
        names = args.cells or configuration.get("library", {}).get("cells", [])
        write(names, args.out, typical_libraries(configuration, args.out))
    except (liberty.LibertyError, cell_table.CellError, characterise.CharacteriseError, cfg.ConfigError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
