"""The fa12t row template"""

import math
from dataclasses import dataclass

from fileadder import rules as rule_table

# Plan values, in nm
HEIGHT = 5040
SITE_WIDTH = 480
SITE = "fa12t"
TRACK_PITCH_Y = 420
TRACK_PITCH_X = 480
TRACK_OFFSET_X = 240
RAIL_WIDTH = 440
GATE_LENGTH = 130


def nm(value_um):
    return round(value_um * 1000)


@dataclass(frozen=True)
class Template:
    """Every fixed line of the template, derived from the rule table."""

    height: int
    site_width: int
    rail_half: int
    well_bottom: int
    well_top: int
    well_side: int
    psd_bottom: int
    psd_top: int
    tie_half: int
    ties: tuple
    ptie_psd: tuple
    gate_rows: tuple
    poly_pad_half: int
    pad_half: int
    nstrap: tuple
    pstrap: tuple
    n_top: int
    n_bottom: int
    n_gate_bottom: int
    p_bottom: int
    p_top: int
    p_gate_top: int
    pin_reach: int
    cont: int
    cont_space: int
    cont_enclosure: int
    endcap: int
    via: int
    via_reach: int
    strip_half: int
    pad_min_width: int
    poly_half: int
    column_pitch: int
    poly_activ_space: int
    split_shift: int
    m2_half: int
    edge_clearance: dict

    def tracks(self, sites):
        return [TRACK_OFFSET_X + TRACK_PITCH_X * k for k in range(sites)]


