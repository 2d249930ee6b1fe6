"""Dynamic-mode table"""

import re
from pathlib import Path

import pytest

from fileadder import ROOT, block, ngspice, wiring
from fileadder import cells as cell_table
from fileadder import characterise as ch
from fileadder import config as cfg
from fileadder import dynamic as dy

CASES = Path(__file__).parent / "cases"
TYPICAL = cfg.Corner("typ_1p20V_25C", "tt", 1.2, 25)
NAND2 = cell_table.get("fa_dml_nand2_af_1")
INV = cell_table.get("fa_dml_inv_bu_1")
LEVELS = block.load_levels()


def extracted(name):
    path = ROOT / "build/extracted" / f"{name}.spice"
    assert path.is_file(), f"{path}: run make extract first"
    return path


# Input patterns
def test_nand2_patterns():
    names = [run.name for run in dy.runs(NAND2, 1, LEVELS[NAND2.name])]
    assert sorted(names) == ["clock_a1_b1", "data_a_a0_b1", "data_b_a1_b0", "hold_a0_b0", "hold_a0_b1", "hold_a1_b0"]


def test_unheaded_inverter_moves_its_input_with_the_clock():
    runs = {run.name: run for run in dy.runs(INV, 0, LEVELS[INV.name])}
    assert sorted(runs) == ["clock_a0", "data_a_a1", "hold_a1"]
    assert runs["clock_a0"].moving == ("A",)
    pairs = dy.pin_times(runs["clock_a0"], "A", 0, 1, 1.2)
    levels = [level for _, level in pairs]
    assert levels[0] == 1.2 and levels[-1] == 1.2 and 0.0 in levels
    assert [time for time, _ in pairs] == sorted(time for time, _ in pairs)


def test_clock_starts_in_precharge():
    pairs = dy.clock_times(1, 1.2)
    assert pairs[0] == (0.0, 0.0) and pairs[-1][1] == 0.0
    pairs = dy.clock_times(0, 1.2)
    assert pairs[0] == (0.0, 1.2) and pairs[-1][1] == 1.2


# Picks
def test_figures_take_the_slowest_state_in_either_order():
    runs = [dy.Run("clock", (("A", 1),)), dy.Run("clock", (("A", 0),))]
    values = [{"energy": -30e-15 / 1.2, "clock": -0.2e-15, "evaluate": 0.5e-9, "precharge": 0.8e-9,
               "end_evaluate": 0.0, "end_precharge": 1.2},
              {"energy": -31e-15 / 1.2, "clock": -0.2e-15, "evaluate": 0.6e-9, "precharge": 0.7e-9,
               "end_evaluate": 0.0, "end_precharge": 1.2}]
    for order in (list(zip(runs, values)), list(zip(reversed(runs), reversed(values)))):
        names = {run.name: (run, []) for run, _ in order}
        found = {run.name: value for run, value in order}
        result = dy.figures(NAND2, 1, TYPICAL, found, names, "case")
        assert result["evaluate"] == ("clock_a0", pytest.approx(0.6))
        assert result["precharge"] == ("clock_a1", pytest.approx(0.8))
        assert result["flip"] == ("clock_a0", pytest.approx(31.0))


# Output wiring
def test_page_ends_with_the_output_wiring():
    extracted(NAND2.name)
    wires = wiring.outputs(ROOT / "build/extracted")
    text = dy.markdown([], [], wires)
    print(text[text.index("## Output wiring"):])
    assert "\n\n## Output wiring\n\n" in text and text.endswith(wiring.markdown(wires))


