"""Block schematic simulation tests"""

from fileadder import ROOT, sums


def test_antenna_schematic_simulates_as_a_capacitor():
    cards = sums.diode_cards()
    converted = sums.without_diodes((ROOT / "spice" / "fa_antenna_1.spice").read_text(), cards)
    print(converted)
    lines = [line for line in converted.splitlines() if line.startswith("CD0")]
    assert lines == ["CD0 VSS A 2.5087e-16"]
    assert "dantenna" not in converted


def test_transistors_are_left_alone():
    cards = sums.diode_cards()
    text = (ROOT / "spice" / "fa_dml_nand2_af_1.spice").read_text()
    assert sums.without_diodes(text, cards) == text
