"""Buffer tests"""

import re

import pytest

from fileadder import ROOT
from fileadder import cells
from fileadder import liberty
from fileadder import ngspice

PARAMETERS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
EPSILON_0 = 8.854e-12
LENGTH = 0.13


def oxide_thickness(model):
    """The typical toxo of a device from the kit's parameter file, in m."""
    text = (ngspice.kit_root() / PARAMETERS).read_text()
    found = set(re.findall(rf"toxo\s*=\s*'([\d.e+-]+)\*sg13g2_lv_{model}_toxo'", text))
    assert len(found) == 1, f"expected one toxo of sg13g2_lv_{model}, found {sorted(found)}"
    return float(found.pop())


def test_buf_4_input_capacitance_against_its_gate_area():
    # Oxide capacitance over the first stage's gate area, at the relative permittivity 3.9 of the model
    cell = cells.get("fa_buf_4")
    first = {model: width for name, model, drain, gate, source, bulk, width in cell.transistors() if gate == "A"
             for model in [model.removeprefix("sg13_lv_")]}
    assert set(first) == {"nmos", "pmos"}
    hand = sum(3.9 * EPSILON_0 / oxide_thickness(model) * width * LENGTH * 1e-12 for model, width in first.items())
    print(f"first stage {first} um at {LENGTH} um, gate area capacitance {hand * 1e15:.3f} fF")

    library = liberty.read(ROOT / "lib" / "fileadder_core_typ_1p20V_25C.lib")
    pin = library.find("cell", "fa_buf_4").find("pin", "A")
    measured = float(pin.attributes["capacitance"]) * 1e-12
    print(f"Liberty: {measured * 1e15:.3f} fF, {measured / hand:.2f} times the gate area figure")

    # The gate area leaves out overlap and pin wiring, which add about a fifth, and a factor of 2 fails
    assert measured == pytest.approx(hand, rel=0.3)
