"""Schematic, LEF and Verilog views"""

import klayout.db as db

from fileadder import antenna
from fileadder import template as tpl
from fileadder.layout import LAYERS

GENERATOR = "fileadder.views"


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def um2(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


# Schematic
def spice(cell):
    lines = [
        f"* {cell.name}: written by {GENERATOR} from fileadder/cells.py, not from the layout",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    for name, model, drain, gate, source, bulk, width in cell.transistors():
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width:.2f}u l=0.13u ng=1 m=1")

    # Diodes in the kit's CDL form, with area and perimeter
    for name, model, anode, cathode, width, length in cell.diodes():
        lines.append(f"{name} {anode} {cathode} {model} m=1 w={width:.2f}u l={length:.2f}u "
                     f"a={width * length:.4f}p p={2 * (width + length):.2f}u")
    lines += [f".ends {cell.name}", ""]
    return "\n".join(lines)


# Verilog
def verilog(cell, delays=None, source="", edges=None, checks=()):
    """Function from the cell description; delays, (related, output) to two or six delays in ns, give a specify block.

    edges makes a path edge-sensitive: (related, output) to posedge or negedge, with the latch's data
    as its source. checks are (kind, edge, reference, data, limit in ns) for setup, hold and width."""
    ports = cell.inputs + cell.outputs
    origin = f" and {source}" if source else ""
    lines = [
        f"// {cell.name}: written by {GENERATOR} from fileadder/cells.py{origin}",
        "`timescale 1ns / 1ps",
        f"module {cell.name} ({', '.join(ports)});",
    ]
    if cell.inputs:
        lines.append(f"  input {', '.join(cell.inputs)};")
    if cell.outputs:
        lines.append(f"  output {', '.join(cell.outputs)};")
    if cell.latch:
        enable, data = cell.latch["enable"], cell.latch["data_in"]
        lines += ["  reg IQ;", f"  always @* if ({enable}) IQ = {data};"]
    for output, expression in cell.function.items():
        expression = {"IQ": "IQ", "IQN": "!IQ"}.get(expression, expression)
        off = cell.three_state.get(output)
        contended = cell.contention.get(output)
        if off:
            lines.append(f"  assign {output} = ({off}) ? 1'bz : {expression};")
        elif contended:
            lines.append(f"  assign {output} = ({contended}) ? 1'bx : {expression};")
        else:
            lines.append(f"  assign {output} = {expression};")
    if delays:
        edges = edges or {}
        lines.append("  specify")
        for (related, output), values in delays.items():
            path = f"{related} => {output}"
            if (related, output) in edges:
                # No polarity, because Yosys reads -: as an indexed part-select
                path = f"{edges[related, output]} {related} => ({output} : {cell.latch['data_in']})"
            lines.append(f"    ({path}) = ({', '.join(f'{value:.3f}' for value in values)});")
        lines += timing_checks(checks)
        lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def timing_checks(checks):
    """Setup and hold pairs of one data pin and reference edge, then widths. Verilog takes a negative
    limit only in $setuphold, so a pair with one is written that way."""
    limits = {}
    lines = []
    for kind, edge, reference, data, limit in checks:
        if kind == "width":
            lines.append(f"    $width({edge} {reference}, {limit:.3f});")
        else:
            limits.setdefault((edge, reference, data), {})[kind] = limit
    pairs = []
    for (edge, reference, data), pair in limits.items():
        setup, hold = pair.get("setup"), pair.get("hold")
        if setup is not None and hold is not None and min(setup, hold) < 0:
            pairs.append(f"    $setuphold({edge} {reference}, {data}, {setup:.3f}, {hold:.3f});")
            continue
        if setup is not None:
            pairs.append(f"    $setup({data}, {edge} {reference}, {setup:.3f});")
        if hold is not None:
            pairs.append(f"    $hold({edge} {reference}, {data}, {hold:.3f});")
    return pairs + lines


# LEF
def site_lef():
    return "\n".join([
        f"# fa12t site: written by {GENERATOR}",
        "VERSION 5.8 ;",
        f"SITE {tpl.SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(tpl.SITE_WIDTH)} BY {um(tpl.HEIGHT)} ;",
        f"END {tpl.SITE}",
        "END LIBRARY",
        "",
    ])


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise ValueError(f"non-rectangular piece {piece}")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def antenna_lines(net, direction, areas, layers, gds_path):
    """Antenna statements of one signal pin. Outputs give diffusion only, as in the kit's LEF,
    because their own diffusion protects any gate that they reach inside the cell."""
    if not areas.diffusion and (direction == "OUTPUT" or not areas.gate):
        raise ValueError(f"{gds_path}: {direction.lower()} {net} reaches no "
                         f"{'diffusion' if direction == 'OUTPUT' else 'gate or diffusion'}")
    lines = []
    if areas.diffusion:
        lines += [f"    ANTENNADIFFAREA {um2(areas.diffusion)} LAYER {layer} ;" for layer in layers]
    if direction == "INPUT" and areas.gate:
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines += [f"      ANTENNAGATEAREA {um2(areas.gate)} LAYER {layer} ;" for layer in layers]
    return lines


def lef(cell, gds_path):
    """Abstract read back from the cell's GDS: size, pins by label, antenna areas, and the rest as obstruction."""
    layout, top = antenna.read(gds_path, cell.name)

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    boundary = region("prBoundary").bbox()
    metal = {"Metal1": region("Metal1"), "Metal2": region("Metal2")}
    pins = {}
    for layer in ("Metal1", "Metal2"):
        index = layout.find_layer(*LAYERS[f"{layer}.text"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            point = db.Point(shape.text.x, shape.text.y)
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            touched = metal[layer].interacting(probe)
            if touched.is_empty():
                raise ValueError(f"{gds_path}: label {shape.text.string} is not on {layer}")
            pins.setdefault(shape.text.string, {}).setdefault(layer, db.Region()).insert(touched)

    kinds = {"tap": "WELLTAP", "fill": "SPACER", "antenna": "ANTENNACELL"}
    lines = [
        f"# {cell.name}: written by {GENERATOR} from {cell.folder('build', 'gds') / cell.name}.gds",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        f"  CLASS CORE{(' ' + kinds[cell.kind]) if cell.kind in kinds else ''} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tpl.SITE} ;",
    ]
    areas = antenna.trace(layout, top) if cell.inputs or cell.outputs else {}
    covered = {name: db.Region() for name in metal}
    for net in cell.ports:
        if net not in pins:
            raise ValueError(f"{gds_path}: port {net} has no label")
        if net in cell.inputs:
            direction, use = "INPUT", "SIGNAL"
        elif net in cell.outputs:
            direction, use = "OUTPUT", "SIGNAL"
        else:
            direction, use = "INOUT", "POWER" if net == "VDD" else "GROUND"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += antenna_lines(net, direction, areas.get(net, antenna.Areas()), sorted(pins[net]), gds_path)
        lines.append("    PORT")
        for layer, shapes in sorted(pins[net].items()):
            covered[layer] += shapes
            lines.append(f"      LAYER {layer} ;")
            for b in rectangles(shapes):
                lines.append(f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        lines += ["    END", f"  END {net}"]

    obstruction = [(layer, metal[layer] - covered[layer]) for layer in metal]
    obstruction = [(layer, shapes) for layer, shapes in obstruction if not shapes.is_empty()]
    if obstruction:
        lines.append("  OBS")
        for layer, shapes in obstruction:
            lines.append(f"    LAYER {layer} ;")
            for b in rectangles(shapes):
                lines.append(f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
