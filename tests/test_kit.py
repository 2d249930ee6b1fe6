"""Kit cell descriptions"""

import pytest

from fileadder import characterise as ch
from fileadder import config as cfg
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


# Tie cells
@pytest.mark.parametrize("name, output, level", [("sg13g2_tiehi", "L_HI", "1"), ("sg13g2_tielo", "L_LO", "0")])
def test_kit_ties_have_no_input_and_a_constant(name, output, level):
    cell = kit.cell(name)
    print(f"{name}: inputs {cell.inputs}, function {cell.function}")
    assert cell.inputs == () and cell.outputs == (output,)
    assert cell.function == {output: level}


def test_constant_is_taken_only_as_a_whole_function():
    assert kit.expression('"1"', "case", constant=True) == "1"
    with pytest.raises(CellError, match="sg13g2_case pin Y"):
        kit.expression("A*1", "sg13g2_case pin Y", constant=True)


def test_constant_with_an_input_is_refused(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text('library (case) { cell (sg13g2_odd_1) { area : 5.4432; '
                    'pin (A) { direction : "input"; } pin (Y) { direction : "output"; function : "1"; } } }')
    with pytest.raises(CellError, match="sg13g2_odd_1 pin Y: function '1' with inputs A"):
        kit.cell("sg13g2_odd_1", path)


def test_input_function_without_an_input_is_refused(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text('library (case) { cell (sg13g2_odd_1) { area : 5.4432; '
                    'pin (Y) { direction : "output"; function : "A"; } } }')
    with pytest.raises(CellError, match="sg13g2_odd_1 pin Y: function 'A' with inputs none"):
        kit.cell("sg13g2_odd_1", path)


def test_kit_tie_is_written_without_the_kit_driver_type():
    # The kit marks sg13g2_tiehi open_drain, which a tie-high that pulls up is not
    cell = kit.cell("sg13g2_tiehi")
    figures = {"leakage": {"-": 58.0}, "tables": {}, "capacitance": {}}
    text = ch.liberty_text("case", cfg.Corner("typ_1p20V_25C", "tt", 1.2, 25), [(cell, ch.area(cell), figures)],
                           "a test")
    print(text[text.index("cell (sg13g2_tiehi)"):])
    assert 'function : "1";' in text
    assert "driver_type" not in text and "max_capacitance" not in text
