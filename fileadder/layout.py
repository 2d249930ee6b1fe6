"""Cell layout on the fa12t template"""

import klayout.db as db

from fileadder import cells as cell_table
from fileadder import template as tpl

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "Recog.diode": (99, 31),
    "prBoundary": (189, 4),
}
DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")
DIODE_LAYERS = ("Activ", "Cont", "Metal1", "Recog.diode")


class LayoutError(Exception):
    pass


def tuple_of(shape):
    return (shape.left, shape.bottom, shape.right, shape.top)


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Device:
    """A transistor from Magic, flattened, with its gate centred on the origin in x."""

    def __init__(self, path):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        self.regions = {}
        for name in DEVICE_LAYERS:
            index = layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        for unwanted in ("Via1", "Metal2"):
            index = layout.find_layer(*LAYERS[unwanted])
            if index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty():
                raise LayoutError(f"{path}: the device holds {unwanted}")
        if self.regions["GatPoly"].count() != 1:
            raise LayoutError(f"{path}: expected one gate, found {self.regions['GatPoly'].count()}")
        gate = self.regions["GatPoly"].bbox()
        shift = db.Trans(-gate.center().x, 0)
        self.regions = {k: v.transformed(shift) for k, v in self.regions.items()}
        self.activ = self.regions["Activ"].bbox()
        self.channel = (self.regions["GatPoly"] & self.regions["Activ"]).bbox()

    def contacts(self, side):
        """Contact boxes left (side < 0) or right of the gate."""
        return [b for b in (p.bbox() for p in self.regions["Cont"].each()) if (b.center().x > 0) == (side > 0)]

    def contact_offset(self):
        return max(abs(b.center().x) for b in self.contacts(-1) + self.contacts(1))


class Diode:
    """A diode from Magic, flattened to its marked diffusion, contacts and Metal1, centred on the origin."""

    def __init__(self, path):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        found = {}
        for name in DIODE_LAYERS + ("Via1", "Metal2"):
            index = layout.find_layer(*LAYERS[name])
            found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        for unwanted in ("Via1", "Metal2"):
            if not found[unwanted].is_empty():
                raise LayoutError(f"{path}: the diode holds {unwanted}")
        marker = found["Recog.diode"]
        if marker.count() != 1:
            raise LayoutError(f"{path}: expected one diode marker, found {marker.count()}")

        # Keep the diode and drop the generator's bare P+ ring
        activ = found["Activ"].interacting(marker)
        contacts = found["Cont"].inside(activ)
        if contacts.is_empty():
            raise LayoutError(f"{path}: the diode has no contact")
        shift = db.Trans(-marker.bbox().center().x, -marker.bbox().center().y)
        self.regions = {"Activ": activ, "Cont": contacts, "Metal1": found["Metal1"].interacting(contacts),
                        "Recog.diode": marker}
        self.regions = {k: v.transformed(shift) for k, v in self.regions.items()}
        self.activ = self.regions["Activ"].bbox()


