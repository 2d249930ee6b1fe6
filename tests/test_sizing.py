"""Sizing study tests"""

import dataclasses
import math

import pytest

from fileadder import ngspice, sizing
from fileadder.cells import Row
from waves import crossing, read_waves

CASES = sizing.ROOT / "tests" / "cases"
INV, NAND2 = sizing.FUNCTIONS
BEST = 0.527
SECOND = {"nand2": {"n": 0.74, "p": 0.15}, "inv": {"p": 0.90, "n": 0.15}}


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
    assert widths == {"n": 0.74, "p": 0.15}
    assert factor == pytest.approx(3.7)
    widths, _ = sizing.second_drive(INV, 0.44, 1.12)
    assert widths == {"p": 0.90, "n": 0.15}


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


# Precharge widths and fingers
def test_precharge_fingers():
    assert sizing.search_fingers(0.90) == (0.90,)
    assert sizing.search_fingers(1.05) == (0.525, 0.525)
    assert sizing.search_fingers(1.80) == (0.90, 0.90)
    gate = sizing.dml_gate(NAND2, "two", SECOND["nand2"], 1.20, 0.74)
    fingers = [width for kind, drain, pin, source, width in gate.devices if kind == "p" and pin == "CLK"]
    print(gate.lines())
    assert fingers == [0.60, 0.60]


def test_width_past_two_fingers_is_refused():
    with pytest.raises(sizing.SizingError, match=r"precharge width 1.95 um is past 2 fingers of 0.9 um"):
        sizing.search_chain(SECOND, (1.95, 0.45))


@pytest.mark.parametrize("width", [0.16, 0.05, 1.0])
def test_off_grid_width_is_refused(width):
    with pytest.raises(sizing.SizingError, match=rf"precharge width {width:g} um is off the 0.15 um grid"):
        sizing.search_chain(SECOND, (0.60, width))


# Picking the least cycle
@pytest.mark.parametrize("order", [((0.60, 0.45), (0.45, 0.30)), ((0.45, 0.30), (0.60, 0.45))])
def test_pick_pair_ignores_order(order):
    cycles = {(0.60, 0.45): 420.3, (0.45, 0.30): 421.0}
    assert sizing.pick_pair({widths: cycles[widths] for widths in order}) == (0.60, 0.45)


@pytest.mark.parametrize("order", [((1.20, 0.45), (1.05, 0.45)), ((1.05, 0.45), (1.20, 0.45))])
def test_pick_pair_takes_narrower_total_on_tie(order):
    cycles = {(1.20, 0.45): 420.40, (1.05, 0.45): 420.49}
    assert sizing.pick_pair({widths: cycles[widths] for widths in order}) == (1.05, 0.45)


@pytest.mark.parametrize("order", [((1.20, 0.45), (1.05, 0.45)), ((1.05, 0.45), (1.20, 0.45))])
def test_pick_pair_just_past_a_tie(order):
    cycles = {(1.20, 0.45): 420.40, (1.05, 0.45): 420.51}
    assert sizing.pick_pair({widths: cycles[widths] for widths in order}) == (1.20, 0.45)


@pytest.mark.parametrize("order", [((0.30, 0.60), (0.60, 0.30)), ((0.60, 0.30), (0.30, 0.60))])
def test_pick_pair_takes_narrower_nand2_on_equal_totals(order):
    assert sizing.pick_pair({widths: 420.0 for widths in order}) == (0.30, 0.60)


def test_pick_pair_of_nothing_fails():
    with pytest.raises(sizing.SizingError, match="no chain"):
        sizing.pick_pair({})


# Chain results
def chains(*pairs):
    return [sizing.search_chain(SECOND, widths) for widths in pairs]


def test_chain_result_against_a_hand_calculation():
    # Slowest stage 87.7 ps, and 320 ps over eight stages is 40 ps a stage
    cycle = sizing.read_chains((CASES / "sizing_chains.txt").read_text(), chains((0.60, 0.45)))[(0.60, 0.45)]
    print(cycle)
    assert cycle.precharge == pytest.approx(87.7)
    assert cycle.evaluate == pytest.approx(40.0)
    assert cycle.total == pytest.approx(407.7)


