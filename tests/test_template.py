"""Template and cell layout tests"""

import dataclasses
import re

import klayout.db as db
import pytest

from fileadder import build, cells, layout, rules, template
from fileadder import devices as device_generator

CELL_NAMES = list(cells.CELLS)
EDGE_RULES = {"Metal1": "M1.b", "Metal2": "M2.b", "Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Via1": "V1.b"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    print(f"building {len(CELL_NAMES)} cells in {out}")
    build.build(CELL_NAMES, out)
    return out


@pytest.fixture(scope="module")
def shape():
    return template.build()


class Gds:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def region(self, name):
        index = self.layout.find_layer(*layout.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def boxes(self, name):
        return [polygon.bbox() for polygon in self.region(name).each()]

    def labels(self, name):
        index = self.layout.find_layer(*layout.LAYERS[name])
        if index is None:
            return {}
        return {text.text.string: db.Point(text.text.x, text.text.y) for text in self.top.shapes(index).each()}

    @property
    def boundary(self):
        return self.region("prBoundary").bbox()


def gds(built, name):
    return Gds(cells.get(name).folder(built, "gds") / f"{name}.gds")


# Row template
def test_template_height(shape):
    assert shape.height == 5040


def test_template_rail_width(shape):
    assert 2 * shape.rail_half == 440


def test_template_nwell_starts_at_middle(shape):
    assert shape.well_bottom == 2520


@pytest.mark.parametrize("rail, centre", [("VSS", 0), ("VDD", 5040)])
def test_template_rails_centred_on_edges(shape, rail, centre):
    drawing = layout.draw(cells.CELLS["fa_fill_1"], shape)
    touching = drawing.shapes["Metal1"].interacting(db.Region(db.Box(1, centre - 1, 2, centre + 1)))
    box = touching.bbox()
    assert (box.bottom, box.top) == (centre - 220, centre + 220)


# Cell geometry
@pytest.mark.parametrize("name", CELL_NAMES)
def test_width_is_whole_sites(built, name):
    assert gds(built, name).boundary.width() % 480 == 0


@pytest.mark.parametrize("name", CELL_NAMES)
def test_metal2_pins_sit_on_tracks(built, name):
    for box in gds(built, name).boxes("Metal2.pin"):
        assert box.width() == 200, box
        assert (box.center().x - 240) % 480 == 0, box


@pytest.mark.parametrize("name", CELL_NAMES)
@pytest.mark.parametrize("rail, edge", [("VSS", "bottom"), ("VDD", "top")])
def test_rail_spans_cell_on_edge(built, name, rail, edge):
    cell = gds(built, name)
    boundary = cell.boundary
    label = cell.labels("Metal1.text")[rail]
    pins = [box for box in cell.boxes("Metal1.pin") if box.contains(label)]
    assert len(pins) == 1
    assert (pins[0].left, pins[0].right) == (boundary.left, boundary.right)
    assert pins[0].center().y == getattr(boundary, edge)


@pytest.mark.parametrize("name", CELL_NAMES)
@pytest.mark.parametrize("layer", list(EDGE_RULES))
def test_shapes_keep_clear_of_side_edges(built, name, layer):
    table = rules.load()
    margin = template.nm(table[EDGE_RULES[layer]]) // 2
    cell = gds(built, name)
    boundary = cell.boundary
    shapes = cell.region(layer)

    # Drop the rails, which abut the next cell by design
    if layer == "Metal1":
        for y in (boundary.bottom, boundary.top):
            shapes -= db.Region(db.Box(boundary.left, y - 220, boundary.right, y + 220))
    if shapes.is_empty():
        return
    extent = shapes.bbox()
    assert extent.left - boundary.left >= margin
    assert boundary.right - extent.right >= margin



def test_row_end_needs_a_tap(built):
    # The datasheet's placement rule names the logic cell whose PMOS diffusion comes nearest a side edge
    margin = {}
    for name in CELL_NAMES:
        cell = gds(built, name)
        pmos = cell.region("Activ") & cell.region("NWell")
        if cells.CELLS[name].kind != "logic" or pmos.is_empty():
            continue
        boundary, extent = cell.boundary, pmos.bbox()
        margin[name] = min(extent.left - boundary.left, boundary.right - extent.right)
    nearest = min(margin, key=lambda name: (margin[name], name))
    print(f"nearest PMOS diffusion to a side edge: {nearest}, {margin[nearest]} nm")
    assert (nearest, margin[nearest]) == ("fa_latch_1", 135)
    assert margin[nearest] < template.nm(rules.load()["pSD.c"])

# LEF
def lef_text(built, name):
    return (cells.get(name).folder(built, "lef") / f"{name}.lef").read_text()


@pytest.mark.parametrize("name", CELL_NAMES)
def test_lef_names_site(built, name):
    assert re.search(r"^\s*SITE fa12t ;$", lef_text(built, name), re.M)


@pytest.mark.parametrize("name", CELL_NAMES)
def test_lef_size_matches_boundary(built, name):
    found = re.search(r"^\s*SIZE (\S+) BY (\S+) ;$", lef_text(built, name), re.M)
    boundary = gds(built, name).boundary
    assert (template.nm(float(found[1])), template.nm(float(found[2]))) == (boundary.width(), boundary.height())


@pytest.mark.parametrize("name", CELL_NAMES)
def test_lef_has_one_pin_per_port(built, name):
    pins = re.findall(r"^  PIN (\S+)$", lef_text(built, name), re.M)
    assert sorted(pins) == sorted(cells.CELLS[name].ports)


# Schematic
def spice_lines(built, name):
    return (cells.get(name).folder(built, "spice") / f"{name}.spice").read_text().splitlines()


@pytest.mark.parametrize("model", [cells.PMOS, cells.NMOS])
def test_nand2_has_three_of_each_device(built, model):
    devices = [line.split()[5] for line in spice_lines(built, "fa_dml_nand2_af_1") if line.startswith("X")]
    assert devices.count(model) == 3


def test_nand2_port_order(built):
    header = next(line for line in spice_lines(built, "fa_dml_nand2_af_1") if line.startswith(".subckt"))
    assert header.split()[2:] == ["A", "B", "CLK", "Y", "VDD", "VSS"]


# Split gate columns
def test_split_pads_clear_gat_b(shape):
    rule = rules.load()
    facing = shape.gate_rows[1] - shape.gate_rows[0] - 2 * shape.poly_pad_half
    aside = shape.split_shift - 2 * shape.poly_pad_half
    assert facing < round(rule["Gat.b"] * 1000)
    assert (facing ** 2 + aside ** 2) ** 0.5 >= rule["Gat.b"] * 1000


def test_split_column_in_the_middle_fails(shape):
    driver = cells.get("fa_rbldrv_1")
    cell = cells.Cell(name="case_split_middle", kind="logic", sites=6, inputs=("A", "B", "EN", "ENB"),
                      outputs=("Z",), columns=("A", ("ENB", "EN"), "B"),
                      pmos=cells.Row(("VDD", "p1", "p2", "Z"), (0.3, 0.3, 0.3)),
                      nmos=cells.Row(("VSS", "n1", "n2", "Z"), (0.3, 0.3, 0.3)),
                      function={"Z": "!(A & B)"}, three_state=driver.three_state)
    devices = {(model, width, 1): None for _, model, _, _, _, _, width in cell.transistors()}
    drawing = layout.CellLayout(cell, shape, devices)
    drawing.column_x = [720, 1440, 2160]
    with pytest.raises(layout.LayoutError, match="split gate column"):
        drawing.gate_pads(1)


def test_split_gates_reach_both_rows():
    driver = cells.get("fa_rbldrv_1")
    gates = {name: gate for name, _, _, gate, _, _, _ in driver.transistors()}
    assert gates == {"XP0": "A", "XP1": "RWLB", "XN0": "A", "XN1": "RWL"}


def test_tie_psd_reaches_past_the_rail(shape):
    assert shape.ptie_psd[0] == -shape.ptie_psd[1]


# Ports on diffusion and fixed tracks
def built_devices(built, cell):
    return {d: layout.Device(built / "devices" / f"{device_generator.key(*d)}.gds") for d in layout.device_list(cell)}


@pytest.mark.parametrize("net, vias", [("D", 2), ("WWL", 2), ("WWLB", 1), ("Q", 3), ("QN", 3)])
def test_latch_pins_join_straps_and_gates(built, net, vias):
    cell = gds(built, "fa_latch_1")
    label = cell.labels("Metal2.text")[net]
    pin = cell.region("Metal2").interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    assert (cell.region("Via1") & pin).count() == vias


@pytest.mark.parametrize("tracks, problem", [({"D": 0, "WWLB": 0}, "track 0 for WWLB"),
                                             ({"QN": 7}, "track 7 for QN"),
                                             ({"nothing": 1}, "track 1 for nothing")])
def test_fixed_track_must_be_free(built, shape, tracks, problem):
    cell = dataclasses.replace(cells.get("fa_latch_1"), tracks=tracks)
    with pytest.raises(layout.LayoutError, match=problem):
        layout.draw(cell, shape, built_devices(built, cell))


def test_gate_on_an_inner_net_is_wired_without_a_label(built, shape):
    # QN of the latch as an inner net, as the buffers' middle node is
    latch = cells.get("fa_latch_1")
    cell = dataclasses.replace(latch, outputs=("Q",), function={"Q": "IQ"}, tracks={"Q": 2})
    drawing = layout.draw(cell, shape, built_devices(built, cell))
    labels = sorted(net for net, _, _ in drawing.labels)
    print(f"labels {labels}, QN on track {drawing.pin_track['QN']}")
    assert "QN" not in labels
    assert "QN" in drawing.pin_track


def test_gate_on_no_diffusion_fails(built, shape):
    inverter = cells.get("fa_dml_inv_bu_1")
    cell = dataclasses.replace(inverter, columns=("A", "floating"))
    with pytest.raises(layout.LayoutError, match="gate floating is neither an input nor a net on diffusion"):
        layout.draw(cell, shape, built_devices(built, cell))


# Poly bridge between split columns
def test_latch_wwlb_gates_share_one_poly(built):
    cell = gds(built, "fa_latch_1")

    def touches(piece, x, y):
        return not piece.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()

    # N gate of the feedback column and P gate of the write gate, away from the WWL gates
    bridge = cell.region("GatPoly").interacting(db.Region(db.Box(1679, 1549, 1681, 1551)))
    print("poly of the feedback N gate spans", bridge.bbox())
    assert touches(bridge, 2820, 3500)
    assert not touches(bridge, 1680, 3500)
    assert not touches(bridge, 2820, 1550)


@pytest.mark.parametrize("bridges, problem", [({"WWLB": (1, 3)}, "cross exactly one empty column"),
                                              ({"WWLB": (2, 5)}, "cross exactly one empty column"),
                                              ({"WWL": (2, 4)}, "N gate of column 2")])
def test_bridge_must_join_its_own_gates_over_an_empty_column(built, shape, bridges, problem):
    cell = dataclasses.replace(cells.get("fa_latch_1"), bridges=bridges)
    with pytest.raises(layout.LayoutError, match=problem):
        layout.draw(cell, shape, built_devices(built, cell))


# Second-drive devices of unequal width
@pytest.mark.parametrize("name", CELL_NAMES)
def test_poly_keeps_gat_d_from_activ(built, name):
    cell = gds(built, name)
    space = template.nm(rules.load()["Gat.d"])
    poly = cell.region("GatPoly") - cell.region("Activ")
    # Drop the pairs where an endcap touches its own gate's Activ
    near = [pair for pair in poly.separation_check(cell.region("Activ"), space).each() if pair.distance() > 0]
    print(f"{name}: {len(near)} poly edges closer than {space} nm to Activ")
    assert not near, f"{name}: poly near Activ at {near[:3]}"


@pytest.mark.parametrize("name", CELL_NAMES)
def test_metal1_on_the_5_nm_grid(built, name):
    cell = gds(built, name)
    off = [point for polygon in cell.region("Metal1").each() for point in polygon.each_point_hull()
           if point.x % 5 or point.y % 5]
    assert not off, f"{name}: Metal1 off the 5 nm grid at {off[:3]}"


def test_unequal_neighbours_widen_the_pitch(built):
    # The _2 inverter's 0.15 um pull-down sits beside its 0.45 um precharge device
    cell = gds(built, "fa_dml_inv_bu_2")
    gates = sorted(polygon.bbox().center().x for polygon in (cell.region("GatPoly") & cell.region("Activ")).each()
                   if polygon.bbox().top < 2520)
    print(f"N gate centres {gates}")
    assert gates[1] - gates[0] >= 540


# Second fingers and pin lengths
@pytest.mark.parametrize("width, expected", [(0.9, (0.9,)), (1.2, (0.6, 0.6)), (1.05, (0.525, 0.525)), (1.8, (0.9, 0.9)),
                                             (1.95, (0.65,) * 3), (3.6, (0.9,) * 4)])
def test_wide_devices_split_into_equal_fingers(width, expected):
    assert cells.fingers(width) == expected


@pytest.mark.parametrize("width, problem", [(3.61, "wider than 4 fingers"), (1.81, "3 fingers on the 5 nm grid"),
                                            (1.015, "2 fingers on the 5 nm grid")])
def test_device_past_four_fingers_or_off_grid_fails(width, problem):
    with pytest.raises(cells.CellError, match=problem):
        cells.fingers(width)


def two_finger_nand2(columns):
    first = cells.get("fa_dml_nand2_af_1")
    return dataclasses.replace(first, name="case_two_fingers", sites=6, columns=columns,
                               pmos=cells.Row(("VDD", "Y", "VDD", "Y", "VDD"), (0.15,) * 4),
                               nmos=cells.Row(("Y", "n1", "n2", "VSS", None), (0.18, 0.18, 0.18, None)))


def test_second_finger_shares_the_first_pad(built, shape):
    cell = two_finger_nand2(("A", "B", "CLK", "CLK"))
    drawing = layout.draw(cell, shape, built_devices(built, cell))
    top = drawing.finish().top_cell()
    poly = db.Region(top.begin_shapes_rec(drawing.layout.layer(*layout.LAYERS["GatPoly"]))).merged()
    channels = [drawing.column_x[column] for column in (2, 3)]
    clock = poly.interacting(db.Region(db.Box(channels[0] - 1, 3500, channels[0] + 1, 3501)))
    print(f"CLK poly {clock.bbox()}, columns at {drawing.column_x}, {poly.count()} poly pieces")
    assert poly.count() == 3
    assert not clock.interacting(db.Region(db.Box(channels[1] - 1, 3500, channels[1] + 1, 3501))).is_empty()
    assert drawing.pin_vias["CLK"] == [shape.gate_rows[0]]


def test_repeated_gate_apart_fails(built, shape):
    cell = two_finger_nand2(("CLK", "A", "B", "CLK"))
    with pytest.raises(layout.LayoutError, match="not side by side"):
        layout.draw(cell, shape, built_devices(built, cell))


@pytest.mark.parametrize("net, reach", [("Y", "via"), ("A", "pin"), ("CLK", "pin")])
def test_pins_reach_only_as_far_as_access_needs(built, shape, net, reach):
    cell = gds(built, "fa_dml_nand2_af_1")
    label = cell.labels("Metal2.text")[net]
    pin = cell.region("Metal2").interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    vias = (cell.region("Via1") & pin).bbox()
    past = (pin.bbox().top - vias.top, vias.bottom - pin.bbox().bottom)
    limit = shape.via_reach - shape.via // 2 if reach == "via" else shape.pin_reach - shape.via // 2
    print(f"{net}: pin {pin.bbox()}, vias {vias}, past the vias {past} nm")
    assert past == (limit, limit)
