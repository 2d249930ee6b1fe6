"""Kit cell descriptions"""

import pytest

from fileadder import characterise as ch
from fileadder import kit
from fileadder.cells import CellError


# Functions
@pytest.mark.parametrize("text, expected", [
    ("!(A*B)", "!(A & B)"),
    ('"(A+B)*!C"', "(A | B) & !C"),
    ("IQ", "IQ"),
])
def test_liberty_functions_take_the_characteriser_operators(text, expected):
    assert kit.expression(text, "case") == expected


@pytest.mark.parametrize("text", ["A^B", "", "1", "A'"])
def test_functions_beyond_the_characteriser_fail_with_the_pin(text):
    with pytest.raises(CellError, match="sg13g2_case pin Y"):
        kit.expression(text, "sg13g2_case pin Y")


# Cells
def test_kit_nand2_reads_pins_function_and_area():
    cell = kit.cell("sg13g2_nand2_1")
    assert cell.inputs == ("A", "B") and cell.outputs == ("Y",)
    assert cell.function == {"Y": "!(A & B)"}
    assert ch.area(cell) == pytest.approx(1.92 * 3.78)


def test_kit_latch_and_three_state_are_read():
    assert kit.cell("sg13g2_dlhq_1").latch == {"enable": "GATE", "data_in": "D"}
    assert kit.cell("sg13g2_ebufn_2").three_state == {"Z": "TE_B"}


def test_unknown_kit_cell_fails_with_its_name():
    with pytest.raises(CellError, match="sg13g2_nand9_1"):
        kit.cell("sg13g2_nand9_1")


def test_flip_flop_is_refused():
    with pytest.raises(CellError, match="sg13g2_dfrbp_1: flip-flops"):
        kit.cell("sg13g2_dfrbp_1")


def test_describe_takes_ours_and_the_kit():
    assert ch.describe("fa_latch_1").name == "fa_latch_1"
    assert ch.describe("sg13g2_inv_1").function == {"Y": "!(A)"}
