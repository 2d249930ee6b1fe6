"""Output wiring"""

import re
import shutil
from pathlib import Path

import pytest

from fileadder import ROOT, wiring
from fileadder.cells import CELLS

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "wiring_known.spice"
EXTRACTED = ROOT / "build/extracted"


def built(path, command):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run {command}")
    return path


# Sums
def test_known_capacitors_give_their_sum():
    figure = wiring.net_capacitance(KNOWN, "wiring_case", "Y")
    print(f"Y of the known case: {figure} fF")
    assert figure == pytest.approx(1.875, rel=1e-12)


def test_net_only_on_the_second_terminal_is_counted():
    figure = wiring.net_capacitance(KNOWN, "wiring_case", "OUT")
    print(f"OUT of the known case: {figure} fF")
    assert figure == pytest.approx(0.3, rel=1e-12)


def test_net_names_ignore_case():
    assert wiring.net_capacitance(KNOWN, "WIRING_CASE", "y") == pytest.approx(1.875, rel=1e-12)


# Failures
def test_missing_file_fails_with_its_name(tmp_path):
    with pytest.raises(wiring.WiringError, match=re.escape(str(tmp_path / "absent.spice"))):
        wiring.net_capacitance(tmp_path / "absent.spice", "absent", "Y")


def test_missing_subcircuit_fails_with_the_file():
    with pytest.raises(wiring.WiringError, match=r"wiring_known.spice: no complete .subckt fa_dml_inv_bu_1"):
        wiring.net_capacitance(KNOWN, "fa_dml_inv_bu_1", "Y")


def test_subcircuit_that_never_ends_fails():
    with pytest.raises(wiring.WiringError, match=r"extracted_garbled.spice: no complete .subckt fa_dml_inv_bu_1"):
        wiring.net_capacitance(CASES / "extracted_garbled.spice", "fa_dml_inv_bu_1", "Y")


def test_net_of_another_subcircuit_fails():
    with pytest.raises(wiring.WiringError, match=r"wiring_known.spice: wiring_case has no capacitor on net Q"):
        wiring.net_capacitance(KNOWN, "wiring_case", "Q")


@pytest.mark.parametrize("line", ["Cw9 A Y 1.1e-16x", "Cw9 A Y", "Cw9 A Y 1e-16 m=2", "Cw9 A Y -1e-16",
                                  "Cw9 A Y 0", "Cw9 A Y nan"])
def test_garbled_capacitor_fails_with_file_and_line(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt garbled A Y VDD VSS\nCw0 A VSS 1e-16\n{line}\n.ends garbled\n")
    with pytest.raises(wiring.WiringError, match=rf"garbled.spice line 3: can't read the capacitor"):
        wiring.net_capacitance(path, "garbled", "A")


# Table
def test_every_logic_output_beside_its_neighbour():
    built(EXTRACTED / "fa_dml_nand2_af_1.spice", "make extract")
    rows = wiring.outputs(EXTRACTED)
    for row in rows:
        theirs = "no such pin" if row.neighbour_wire is None else f"{row.neighbour_wire:.3f} fF"
        print(f"{row.cell} {row.pin}: {row.wire:.3f} fF, {row.neighbour} {theirs}")
    expected = [(cell.name, pin) for cell in CELLS.values() if cell.kind == "logic" for pin in cell.outputs]
    assert [(row.cell, row.pin) for row in rows] == expected
    assert all(row.wire > 0 for row in rows)
    missing = [(row.cell, row.pin) for row in rows if row.neighbour_wire is None]
    assert missing == [("fa_latch_1", "QN")]
    assert "| `fa_latch_1` | QN |" in wiring.markdown(rows) and wiring.markdown(rows).count(" - |") == 1


def test_missing_neighbour_netlist_fails_with_its_name(tmp_path):
    for cell in CELLS.values():
        if cell.kind == "logic":
            shutil.copy(built(EXTRACTED / f"{cell.name}.spice", "make extract"), tmp_path)
    with pytest.raises(wiring.WiringError, match=re.escape(str(tmp_path / "sg13g2_nand2_1.spice"))):
        wiring.outputs(tmp_path)