@pytest.mark.parametrize("widths, reason", [
    ((0.60, 0.60), r"NAND2 precharge 0.60 um, INV precharge 0.60 um: no settled1 in the results"),
    ((0.75, 0.45), r"NAND2 precharge 0.75 um, INV precharge 0.45 um: no settled5 in the results"),
    ((0.90, 0.45), r"NAND2 precharge 0.90 um, INV precharge 0.45 um: evaluate -320 ps out of range"),
    ((1.05, 0.45), r"NAND2 precharge 1.05 um, INV precharge 0.45 um: no evaluate, settled1, .*settled8 in"),
])
def test_bad_chain_result_fails_with_its_widths(widths, reason):
    with pytest.raises(sizing.SizingError, match=reason):
        sizing.read_chains((CASES / "sizing_chains.txt").read_text(), chains((0.60, 0.45), widths))


# Drawn second-drive cells against the search
def drawn_nand2(beside, fingers):
    """fa_dml_nand2_af_2 with its precharge device in fingers on extra CLK columns."""
    extra = len(fingers) - 1
    return dataclasses.replace(
        sizing.cell_table.get("fa_dml_nand2_af_2"),
        columns=("A", "B") + ("CLK",) * len(fingers),
        pmos=Row(("VDD", "Y", "VDD") + ("Y", "VDD") * len(fingers), (beside, beside) + tuple(fingers)),
        nmos=Row(("Y", "n1", "n2", "VSS") + ("VSS",) * extra, (0.74, 0.74, 0.74) + (None,) * extra))


@pytest.mark.parametrize("beside, fingers, failures", [
    (0.15, (0.60, 0.60), []),
    (0.15, (0.60, 0.605), ["fa_dml_nand2_af_2: the precharge device is 1.205 um in 2 fingers, not the 1.2 um"]),
    (0.15, (1.05,), ["fa_dml_nand2_af_2: the precharge device is 1.05 um in 1 finger, not the 1.2 um"]),
    (0.16, (0.60, 0.60), ["fa_dml_nand2_af_2: the network beside the precharge device is 0.16 um, not 0.15 um"]),
])
def test_drawn_second_drive_against_the_search(monkeypatch, beside, fingers, failures):
    monkeypatch.setitem(sizing.cell_table.CELLS, "fa_dml_nand2_af_2", drawn_nand2(beside, fingers))
    found = sizing.second_failures(NAND2, 1.20)
    print(found)
    assert len(found) == len(failures)
    assert all(message.startswith(expected) for message, expected in zip(found, failures))


# A second simulation at a quarter of the step, timed from its waveforms
def test_cycle_holds_at_a_quarter_step(tmp_path):
    # Both times agree within 1 %. A factor of 2 moves the cycle by over 80 ps in 420 ps, and a precharge
    # edge taken for an evaluate edge by about 2 ns.
    chain = chains((0.60, 0.45))[0]
    cycle = sizing.run_chains("one pair", [chain], tmp_path / "search")[chain.widths]

    # Write the waveforms of the same chain at a quarter of the step
    nodes = ["clk", "chain_in"] + [chain.node(stage) for stage in range(1, sizing.STAGES + 1)]
    deck = sizing.chain_deck("quarter step", [chain], sizing.TIME_STEP / 4)
    deck = deck.replace(".endc", "set wr_singlescale\nset wr_vecnames\nwrdata waves.txt "
                        + " ".join(f"v({node})" for node in nodes) + "\n.endc")
    ngspice.simulate(deck, tmp_path / "quarter", "quarter step")
    waves = read_waves(tmp_path / "quarter" / "waves.txt")
    times = waves["time"]

    # Time the second evaluate and the precharge after it
    middle = sizing.VDD / 2
    first = crossing(times, waves["v(chain_in)"], middle, True, 0)
    start = crossing(times, waves["v(chain_in)"], middle, True, first + 1e-9)
    last = crossing(times, waves[f"v({chain.node(sizing.STAGES)})"], middle, True, start)
    clock = crossing(times, waves["v(clk)"], middle, False, last)
    settled = [crossing(times, waves[f"v({chain.node(stage)})"], (0.9 if stage % 2 else 0.1) * sizing.VDD,
                        stage % 2 == 1, clock) for stage in range(1, sizing.STAGES + 1)]
    evaluate = 1e12 * (last - start) / sizing.STAGES
    precharge = 1e12 * (max(settled) - clock)
    total = precharge + sizing.STAGES * evaluate
    print(f"search T_pre {cycle.precharge:.2f} ps T_eval {cycle.evaluate:.3f} ps cycle {cycle.total:.2f} ps, "
          f"quarter step T_pre {precharge:.2f} ps T_eval {evaluate:.3f} ps cycle {total:.2f} ps")
    assert cycle.precharge == pytest.approx(precharge, rel=0.01)
    assert cycle.evaluate == pytest.approx(evaluate, rel=0.01)
    assert cycle.total == pytest.approx(total, rel=0.01)