def test_page_without_extracted_netlists_is_not_written(tmp_path, capsys):
    doc = tmp_path / "dynamic.md"
    assert dy.main(["--out", str(tmp_path), "--doc", str(doc)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not doc.exists()


# Failures
def test_missing_netlist_fails_with_its_name(tmp_path):
    with pytest.raises(ch.CharacteriseError, match=str(tmp_path / "fa_dml_nand2_af_1.spice")):
        dy.deck(NAND2, 1, LEVELS[NAND2.name], TYPICAL, tmp_path / "fa_dml_nand2_af_1.spice", 0.0234)


def test_garbled_netlist_fails_with_its_name():
    with pytest.raises(ch.CharacteriseError, match="extracted_garbled.spice"):
        dy.deck(NAND2, 1, LEVELS[NAND2.name], TYPICAL, CASES / "extracted_garbled.spice", 0.0234)


def test_missing_figure_fails_with_the_run():
    names = {"clock_a1_b1": (dy.Run("clock", (("A", 1), ("B", 1))), ["evaluate", "precharge"])}
    with pytest.raises(dy.DynamicError, match="clock_a1_b1: precharge never reached its level"):
        dy.parse("run clock_a1_b1 evaluate=5e-10 precharge=\n", names, "case")


def test_output_off_its_rail_fails():
    run = dy.Run("clock", (("A", 1), ("B", 1)))
    with pytest.raises(dy.DynamicError, match="ends precharge at 0.9 V"):
        dy.check_levels({"end_evaluate": 0.01, "end_precharge": 0.9}, run, 1, 1.2, "case")
    with pytest.raises(dy.DynamicError, match="ends evaluate at 1.2 V"):
        dy.check_levels({"end_evaluate": 1.2, "end_precharge": 1.2}, run, 1, 1.2, "case")


def test_gate_without_precharge_device_fails(tmp_path):
    netlist = tmp_path / "fa_dml_nand2_af_1.spice"
    netlist.write_text((CASES / "nand2_af_no_precharge.spice").read_text())
    with pytest.raises(dy.DynamicError, match="precharge"):
        dy.simulate(NAND2, 1, LEVELS[NAND2.name], TYPICAL, netlist.resolve(), 0.0234, tmp_path)


# Second simulation and hand calculation
def crossing(times, values, level, after, rising):
    """First time after a given time at which values cross level in one direction, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise AssertionError(f"no crossing of {level} after {after}")


def test_times_against_a_finer_step_and_the_waveform(tmp_path):
    load = 0.0234
    netlist = extracted(NAND2.name)
    figures = dy.simulate(NAND2, 1, LEVELS[NAND2.name], TYPICAL, netlist, load, tmp_path)

    # Rerun with a quarter of the step, dump the clock run's waveform, and read the edges here
    text, names = dy.deck(NAND2, 1, LEVELS[NAND2.name], TYPICAL, netlist, load)
    index = list(names).index("clock_a1_b1")
    text = re.sub(r"^tran \S+ (\S+) 0 \S+$", lambda match: f"tran {dy.STEP / 20:.3e} {match.group(1)} 0 "
                  f"{dy.STEP / 4:.3e}", text, flags=re.M)
    text = text.replace(".endc", f"wrdata wave.txt v(clk_{index}) v(y_{index})\n.endc")
    folder = tmp_path / "second"
    ngspice.simulate(text, folder, "second simulation")
    rows = [[float(word) for word in line.split()] for line in (folder / "wave.txt").read_text().splitlines()
            if line.strip()]
    times, clock, output = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    evaluate = crossing(times, output, 0.6, 3 * dy.PHASE, False) - crossing(times, clock, 0.6, 3 * dy.PHASE, True)
    precharge = crossing(times, output, 1.08, 4 * dy.PHASE, True) - crossing(times, clock, 0.6, 4 * dy.PHASE, False)
    print(f"evaluate {figures['evaluate'][1]:.4f} / {evaluate * 1e9:.4f} ns, "
          f"precharge {figures['precharge'][1]:.4f} / {precharge * 1e9:.4f} ns")
    assert figures["evaluate"][1] == pytest.approx(evaluate * 1e9, rel=0.03)
    assert figures["precharge"][1] == pytest.approx(precharge * 1e9, rel=0.03)


def test_flipping_energy_against_the_output_charge(tmp_path):
    load = 0.0234
    netlist = extracted(NAND2.name)
    figures = dy.simulate(NAND2, 1, LEVELS[NAND2.name], TYPICAL, netlist, load, tmp_path)

    # The output's load and wire capacitance, charged once a cycle from VDD
    wires = sum(float(words[3]) for words in map(str.split, netlist.read_text().splitlines())
                if words and words[0].startswith("Cw") and "Y" in words[1:3])
    expected = (load * 1e-12 + wires) * 1.2 ** 2 * 1e15
    print(f"flipping energy {figures['flip'][1]:.2f} fJ against {expected:.2f} fJ from the output charge")
    assert figures["flip"][1] == pytest.approx(expected, rel=0.15)
    assert figures["hold"][1] < 0.05 * expected
