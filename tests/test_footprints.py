"""Liberty footprints of the two drives"""

import pytest

from fileadder import ROOT, cells, liberty
from fileadder import characterise as ch
from fileadder import config as cfg

TYPICAL = cfg.Corner("typ_1p20V_25C", "tt", 1.2, 25)
PAIRS = [("fa_dml_nand2_af_1", "fa_dml_nand2_af_2"), ("fa_dml_inv_bu_1", "fa_dml_inv_bu_2")]


def flat_figures(cell):
    """One flat arc from the first input, enough for a cell group."""
    point = {"delay": 0.1, "slew": 0.05, "energy": 0.001, "output": ""}
    table = {f"{i}.{j}": point for i in range(len(ch.SLEWS)) for j in range(len(ch.LOADS))}
    return {"tables": {(cell.inputs[0], "combinational", cell.outputs[0]):
                       {"sense": "negative", "edges": {"rise": table, "fall": table}}},
            "capacitance": {pin: {"rise": 0.001, "fall": 0.001} for pin in cell.inputs},
            "leakage": {"!A": 10.0, "A": 30.0}}


def footprints(text, name):
    library = liberty.parse(text, name)
    return {group.name: group.attributes.get("cell_footprint", "").strip('"') for group in library.all("cell")}


@pytest.mark.parametrize("first, second", PAIRS)
def test_written_footprints_differ_by_drive(first, second):
    chosen = [cells.get(name) for name in (first, second, "fa_tap_1")]
    entries = [(cell, ch.area(cell), flat_figures(cell) if cell.kind == "logic" else None) for cell in chosen]
    text = ch.liberty_text("case", TYPICAL, entries, "a test")
    found = footprints(text, "case.lib")
    print(f"footprints: {found}")
    assert found[first] == first.removeprefix("fa_")
    assert found[second] == second.removeprefix("fa_")
    assert found["fa_tap_1"] == "tap"


@pytest.mark.parametrize("name", ["fileadder_typ_1p20V_25C.lib", "fileadder_slow_1p08V_125C.lib"])
@pytest.mark.parametrize("first, second", PAIRS)
def test_committed_footprints_differ_by_drive(name, first, second):
    path = ROOT / "lib" / name
    print(f"reading {path}")
    found = footprints(path.read_text(), name)
    assert found.get(first) and found.get(second)
    assert found[first] != found[second]
