"""Sizing study tests"""

import math

import pytest

from fileadder import sizing

CASES = sizing.ROOT / "tests" / "cases"
INV, NAND2 = sizing.FUNCTIONS
BEST = 0.527


def sweep(step=sizing.STEP):
    return [index * step for index in range(round(sizing.VDD / step) + 1)]


# Picker and the 5 mV rule
def test_drawn_width_just_past_tolerance_fails():
    found = {0.43: BEST - 0.0051, 0.44: BEST, 0.45: BEST - 0.001}
    best = sizing.pick(found)
    message = sizing.shortfall_failure("fa_dml_inv_bu_1", 0.43, found[0.43], best, found[best])
    print(message)
    assert best == 0.44
    assert message and "fa_dml_inv_bu_1" in message
    assert "0.43 um" in message and "521.9 mV" in message and "527.0 mV at 0.44 um" in message


def test_drawn_width_just_inside_tolerance_passes():
    found = {0.43: BEST - 0.0049, 0.44: BEST, 0.45: BEST - 0.001}
    best = sizing.pick(found)
    assert sizing.shortfall_failure("fa_dml_inv_bu_1", 0.43, found[0.43], best, found[best]) is None


@pytest.mark.parametrize("order", [(0.20, 0.30), (0.30, 0.20)])
def test_pick_ignores_order(order):
    margins = {0.20: 0.511, 0.30: 0.523}
    assert sizing.pick({width: margins[width] for width in order}) == 0.30


@pytest.mark.parametrize("order", [(0.20, 0.30), (0.30, 0.20)])
def test_pick_takes_narrower_on_tie(order):
    assert sizing.pick({width: 0.52 for width in order}) == 0.20


def test_pick_of_nothing_fails():
    with pytest.raises(sizing.SizingError, match="no width"):
        sizing.pick({})


# Curves that give no margin
def test_shallow_curve_fails_with_gate_name():
    gate = sizing.cmos_gate(NAND2, "w200", {"p": 0.15, "n": 0.20})
    inputs = sweep()
    outputs = {gate.node("A"): [sizing.VDD - 0.5 * value for value in inputs],
               gate.node("B"): [sizing.VDD - 0.5 * value for value in inputs]}
    with pytest.raises(sizing.SizingError, match=r"nand2, w200 input A: .*nowhere as steep as -1"):
        sizing.gate_curves(gate, inputs, outputs, "nand2")


def test_missing_sweep_output_fails_with_gate_name(tmp_path):
    with pytest.raises(sizing.SizingError, match="nand2: no sweep output"):
        sizing.read_sweep(tmp_path / "curves.txt", ["y_w200_a"], "nand2")


@pytest.mark.parametrize("case, reason", [
    ("sizing_curves_garbled.txt", r"nand2: .*sizing_curves_garbled.txt:4 is not 3 numbers"),
    ("sizing_curves_no_input_b.txt", r"nand2: .* lacks y_w200_b"),
    ("sizing_curves_short.txt", r"nand2: .* holds 3 points, not 1201"),
])
def test_bad_sweep_output_fails_with_gate_name(case, reason):
    with pytest.raises(sizing.SizingError, match=reason):
        sizing.read_sweep(CASES / case, ["y_w200_a", "y_w200_b"], "nand2")


# Margins against a hand calculation
def test_margins_of_a_tanh_curve():
    # Output 0.6 (1 - tanh(k (x - m))) has slope -1 where cosh(k (x - m)) = sqrt(0.6 k)
    middle, gain = 0.55, 20.0
    inputs = sweep()
    outputs = [0.6 * (1 - math.tanh(gain * (value - middle))) for value in inputs]
    offset = math.acosh(math.sqrt(0.6 * gain)) / gain
    vil, vih = middle - offset, middle + offset
    curve = sizing.transfer(inputs, outputs, "tanh")
    print(f"VIL {curve.vil:.5f} against {vil:.5f}, VIH {curve.vih:.5f} against {vih:.5f}")
    assert curve.vil == pytest.approx(vil, abs=2e-4)
    assert curve.vih == pytest.approx(vih, abs=2e-4)
    assert curve.nml == pytest.approx(vil - outputs[-1], abs=2e-4)
    assert curve.nmh == pytest.approx(outputs[0] - vih, abs=2e-4)


# Kit widths and the second drive
def test_kit_widths():
    assert sizing.kit_width(INV) == 1.12
    assert sizing.kit_width(NAND2) == 0.74


def test_second_drive_widths():
    widths, factor = sizing.second_drive(NAND2, 0.20, 0.74)
    assert widths == {"n": 0.74, "p": 0.56}
    assert factor == pytest.approx(3.7)
    widths, _ = sizing.second_drive(INV, 0.44, 1.12)
    assert widths == {"p": 0.90, "n": 0.31}


def test_drawn_widths_come_from_the_cells():
    assert sizing.drawn_widths(INV) == {"p": 0.43, "n": 0.15}
    assert sizing.drawn_widths(NAND2) == {"p": 0.15, "n": 0.18}


# A second simulation at a finer step
def test_margins_hold_at_a_finer_step(tmp_path):
    gates = [sizing.cmos_gate(INV, "w440", {"p": 0.44, "n": 0.15}), sizing.drawn_gate(NAND2)]
    found = {}
    for step in (sizing.STEP, sizing.STEP / 4):
        inputs, outputs = sizing.run(f"step {step:g}", gates, tmp_path / f"step_{step:g}", "step", step)
        found[step] = [curve for gate in gates for curve in sizing.gate_curves(gate, inputs, outputs, "step").values()]
    for coarse, fine in zip(found[sizing.STEP], found[sizing.STEP / 4]):
        print(f"NML {coarse.nml:.5f} and {fine.nml:.5f}, NMH {coarse.nmh:.5f} and {fine.nmh:.5f}")
        assert coarse.nml == pytest.approx(fine.nml, abs=1e-3)
        assert coarse.nmh == pytest.approx(fine.nmh, abs=1e-3)
        assert coarse.vil < coarse.vih
