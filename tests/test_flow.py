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


# Antenna report
spec = importlib.util.spec_from_file_location("antennas", ROOT / "flow" / "antennas.py")
antennas = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antennas)
CLEAN = ROOT / "tests" / "cases" / "antenna_clean.rpt"
WORST = "      Cumulative area ratio:  180.00\n      Required ratio:  200.00 (Cumulative area) \n"


def report(tmp_path, old=None, new=None, text=None):
    text = text if text is not None else CLEAN.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "antenna.rpt"
    path.write_text(text)
    return path


def test_clean_report_passes(capsys):
    assert antennas.main([str(CLEAN)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "worst Cumulative area ratio 180.00 against 200.00 (90 %) on Metal4 at inv0/CLK" in printed
    assert "0 violations" in printed


def test_ratio_just_past_its_limit_fails(tmp_path, capsys):
    path = report(tmp_path, WORST, WORST.replace("180.00", "200.01").replace("area) \n", "area) (VIOLATED)\n"))
    assert antennas.main([str(path)]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "violation on net CLKB at inv0/CLK, Metal4 Cumulative area ratio 200.01 against 200.00" in printed.err


def test_ratio_at_its_limit_passes(tmp_path):
    path = report(tmp_path, WORST, WORST.replace("180.00", "200.00"))
    assert antennas.main([str(path)]) == 0


@pytest.mark.parametrize("first", ["CLK", "CLKB"])
def test_worst_ratio_in_either_order(tmp_path, first):
    text = CLEAN.read_text()
    head, tail = text.split("Net: CLKB")
    text = text if first == "CLK" else "Net: CLKB" + tail + head
    ratios = antennas.read(report(tmp_path, text=text))
    worst = max(ratios, key=lambda ratio: ratio.share)
    print(f"{first} first: worst {worst.actual} on {worst.net}")
    assert (worst.net, worst.layer, worst.actual) == ("CLKB", "Metal4", 180.0)


@pytest.mark.parametrize("old, new, message", [
    ("(Gate area) \n", "(Gate area) (VIOLATED)\n", "a violation flagged against no limit"),
    ("(Cumulative area) \n", "(Cumulative area) (VIOLATED)\n", "20.5 against 200.0 is flagged but within"),
    (WORST, WORST.replace("180.00", "201.00"), "201.0 against 200.0 is a violation that is not flagged"),
    ("Layer: Metal4", "Layer Metal4", "unparsed line"),
    ("180.00", "1x0.00", "unparsed line"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    path = report(tmp_path, old, new)
    with pytest.raises(antennas.ReportError, match=message):
        antennas.read(path)
    assert antennas.main([str(path)]) == 1


@pytest.mark.parametrize("text", ["", "Net: CLK\n"])
def test_empty_report_fails(tmp_path, text):
    print(f"report {text!r}: expecting a failure, because check_antennas -verbose lists every net")
    with pytest.raises(antennas.ReportError, match="no ratio with a limit"):
        antennas.read(report(tmp_path, text=text))


def test_missing_report_fails(tmp_path):
    assert antennas.main([str(tmp_path / "absent.rpt")]) == 1
