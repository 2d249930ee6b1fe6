"""Routed block stream tests"""

import importlib.util

import klayout.db as db
import pytest

from fileadder import ROOT

spec = importlib.util.spec_from_file_location("stream", ROOT / "flow" / "stream.py")
stream = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stream)


def block(pins, landing=True):
    """A top cell with a power landing on Metal2 over a Via1, and cells whose Metal2 pins start at
    the given gaps above it, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    if landing:
        top.shapes(layout.layer(10, 0)).insert(db.Box(0, -220, 5000, 220))
        top.shapes(layout.layer(19, 0)).insert(db.Box(500, -95, 690, 95))
    for index, gap in enumerate(pins):
        cell = layout.create_cell(f"fa_case_{index}")
        cell.shapes(layout.layer(10, 2)).insert(db.Box(100, 0, 300, 840))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 2000, 220 + gap)))
    return layout, top


@pytest.mark.parametrize("pins", [(500, 800), (800, 500)])
def test_nearest_pin_in_either_order(pins):
    layout, top = block(pins)
    landings, nearest = stream.landing_gap(layout, top)
    print(f"pins {pins} nm above the landing: {landings} landing, nearest {nearest} um")
    assert landings == 1
    assert nearest == pytest.approx(0.5)


def test_pin_just_inside_the_rule_is_reported():
    layout, top = block([205])
    assert stream.landing_gap(layout, top)[1] == pytest.approx(0.205)


def test_routing_metal2_is_no_landing():
    # Metal2 in the top cell without a Via1 under it is routing, not the grid
    layout, top = block([500])
    top.shapes(layout.layer(10, 0)).insert(db.Box(0, 900, 100, 2000))
    top.shapes(layout.layer(10, 0)).insert(db.Box(6000, -220, 7000, 220))
    assert stream.landing_gap(layout, top)[0] == 1


def test_missing_landings_fail():
    layout, top = block([500], landing=False)
    with pytest.raises(ValueError, match="no power via landing"):
        stream.landing_gap(layout, top)
