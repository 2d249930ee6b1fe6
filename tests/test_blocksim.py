"""Block schematic simulation tests"""

from fileadder import ROOT, blocksim


def test_diode_becomes_a_call_of_the_kit_subcircuit():
    text = (ROOT / "spice" / "fa_antenna_1.spice").read_text()
    converted = blocksim.simulatable(text)
    print(converted)
    lines = [line for line in converted.splitlines() if "dantenna" in line]
    assert lines == ["XD0 VSS A dantenna m=1 w=0.48u l=0.48u"]


def test_transistors_are_left_alone():
    text = (ROOT / "spice" / "fa_dml_nand2_af_1.spice").read_text()
    assert blocksim.simulatable(text) == text
