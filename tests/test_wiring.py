"""Output wiring"""

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from fileadder import ROOT, layout, ngspice, wiring
from fileadder.cells import CELLS

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "wiring_known.spice"
EXTRACTED = ROOT / "build/extracted"
GDS = ROOT / "build/gds"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
RAILS = ("VDD", "VSS")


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
    with pytest.raises(wiring.WiringError, match=r"garbled.spice line 3: can't read the capacitor"):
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


# Hand calculation
def lef_capacitance(path, name):
    """Area (pF/um2) and edge (pF/um) capacitance of one routing layer of a technology LEF."""
    block = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", path.read_text(), re.M | re.S)
    if not block:
        pytest.fail(f"{path}: no layer {name}")
    figures = []
    for key in ("CPERSQDIST", "EDGECAPACITANCE"):
        found = re.search(rf"\b{key}\s+(\S+)\s*;", block.group(1))
        try:
            figures.append(float(found.group(1)))
        except (AttributeError, ValueError):
            pytest.fail(f"{path}: layer {name} has no readable {key}")
    return figures


def traced(path, net):
    """Area (um2) and perimeter (um) of a net's Metal1 and Metal2, traced from its pin label through Via1."""
    drawing = db.Layout()
    drawing.read(str(path))
    top = drawing.top_cell()

    def region(name):
        index = drawing.find_layer(*layout.LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    # Start from the Metal2 under the pin label
    index = drawing.find_layer(*layout.LAYERS["Metal2.text"])
    labels = [] if index is None else [text for text in db.Texts(top.begin_shapes_rec(index)).each()
                                       if text.string == net]
    if not labels:
        pytest.fail(f"{path}: no Metal2 label {net}")
    metal1, metal2, via1 = region("Metal1"), region("Metal2"), region("Via1")
    found = {"Metal1": db.Region(), "Metal2": metal2.interacting(db.Texts(labels))}

    # Grow through Via1 both ways until nothing new joins
    while True:
        lower = metal1.interacting(via1.interacting(found["Metal2"]))
        upper = (found["Metal2"] + metal2.interacting(via1.interacting(lower))).merged()
        if lower.count() == found["Metal1"].count() and upper.count() == found["Metal2"].count():
            break
        found = {"Metal1": lower, "Metal2": upper}
    scale = drawing.dbu
    return {name: (shapes.area() * scale ** 2, shapes.perimeter() * scale) for name, shapes in found.items()}


def hand_and_extracted(cell, net):
    """Ground capacitance by hand from the technology LEF, and the extraction split into rails and signal nets."""
    lef = ngspice.kit_root() / TECH_LEF
    if not lef.is_file():
        pytest.fail(f"{lef} is missing")
    netlist = built(EXTRACTED / f"{cell}.spice", "make extract")
    shapes = traced(built(GDS / f"{cell}.gds", "make cells"), net)

    # Take each layer to ground by its area and edge capacitance
    hand = 0.0
    for name, (area, perimeter) in shapes.items():
        per_area, per_edge = lef_capacitance(lef, name)
        part = (area * per_area + perimeter * per_edge) * 1e3
        print(f"{cell} {net} {name}: {area:.4f} um2, {perimeter:.3f} um, {part:.3f} fF")
        assert area > 0
        hand += part

    # Split the extraction into the rails, which hold substrate and well, and the coupling to signal nets
    _, found = wiring.capacitors(netlist, cell)
    on_net = [(first if second == net else second, value) for first, second, value in found if net in (first, second)]
    rails = sum(value for other, value in on_net if other in RAILS) * 1e15
    coupling = sum(value for other, value in on_net if other not in RAILS) * 1e15
    total = wiring.net_capacitance(netlist, cell, net)
    print(f"{cell} {net}: by hand {hand:.3f} fF, extracted {total:.3f} fF, "
          f"of which {rails:.3f} fF to the rails and {coupling:.3f} fF to signal nets")
    assert rails + coupling == pytest.approx(total, rel=1e-9)
    return hand, rails, total


# The LEF's model holds no coupling between neighbouring wires, which the extraction adds
@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as plan:check:wire_hand_calculation")
def test_output_wire_against_the_technology_lef():
    hand, _, total = hand_and_extracted("fa_dml_nand2_af_1", "Y")
    assert abs(hand / total - 1) < 0.30


def test_output_wire_to_the_rails_against_the_technology_lef():
    hand, rails, _ = hand_and_extracted("fa_dml_nand2_af_1", "Y")
    assert abs(hand / rails - 1) < 0.30
