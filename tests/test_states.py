"""Static-mode view tests against the extracted DML cells"""

import pytest

from fileadder import ROOT
from fileadder import characterise as ch
from fileadder import config as cfg
from fileadder import ngspice
from fileadder import states
from fileadder.cells import CELLS

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = cfg.corners(cfg.load_config(states.CONFIG))
INVERTERS = [CELLS["fa_dml_inv_bu_1"], CELLS["fa_dml_inv_bu_2"]]


def extracted():
    if not all((EXTRACTED / f"{cell.name}.spice").is_file() for cell in states.dml_cells()):
        pytest.fail(f"{EXTRACTED} lacks a DML cell; run make extract first")
    return EXTRACTED


# Committed views
def test_committed_views_hold_in_every_state_they_give(tmp_path):
    cells = states.dml_cells()
    print("cells:", *(cell.name for cell in cells))
    assert sorted(cell.name for cell in cells) == ["fa_dml_inv_bu_1", "fa_dml_inv_bu_2", "fa_dml_nand2_af_1",
                                                    "fa_dml_nand2_af_2"]
    libraries, models = states.committed(cells, CORNERS)
    found = states.check(cells, CORNERS, libraries, models, extracted(), tmp_path)
    print(*found, sep="\n")
    assert found == []


@pytest.mark.parametrize("cell", INVERTERS, ids=lambda cell: cell.name)
def test_committed_inverter_models_give_x_while_both_networks_conduct(tmp_path, cell):
    levels = states.verilog_levels(ROOT / "verilog" / f"{cell.name}.v", cell, tmp_path)
    print(cell.name, *(f"{' '.join(f'{pin}={level}' for pin, level in state)}: {value}"
                       for (_, state), value in levels.items()), sep="\n  ")
    assert levels["Y", (("A", 0), ("CLK", 1))] == "x"
    assert [levels["Y", (("A", a), ("CLK", clock))] for a, clock in ((0, 0), (1, 0), (1, 1))] == ["1", "0", "0"]


def test_inverter_liberty_function_holds_clk_low(tmp_path):
    cell = INVERTERS[0]
    for corner in CORNERS:
        levels = states.liberty_levels(ROOT / "lib" / f"fileadder_{corner.name}.lib", cell)
        print(corner.name, levels)
        assert levels == {("Y", (("A", 0), ("CLK", 0))): 1, ("Y", (("A", 1), ("CLK", 0))): 0}


# Views that give the inverters a NOR2 of A and CLK
def test_nor_views_miss_with_a_low_and_clk_high(tmp_path):
    libraries = {corner.name: CASES / "inv_bu_nor.lib" for corner in CORNERS}
    models = {cell.name: CASES / f"{cell.name}_nor.v" for cell in INVERTERS}
    found = states.check(INVERTERS, CORNERS, libraries, models, extracted(), tmp_path)
    print(*found, sep="\n")
    assert sorted((miss.cell, miss.view, miss.corner) for miss in found) == sorted(
        (cell.name, view, corner.name) for cell in INVERTERS for view in ("Liberty", "Verilog") for corner in CORNERS)
    assert {miss.state for miss in found} == {(("A", 0), ("CLK", 1))}
    assert all(miss.expected == 0 and miss.volts > 0.4 for miss in found)
    assert any(str(miss).startswith("fa_dml_inv_bu_1 Liberty at typ_1p20V_25C, A=0 CLK=1: the view gives Y = 0,")
               for miss in found)


# The band around each rail
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("step, missed", [(1e-4, True), (-1e-4, False)])
def test_level_just_past_and_inside_the_band(corner, expected, step, missed):
    cell = INVERTERS[0]
    state = (("A", 1 - expected), ("CLK", 0))
    offset = (states.BAND + step) * corner.vdd
    volts = expected * corner.vdd + (offset if expected == 0 else -offset)
    print(f"{corner.name}: view {expected}, level {volts:.5f} V, expecting {'a miss' if missed else 'none'}")
    found = states.misses(cell, "Liberty", corner, {("Y", state): expected}, {("Y", state): volts})
    assert bool(found) is missed


def test_every_state_is_judged_in_either_order():
    cell, corner = INVERTERS[0], CORNERS[0]
    good, bad = (("A", 1), ("CLK", 0)), (("A", 0), ("CLK", 0))
    points = {("Y", good): 0.0, ("Y", bad): 0.5}
    for order in ((good, bad), (bad, good)):
        levels = {("Y", state): int(state == bad) for state in order}
        found = states.misses(cell, "Liberty", corner, levels, points)
        print("order", order, "misses", *found)
        assert [miss.state for miss in found] == [bad]


def test_x_and_z_are_not_compared():
    cell, corner = INVERTERS[0], CORNERS[0]
    state = (("A", 0), ("CLK", 1))
    for value in ("x", "z"):
        assert states.misses(cell, "Verilog", corner, {("Y", state): value}, {("Y", state): 0.65}) == []


# Missing and garbled inputs
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(states.StatesError, match="no extracted netlist"):
        states.operating_points(tmp_path / "fa_dml_inv_bu_1.spice", INVERTERS[0], CORNERS[0], tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(states.StatesError, match="extracted_garbled.spice"):
        states.operating_points(CASES / "extracted_garbled.spice", INVERTERS[0], CORNERS[0], tmp_path)


def test_log_without_levels_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "simulate", lambda deck, folder, label: "y_0 = 1.2\ny_1 = oops\n")
    with pytest.raises(states.StatesError, match="y_1 has no level"):
        states.operating_points(extracted() / "fa_dml_inv_bu_1.spice", INVERTERS[0], CORNERS[0], tmp_path)
    monkeypatch.setattr(ngspice, "simulate", lambda deck, folder, label: "y_0 = 1.2\n")
    with pytest.raises(states.StatesError, match="no level of Y in state 1"):
        states.operating_points(extracted() / "fa_dml_inv_bu_1.spice", INVERTERS[0], CORNERS[0], tmp_path)


@pytest.mark.parametrize("name, message", [
    ("fa_dml_nand2_af_1", "leaves out the data input B"),
    ("fa_dml_inv_bu_1", "names D, which is not an input"),
    ("fa_dml_inv_bu_2", "pin Y has no function"),
    ("fa_dml_nand2_af_2", "no cell fa_dml_nand2_af_2"),
])
def test_garbled_liberty_fails(name, message):
    print(f"{name}: expecting {message!r}")
    with pytest.raises(states.StatesError, match=message):
        states.liberty_levels(CASES / "states_garbled.lib", CELLS[name])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(states.StatesError, match="no such Liberty file"):
        states.liberty_levels(tmp_path / "missing.lib", INVERTERS[0])


def test_missing_model_fails(tmp_path):
    with pytest.raises(states.StatesError, match="no such Verilog model"):
        states.verilog_levels(tmp_path / "missing.v", INVERTERS[0], tmp_path)


def test_model_that_does_not_compile_fails(tmp_path):
    with pytest.raises(states.StatesError, match="iverilog failed"):
        states.verilog_levels(CASES / "states_garbled.v", INVERTERS[0], tmp_path)


# The characteriser reads the same contention
def test_clk_capacitance_is_taken_with_a_high_only():
    for cell in INVERTERS:
        for corner in CORNERS:
            runs = ch.sessions(cell, corner, {"CLK": "0"})[3]
            held = [session.side for session, *_ in runs if session.kind == "held"]
            print(cell.name, corner.name, "held CLK runs in", held)
            assert held == [(("A", 1),)]