class CellLayout:
    def __init__(self, cell, template, devices):
        self.cell = cell
        self.t = template
        self.devices = devices
        self.width = cell.sites * template.site_width
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell.name)
        self.shapes = {name: db.Region() for name in LAYERS}
        self.labels = []

    def add(self, layer, shape):
        self.shapes[layer].insert(shape)

    # Template
    def draw_template(self):
        t, w = self.t, self.width
        self.add("Metal1", box(0, -t.rail_half, w, t.rail_half))
        self.add("Metal1", box(0, t.height - t.rail_half, w, t.height + t.rail_half))
        self.add("NWell", box(-t.well_side, t.well_bottom, w + t.well_side, t.well_top))
        self.add("pSD", box(0, t.psd_bottom, w, t.psd_top))
        self.add("prBoundary", box(0, 0, w, t.height))
        self.pin("VSS", "Metal1", box(0, -t.rail_half, w, t.rail_half))
        self.pin("VDD", "Metal1", box(0, t.height - t.rail_half, w, t.height + t.rail_half))

    def pin(self, net, layer, shape):
        self.add(f"{layer}.pin", shape)
        self.labels.append((net, layer, shape.center()))

    # Tap
    def draw_ties(self):
        for index in (0, 1):
            self.draw_tie(index)

    def draw_tie(self, index):
        """The substrate tie under VSS (index 0) or the NWell tie under VDD (index 1)."""
        t, w = self.t, self.width
        cont = t.cont
        inset = (w - 2 * cont - t.cont_space) // 2 - t.cont_enclosure
        if inset < t.edge_clearance["Activ"]:
            raise LayoutError(f"{self.cell.name}: too narrow for two tie contacts")
        first, last = inset + t.cont_enclosure, w - inset - t.cont_enclosure - cont
        centre, rail = t.ties[index], (0, t.height)[index]
        self.add("Activ", box(inset, centre - t.tie_half, w - inset, centre + t.tie_half))
        for x in (first, last):
            self.add("Cont", box(x, centre - cont // 2, x + cont, centre + cont // 2))

        # Metal1 reaches from the rail over the contacts, with an end cap
        reach = centre + (cont // 2 + t.endcap) * (1 if rail == 0 else -1)
        self.add("Metal1", box(first - t.endcap, rail, last + cont + t.endcap, reach))
        if index == 0:
            self.add("pSD", box(0, t.ptie_psd[0], w, t.ptie_psd[1]))

    # Transistors
    def draw_logic(self):
        cell, t = self.cell, self.t
        columns = len(cell.columns)
        placed = {}
        for kind, row in (("p", cell.pmos), ("n", cell.nmos)):
            model = cell_table.PMOS if kind == "p" else cell_table.NMOS
            for column, _, _, width in row.devices():
                placed[kind, column] = self.devices[model, width, 1]

        self.pitch = max([t.column_pitch] + [2 * d.contact_offset() for d in placed.values()])

        # Widen the pitch where neighbours in a row differ in width
        # The wider device's Activ then reaches past the narrower one's poly end, which must
        # keep Gat.d from it. Equal neighbours are left alone.
        for kind in ("p", "n"):
            for column in range(columns - 1):
                pair = [placed.get((kind, column + step)) for step in (0, 1)]
                if None in pair or pair[0].activ.height() == pair[1].activ.height():
                    continue
                reach = max(max(-d.activ.left, d.activ.right) for d in pair)
                self.pitch = max(self.pitch, reach + t.poly_half + t.poly_activ_space)

        self.pitch = -(-self.pitch // 10) * 10
        first = self.width // 2 - (columns - 1) * self.pitch // 2
        if (columns - 1) * self.pitch % 2:
            raise LayoutError(f"{cell.name}: columns off the 5 nm grid")
        self.column_x = [first + i * self.pitch for i in range(columns)]

        # Place devices: P rows sit on the P bottom line, N rows hang from the N top line
        self.placed = {}
        for (kind, column), device in placed.items():
            x = self.column_x[column]
            dy = t.p_bottom - device.activ.bottom if kind == "p" else t.n_top - device.activ.top
            shift = db.Trans(x, dy)
            self.placed[kind, column] = (device, shift)
            self.add("Activ", device.regions["Activ"].transformed(shift))
            self.add("GatPoly", device.regions["GatPoly"].transformed(shift))
            channel = device.channel.transformed(shift)
            activ = device.activ.transformed(shift)
            if kind == "p" and (channel.top > t.p_gate_top or activ.top > t.p_top):
                raise LayoutError(f"{cell.name}: PMOS in column {column} is too wide for the template")
            if kind == "n" and (channel.bottom < t.n_gate_bottom or activ.bottom < t.n_bottom):
                raise LayoutError(f"{cell.name}: NMOS in column {column} is too wide for the template")
            edge = t.edge_clearance["Activ"]
            if activ.left < edge or activ.right > self.width - edge:
                raise LayoutError(f"{cell.name}: column {column} runs past the cell edge")

        self.nodes = {"p": {}, "n": {}}
        for kind, row in (("p", cell.pmos), ("n", cell.nmos)):
            self.draw_nodes(kind, row)

    def contacted(self, net):
        if net in cell_table.RAILS or net in self.cell.ports:
            return True
        if net in self.cell.gate_nets():
            return True
        count = sum(n == net for row in (self.cell.pmos, self.cell.nmos) for n in row.nets)
        return count > 1

    def draw_nodes(self, kind, row):
        """Diffusion contacts and their Metal1, one node between each pair of columns."""
        for node, net in enumerate(row.nets):
            if net is None or not self.contacted(net):
                continue
            sides = [(self.placed[kind, column], side) for column, side in ((node - 1, 1), (node, -1))
                     if (kind, column) in self.placed]
            if not sides:
                continue
            boxes = [[b.transformed(shift) for b in device.contacts(side)] for (device, shift), side in sides]
            if len(boxes) == 1 or sorted(map(tuple_of, boxes[0])) == sorted(map(tuple_of, boxes[1])):
                contacts = boxes[0]
            else:
                contacts = self.node_contacts(node, [(d.activ.transformed(s)) for (d, s), _ in sides])
            for contact in contacts:
                self.add("Cont", contact)
            x = contacts[0].center().x
            bottom = min(c.bottom for c in contacts)
            top = max(c.top for c in contacts)
            self.add("Metal1", box(x - self.t.strip_half, bottom, x + self.t.strip_half, top))
            self.nodes[kind].setdefault(net, []).append((x, bottom, top))

    def node_contacts(self, node, activs):
        """A fresh column of contacts midway between two gates whose own contacts disagree."""
        t = self.t
        x = self.column_x[node - 1] + self.pitch // 2
        bottom = max(a.bottom for a in activs) + t.cont_enclosure
        top = min(a.top for a in activs) - t.cont_enclosure
        step = t.cont + t.cont_space
        count = (top - bottom + t.cont_space) // step
        if count < 1:
            raise LayoutError(f"{self.cell.name}: no room for a contact at node {node}")
        span = count * t.cont + (count - 1) * t.cont_space
        y = bottom + (top - bottom - span) // 2
        y -= y % 5
        return [box(x - t.cont // 2, y + i * step, x + t.cont // 2, y + i * step + t.cont) for i in range(count)]

    # Antenna diode
    def draw_diode(self):
        cell, t = self.cell, self.t
        (_, model, _, net, width, length), = cell.diodes()
        diode = self.devices[model, width, length]
        x = self.width // 2
        shift = db.Trans(x, t.n_top - diode.activ.top)
        for name, region in diode.regions.items():
            self.add(name, region.transformed(shift))
        activ = diode.activ.transformed(shift)
        edge = t.edge_clearance["Activ"]
        if activ.bottom < t.n_bottom or activ.left < edge or activ.right > self.width - edge:
            raise LayoutError(f"{cell.name}: the diode does not fit the N row of {cell.sites} sites")

        # Tie the substrate in the cell, because it is the diode's anode and LVS must find it on VSS
        self.draw_tie(0)

        # Metal1 keeps M1.c1 round every contact, which the kit's diode cells need
        contacts = diode.regions["Cont"].transformed(shift).bbox()
        self.add("Metal1", contacts.enlarged(t.endcap, t.endcap))

        # Strap from the contacts up to a Via1 on the nearest track, then the pin
        track = min(t.tracks(cell.sites), key=lambda k: (abs(k - x), k))
        left, right = self.reach([x], track)
        self.add("Metal1", box(x - t.strip_half, contacts.bottom - t.endcap, x + t.strip_half, t.nstrap[1]))
        self.add("Metal1", box(left, t.nstrap[0], right, t.nstrap[1]))
        middle = (t.nstrap[0] + t.nstrap[1]) // 2
        self.via(track, middle)
        self.pin_strip(net, track, [middle])

    # Wiring
    def draw_wiring(self):
        cell, t = self.cell, self.t
        tracks = t.tracks(cell.sites)
        free = list(tracks)
        self.pin_track = {}
        self.pin_vias = {}
        diffusion = [net for net in cell.inputs + cell.outputs if self.nodes["p"].get(net) or self.nodes["n"].get(net)]

        # Inner nets that are both a gate and a diffusion node are wired like ports, with no label
        inner = [net for net in cell.gate_nets() if net not in cell.ports
                 and (self.nodes["p"].get(net) or self.nodes["n"].get(net))]
        diffusion += inner

        # Fixed tracks first, where the nearest free track would cross another net
        for net, index in cell.tracks.items():
            if net not in cell.inputs + cell.outputs + tuple(inner) or index >= len(tracks) or tracks[index] not in free:
                raise LayoutError(f"{cell.name}: track {index} for {net} is not a free track of the cell")
            free.remove(tracks[index])
            self.pin_track[net] = tracks[index]

        # Gate columns: poly from each device to its pad
        whole = [net for column, net in enumerate(cell.columns) if isinstance(net, str) and column not in self.joined]
        for net in whole:
            if whole.count(net) > 1:
                raise LayoutError(f"{cell.name}: input {net} drives two columns that are not side by side")
        pads = [pad for column in range(len(cell.columns)) for pad in self.gate_pads(column)]
        pads += self.draw_bridges()
        self.draw_joins(pads)
        for column, net, kinds, row_y, pad_x in pads:
            x = self.column_x[column]
            ys = [row_y - t.poly_half, row_y + t.poly_half]
            for kind in kinds:
                if (kind, column) in self.placed:
                    device, shift = self.placed[kind, column]
                    poly = device.regions["GatPoly"].bbox().transformed(shift)
                    ys += [poly.bottom, poly.top]
            self.add("GatPoly", box(x - t.poly_half, min(ys), x + t.poly_half, max(ys)))
            # A moved pad is reached by a jog flush with its outer edge, which leaves no notch
            if pad_x != x:
                self.add("GatPoly", box(x - t.poly_half, row_y - t.poly_half, pad_x, row_y + t.poly_pad_half))
            self.add("GatPoly", box(pad_x - t.poly_pad_half, row_y - t.poly_pad_half,
                                    pad_x + t.poly_pad_half, row_y + t.poly_pad_half))
            self.add("Cont", box(pad_x - t.cont // 2, row_y - t.cont // 2, pad_x + t.cont // 2, row_y + t.cont // 2))

        # Gate pins: nearest free track to each gate pad, in column order
        for column, net, kinds, row_y, pad_x in pads:
            if net not in cell.inputs and net not in diffusion:
                raise LayoutError(f"{cell.name}: gate {net} is neither an input nor a net on diffusion")
            track = self.track_for(net, free, lambda k: (abs(k - pad_x), k))
            left, right = self.reach([pad_x], track)
            if right - left < t.pad_min_width:
                grow = (t.pad_min_width - (right - left) + 1) // 2
                left, right = left - grow, right + grow

            # Snap the pad outwards to the 5 nm grid, which an odd growth leaves
            left, right = left - left % 5, right + (-right) % 5
            self.add("Metal1", box(left, row_y - t.pad_half, right, row_y + t.pad_half))
            self.via(track, row_y)
            self.pin_vias.setdefault(net, []).append(row_y)

        # Rails and straps
        for kind in ("p", "n"):
            strap = t.pstrap if kind == "p" else t.nstrap
            for net, nodes in self.nodes[kind].items():
                for x, bottom, top in nodes:
                    if net == "VDD":
                        self.add("Metal1", box(x - t.strip_half, bottom, x + t.strip_half, t.height))
                    elif net == "VSS":
                        self.add("Metal1", box(x - t.strip_half, 0, x + t.strip_half, top))
                    elif kind == "p":
                        self.add("Metal1", box(x - t.strip_half, strap[0], x + t.strip_half, top))
                    else:
                        self.add("Metal1", box(x - t.strip_half, bottom, x + t.strip_half, strap[1]))

        # Ports on diffusion: a strap in each row that holds the net, joined by the Metal2 pin
        for net in cell.outputs + cell.inputs + tuple(inner):
            spans = self.spans(net)
            if not spans["p"] + spans["n"]:
                if net in cell.outputs:
                    raise LayoutError(f"{cell.name}: output {net} touches no diffusion")
                continue
            track = self.track_for(net, free, self.strap_preference(net))
            for kind, strap in (("p", t.pstrap), ("n", t.nstrap)):
                if not spans[kind]:
                    continue
                left, right = self.reach(spans[kind], track)
                self.add("Metal1", box(left, strap[0], right, strap[1]))
                self.pin_vias.setdefault(net, []).append((strap[0] + strap[1]) // 2)
                self.via(track, self.pin_vias[net][-1])

        # Pins: one Metal2 strip a net over all its vias
        for net, vias in self.pin_vias.items():
            self.pin_strip(net, self.pin_track[net], vias)

    def spans(self, net):
        """x of the net's diffusion nodes in each row."""
        return {kind: [x for x, _, _ in self.nodes[kind].get(net, [])] for kind in ("p", "n")}

    def strap_preference(self, net):
        """Track ranking for a net on diffusion: least strap beyond its nodes, then leftmost."""
        spans = [span for span in self.spans(net).values() if span]

        def extra(track):
            return sum(max(0, min(span) - track, track - max(span)) for span in spans)
        return lambda track: (extra(track), track)

    @property
    def joined(self):
        """Columns whose gate repeats the whole gate of the column to their left, each with the first column
        of its run, which holds the pad."""
        columns, found = self.cell.columns, {}
        for column in range(1, len(columns)):
            if isinstance(columns[column], str) and columns[column] == columns[column - 1]:
                found[column] = found.get(column - 1, column - 1)
        return found

    def draw_joins(self, pads):
        """Poly from each second finger to the first finger's pad row, then across to its pad."""
        t = self.t
        for column, first in self.joined.items():
            (_, _, _, row_y, pad_x), = [pad for pad in pads if pad[0] == first]
            x = self.column_x[column]
            ys = [row_y - t.poly_half, row_y + t.poly_half]
            for kind in ("p", "n"):
                if (kind, column) in self.placed:
                    device, shift = self.placed[kind, column]
                    poly = device.regions["GatPoly"].bbox().transformed(shift)
                    ys += [poly.bottom, poly.top]
            self.add("GatPoly", box(x - t.poly_half, min(ys), x + t.poly_half, max(ys)))
            self.add("GatPoly", box(pad_x, row_y - t.poly_half, x + t.poly_half, row_y + t.poly_half))

    def track_for(self, net, free, preference):
        """The net's track: fixed, taken already, or the free track that preference ranks first."""
        if net not in self.pin_track:
            if not free:
                raise LayoutError(f"{self.cell.name}: no free track left for {net}")
            track = min(free, key=preference)
            free.remove(track)
            self.pin_track[net] = track
        return self.pin_track[net]

    def gate_pads(self, column):
        """(column, net, rows, pad row, pad x) for each gate contact of a column."""
        cell, t = self.cell, self.t
        x = self.column_x[column]
        net = cell.columns[column]
        if net is None or column in self.joined:
            return []
        if not isinstance(net, tuple):
            return [(column, net, ("p", "n"), t.gate_rows[self.whole_row(column)], x)]

        # Split column with one gate bridged: a pad for the other gate, in its own row
        kinds = self.padded(column)
        if len(kinds) == 1:
            kind = kinds[0]
            return [(column, cell.gate(kind, column), (kind,), t.gate_rows[kind == "p"], x)]

        # Split column: N pad in the lower row, P pad in the upper row, moved towards the cell edge
        last = len(cell.columns) - 1
        if column not in (0, last) or last == 0:
            raise LayoutError(f"{cell.name}: a split gate column with two pads must be the first or the last of several")
        side = 1 if column == last else -1
        return [(column, cell.gate("n", column), ("n",), t.gate_rows[0], x),
                (column, cell.gate("p", column), ("p",), t.gate_rows[1], x + side * t.split_shift)]

    def padded(self, column):
        """Gates of a split column that no bridge reaches, N first."""
        bridged = {end for net in self.cell.bridges for end in self.bridge_ends(net)}
        return [kind for kind in ("n", "p") if (column, kind) not in bridged]

    def bridge_ends(self, net):
        """((left column, kind), (right column, kind)) of a bridge, which crosses one empty column."""
        cell = self.cell
        left, right = cell.bridges[net]
        ends = ((left, "n"), (right, "p"))
        if right != left + 2 or left < 0 or right >= len(cell.columns) or cell.columns[left + 1] is not None:
            raise LayoutError(f"{cell.name}: the bridge of {net} must cross exactly one empty column")
        if any(not isinstance(cell.columns[c], tuple) or cell.gate(kind, c) != net for c, kind in ends):
            raise LayoutError(f"{cell.name}: the bridge of {net} must join the N gate of column {left} "
                              f"and the P gate of column {right}, both split and both {net}")
        return ends

    def whole_row(self, column):
        """Pad row of a whole column: rows alternate, and a neighbour of a split column with two
        pads takes the upper row, beside the unmoved N pad."""
        cell = self.cell
        offsets = set()
        for split, gate in enumerate(cell.columns):
            if not isinstance(gate, tuple) or len(self.padded(split)) < 2:
                continue
            for neighbour in (split - 1, split + 1):
                if 0 <= neighbour < len(cell.columns) and isinstance(cell.columns[neighbour], str):
                    offsets.add((1 - neighbour) % 2)
        if len(offsets) > 1:
            raise LayoutError(f"{cell.name}: the split columns ask for both phases of the pad rows")
        return (column + (offsets.pop() if offsets else 0)) % 2

    def draw_bridges(self):
        """Poly from each bridged N gate up through the empty column to the P gate beyond, and its pad."""
        t = self.t
        half = t.poly_half
        low, high = t.gate_rows
        pads = []
        for net in self.cell.bridges:
            (left, _), (right, _) = self.bridge_ends(net)
            x_left, x_middle, x_right = (self.column_x[c] for c in (left, left + 1, right))
            device, shift = self.placed["n", left]
            bottom = device.regions["GatPoly"].bbox().transformed(shift).bottom
            device, shift = self.placed["p", right]
            top = device.regions["GatPoly"].bbox().transformed(shift).top
            self.add("GatPoly", box(x_left - half, bottom, x_left + half, low + half))
            self.add("GatPoly", box(x_left - half, low - half, x_middle + half, low + half))
            self.add("GatPoly", box(x_middle - half, low - half, x_middle + half, high + half))
            self.add("GatPoly", box(x_middle - half, high - half, x_right + half, high + half))
            self.add("GatPoly", box(x_right - half, high - half, x_right + half, top))
            pads.append((left + 1, net, (), high, x_middle))
        return pads

    def reach(self, strips, track):
        """Metal1 extent that covers node strips and a Via1 landing on a track."""
        t = self.t
        return (min(min(strips) - t.strip_half, track - t.via_reach),
                max(max(strips) + t.strip_half, track + t.via_reach))

    def via(self, x, y):
        half = self.t.via // 2
        self.add("Via1", box(x - half, y - half, x + half, y + half))

    def pin_strip(self, net, track, vias):
        """Metal2 pin over a net's vias; a pin whose vias already span two horizontal tracks stops at them."""
        t = self.t
        reach = t.via_reach if max(vias) - min(vias) >= 2 * tpl.TRACK_PITCH_Y else t.pin_reach
        half = t.m2_half
        shape = box(track - half, min(vias) - reach, track + half, max(vias) + reach)
        self.add("Metal2", shape)
        if net in self.cell.ports:
            self.pin(net, "Metal2", shape)

    # Output
    def finish(self):
        for name, region in self.shapes.items():
            if region.is_empty():
                continue
            index = self.layout.layer(*LAYERS[name])
            self.top.shapes(index).insert(region.merged())
        for net, layer, point in self.labels:
            index = self.layout.layer(*LAYERS[f"{layer}.text"])
            self.top.shapes(index).insert(db.Text(net, db.Trans(point)))
        return self.layout


def draw(cell, template=None, devices=None):
    template = template or tpl.build()
    drawing = CellLayout(cell, template, devices or {})
    drawing.draw_template()
    if cell.kind == "tap":
        drawing.draw_ties()
    elif cell.kind == "logic":
        drawing.draw_logic()
        drawing.draw_wiring()
    elif cell.kind == "antenna":
        drawing.draw_diode()
    return drawing


def device_list(cell):
    """(model, width, fingers) of each transistor and (model, width, length) of each diode."""
    return ([(model, width, 1) for _, model, _, _, _, _, width in cell.transistors()] +
            [(model, width, length) for _, model, _, _, width, length in cell.diodes()])


def write(cell, path, template=None, devices=None):
    drawing = draw(cell, template, devices)
    layout = drawing.finish()
    layout.write(str(path))
    return drawing
