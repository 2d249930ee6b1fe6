"""Precharge bench tests on the committed schematics"""

import re

import pytest

from fileadder import ROOT
from fileadder import characterise as ch

BENCH = ROOT / "benches" / "precharge.sp"
CELLS = ("fa_dml_nand2_af_1", "fa_dml_inv_bu_1", "fa_dml_nand2_af_2", "fa_dml_inv_bu_2")


def run_bench(folder, extra):
    """The bench at tt, 1.2 V, 25 C, with the lines that signoff would supply and a planted extra."""
    title, body = BENCH.read_text().split("\n", 1)
    supplied = [f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25", ".param vdd=1.2",
                *(f".include {ROOT / 'spice' / cell}.spice" for cell in CELLS), *extra]
    print("running benches/precharge.sp with", " ".join(extra) or "nothing planted")
    log = ch.simulate("\n".join([title, *supplied, body]), folder, "precharge")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def test_clean_schematics(tmp_path):
    figures = run_bench(tmp_path, [])
    assert figures["nand2_af_na"] < 50
    assert figures["inv_bu_na"] < 50
    assert figures["missed_levels"] == 0
    assert figures["nand2_af_2_na"] < 50
    assert figures["inv_bu_2_na"] < 50
    assert figures["missed_levels_2"] == 0


# Each drive's figures see only their own cells
@pytest.mark.parametrize("supply, figure, other", [
    ("supply_nand2_10", "nand2_af_2_na", "nand2_af_na"),
    ("supply_inv2_fall", "inv_bu_2_na", "inv_bu_na"),
])
def test_second_drive_reported_apart(tmp_path, supply, figure, other):
    figures = run_bench(tmp_path, [f"Rplanted {supply} 0 120k"])
    assert figures[figure] == pytest.approx(10000, abs=5)
    assert figures[other] < 50


def test_second_drive_levels_counted_apart(tmp_path):
    figures = run_bench(tmp_path, ["Rplanted y_nand2_00 0 2k"])
    assert figures["missed_levels_2"] == 3
    assert figures["missed_levels"] == 0


# 1.2 V over 120 kOhm draws 10 uA, that is 10000 nA, from the supply of one state
@pytest.mark.parametrize("supply", ["supply_nand_00", "supply_nand_11"])
def test_worst_nand2_state_in_either_place(tmp_path, supply):
    figures = run_bench(tmp_path, [f"Rplanted {supply} 0 120k"])
    assert figures["nand2_af_na"] == pytest.approx(10000, abs=5)
    assert figures["inv_bu_na"] < 50


@pytest.mark.parametrize("supply", ["supply_inv_hold", "supply_inv_fall"])
def test_worst_inverter_state_in_either_place(tmp_path, supply):
    figures = run_bench(tmp_path, [f"Rplanted {supply} 0 120k"])
    assert figures["inv_bu_na"] == pytest.approx(10000, abs=5)
    assert figures["nand2_af_na"] < 50


def test_output_pulled_off_its_rail_is_counted(tmp_path):
    # 20 kOhm against the minimum-width PMOS holds the A=B=0 output low in both precharges and in evaluate
    figures = run_bench(tmp_path, ["Rplanted y_nand_00 0 20k"])
    assert figures["missed_levels"] == 3