def build(rules=None):
    r = rules or rule_table.load()
    get = lambda name: nm(r[name])

    rail_half = RAIL_WIDTH // 2
    r.at_least("M1.a", RAIL_WIDTH / 1000)

    # Ties lie under the rails but wholly inside the cell, so that the ties of the
    # row across the rail, at any offset, never merge with them.
    tie_half = get("Cnt.a") // 2 + get("Cnt.c")
    tie_gap = -(-get("Act.b") // 2 // 5) * 5
    ties = (tie_gap + tie_half, HEIGHT - tie_gap - tie_half)
    well_bottom = HEIGHT // 2
    well_top = max(ties[1] + tie_half + get("NW.e"), HEIGHT + 1)
    well_side = get("NW.e")
    psd_top = ties[1] - tie_half - get("pSD.d1")
    # The tie's pSD reaches as far past the rail as into the cell, so that ties in the rows on
    # both sides of a rail always merge and never meet corner to corner
    ptie_psd = (-(ties[0] + tie_half + get("pSD.c1")), ties[0] + tie_half + get("pSD.c1"))

    # Gate contacts in two rows about the middle line, so that pads of neighbouring columns
    # never face each other on Metal1: the column pitch differs from the track pitch.
    middle = HEIGHT // 2
    poly_pad_half = get("Cnt.a") // 2 + get("Cnt.d")
    pad_half = get("V1.a") // 2 + get("V1.c1")
    stagger = pad_half + get("M1.b") // 2
    gate_rows = (middle - stagger, middle + stagger)
    # A split column's two poly pads face each other closer than Gat.b, so the P pad
    # moves aside until the corners clear
    facing = gate_rows[1] - gate_rows[0] - 2 * poly_pad_half
    corner = math.ceil(math.sqrt(max(0, get("Gat.b") ** 2 - facing ** 2)) / 5) * 5
    split_shift = 2 * poly_pad_half + corner if corner else 0

    strap_height = get("V1.a") + 2 * get("V1.c")
    r.at_least("M1.a", strap_height / 1000)
    nstrap_top = gate_rows[0] - pad_half - get("M1.b")
    nstrap = (nstrap_top - strap_height, nstrap_top)
    pstrap_bottom = gate_rows[1] + pad_half + get("M1.b")
    pstrap = (pstrap_bottom, pstrap_bottom + strap_height)

    # Diffusion rows: Metal1 over a contact stops Cnt.c inside the Activ
    n_top = nstrap[0] - get("M1.b") + get("Cnt.c")
    p_bottom = pstrap[1] + get("M1.b") - get("Cnt.c")
    r.at_least("NW.d", (well_bottom - n_top) / 1000)
    r.at_least("NW.c", (p_bottom - well_bottom) / 1000)
    r.at_least("Cnt.e", (gate_rows[0] - get("Cnt.a") // 2 - n_top) / 1000)
    r.at_least("Cnt.e", (p_bottom - gate_rows[1] - get("Cnt.a") // 2) / 1000)
    psd_bottom = well_bottom
    r.at_least("pSD.d", (psd_bottom - n_top) / 1000)
    r.at_least("pSD.j", (psd_bottom - n_top) / 1000)

    # Metal1 over a contact keeps the wide-line space from the rails
    p_top = min(psd_top - get("pSD.c"), ties[1] - tie_half - get("Act.b"),
                HEIGHT - rail_half - get("M1.e") + get("Cnt.c"))
    p_gate_top = psd_top - get("pSD.i")
    n_bottom = max(ptie_psd[1] + get("pSD.d"), ties[0] + tie_half + get("Act.b"),
                   rail_half + get("M1.e") - get("Cnt.c"))
    n_gate_bottom = ptie_psd[1] + get("pSD.j")

    # Pins reach one horizontal track beyond their vias each way, so that at least two
    # Metal3 tracks cross every pin, and keep short to hold down the input capacitance.
    pin_reach = TRACK_PITCH_Y
    r.at_least("M2.d", 2 * pin_reach * get("M2.a") / 1e6)
    r.at_least("M2.b", (nstrap[0] + nstrap[1]) / 2000 - pin_reach / 1000 - rail_half / 1000)
    r.at_least("M2.b", (HEIGHT - rail_half - (pstrap[0] + pstrap[1]) / 2 - pin_reach) / 1000)

    # Wiring sizes
    r.at_least("Gat.a", GATE_LENGTH / 1000)
    r.at_least("M1.c1", get("V1.c1") / 1000)
    via_reach = get("V1.a") // 2 + get("V1.c1")
    pad_min_width = math.ceil(r["M1.d"] * 1e6 / (2 * pad_half) / 10) * 10
    edge_clearance = {layer: -(-get(rule) // 2 // 5) * 5 for layer, rule in (
        ("Activ", "Act.b"), ("GatPoly", "Gat.b"), ("Cont", "Cnt.b"), ("Metal1", "M1.b"),
        ("Via1", "V1.b"), ("Metal2", "M2.b"))}

    return Template(
        height=HEIGHT, site_width=SITE_WIDTH, rail_half=rail_half,
        well_bottom=well_bottom, well_top=well_top, well_side=well_side,
        psd_bottom=psd_bottom, psd_top=psd_top, tie_half=tie_half, ties=ties, ptie_psd=ptie_psd,
        gate_rows=gate_rows, poly_pad_half=poly_pad_half, pad_half=pad_half,
        nstrap=nstrap, pstrap=pstrap, n_top=n_top, n_bottom=n_bottom, n_gate_bottom=n_gate_bottom,
        p_bottom=p_bottom, p_top=p_top, p_gate_top=p_gate_top, pin_reach=pin_reach,
        cont=get("Cnt.a"), cont_space=get("Cnt.b"), cont_enclosure=get("Cnt.c"), endcap=get("M1.c1"),
        via=get("V1.a"), via_reach=via_reach, strip_half=get("Cnt.a") // 2 + get("M1.c1"),
        pad_min_width=pad_min_width, poly_half=GATE_LENGTH // 2,
        column_pitch=2 * poly_pad_half + get("Gat.b"), poly_activ_space=get("Gat.d"), split_shift=split_shift, m2_half=get("M2.a") // 2,
        edge_clearance=edge_clearance,
    )
