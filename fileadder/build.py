"""Build cell views under build/"""

import argparse
import sys
from pathlib import Path

from fileadder import ROOT
from fileadder import cells as cell_table
from fileadder import devices as device_generator
from fileadder import layout, rules, template, views


def build(names, out, kit=device_generator.KIT):
    out = Path(out)
    chosen = [cell_table.get(name) for name in names]
    device_generator.magicrc(kit)
    shape = template.build(rules.load())

    # Generate transistors
    wanted = sorted({d for cell in chosen for d in layout.device_list(cell)})
    print(f"devices: {len(wanted)} from Magic")
    paths = device_generator.generate(wanted, out / "devices", kit) if wanted else {}
    loaded = {}
    for device, path in paths.items():
        reader = layout.Diode if device[0] in device_generator.DIODES else layout.Device
        loaded[device] = reader(path)

    # Draw and write views
    # Leave an unchanged site LEF alone, because the central run may be reading it while the core cells build
    (out / "lef").mkdir(parents=True, exist_ok=True)
    site = out / "lef" / "fa12t_site.lef"
    if not site.is_file() or site.read_text() != views.site_lef():
        site.write_text(views.site_lef())
    for cell in chosen:
        for folder in ("gds", "spice", "lef", "verilog"):
            cell.folder(out, folder).mkdir(parents=True, exist_ok=True)
        gds = cell.folder(out, "gds") / f"{cell.name}.gds"
        layout.write(cell, gds, shape, loaded)
        (cell.folder(out, "spice") / f"{cell.name}.spice").write_text(views.spice(cell))
        (cell.folder(out, "verilog") / f"{cell.name}.v").write_text(views.verilog(cell))
        (cell.folder(out, "lef") / f"{cell.name}.lef").write_text(views.lef(cell, gds))
        print(f"cell {cell.name}: {cell.sites} sites, views written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.build")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--kit", default=device_generator.KIT)
    args = parser.parse_args(argv)
    try:
        build(args.cells or list(cell_table.CELLS), args.out, args.kit)
    except (rules.RuleError, device_generator.DeviceError, layout.LayoutError, cell_table.CellError,
            ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
