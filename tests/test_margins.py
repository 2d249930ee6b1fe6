"""Margins bench and margin arithmetic tests"""

import math
import os
import re
import subprocess
import sys

import pytest

from fileadder import ROOT
from fileadder import characterise as ch
from fileadder import margins

BENCH = ROOT / "benches" / "margins.sp"
CASES = ROOT / "tests" / "cases"
VDD = 1.2
PAST = 0.1
FIGURES = ("latch_read_v", "latch_write_v", "nand2_af_nm_v", "inv_bu_nm_v", "nand2_af_2_nm_v", "inv_bu_2_nm_v")


def run_deck(deck, folder, extra=()):
    """A deck at tt, 1.2 V, 25 C with the lines that signoff would supply and a planted extra."""
    includes = [ROOT / "spice" / f"{name}.spice"
                for name in ("fa_dml_nand2_af_1", "fa_dml_inv_bu_1", "fa_dml_nand2_af_2", "fa_dml_inv_bu_2",
                             "fa_rbldrv_1", "fa_latch_1")]
    supplied = [f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25", f".param vdd={VDD}",
                *(f".include {path}" for path in includes), *extra]
    title, body = deck.read_text().split("\n", 1)
    print(f"running {deck.relative_to(ROOT)} with", " ".join(extra) or "nothing planted")
    log = ch.simulate("\n".join([title, *supplied, body]), folder, deck.stem)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    print("figures", figures)
    return figures, log


def write_levels(log):
    found = re.search(r"^latch write: weakest 0 at (\S+) V, weakest 1 at (\S+) V$", log, re.M)
    assert found, "the bench printed no weakest write levels"
    return float(found[1]), float(found[2])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("margins")
    figures, log = run_deck(BENCH, folder)
    print(f"reading {folder / margins.CURVES}")
    figures.update(margins.figures(folder))
    return folder, figures, log


# Butterflies of ideal inverters, swept past both rails as the bench sweeps
def forward_step(threshold):
    """QN against a forced Q, switching at threshold."""
    return [(-PAST, VDD), (threshold, VDD), (threshold, 0.0), (VDD + PAST, 0.0)]


def backward_step(threshold):
    """Q against a forced QN, switching at threshold."""
    return [(VDD, -PAST), (VDD, threshold), (0.0, threshold), (0.0, VDD + PAST)]


def test_square_of_a_sloped_butterfly():
    # Both inverters fall linearly from 0.4 V to 0.8 V. The largest square in each lobe
    # runs from (0, 0.8) to (0.4, 1.2), because a corner leaving either kink shrinks it.
    forward = [(-PAST, VDD), (0.4, VDD), (0.8, 0.0), (VDD + PAST, 0.0)]
    backward = [(y, x) for x, y in forward]
    print("butterfly of two linear inverters, expecting 0.4 V in each lobe")
    assert margins.lobe_squares(forward, backward) == pytest.approx((0.4, 0.4), abs=1e-9)


@pytest.mark.parametrize("threshold, lobes", [(0.5, (0.5, 0.6)), (0.7, (0.6, 0.5))])
def test_smaller_lobe_in_either_place(threshold, lobes):
    # Against a feedback inverter at 0.6 V, the lobes are rectangles of 0.5 V and 0.6 V sides
    forward, backward = forward_step(threshold), backward_step(0.6)
    print(f"ideal inverters at {threshold} V and 0.6 V, expecting lobes {lobes}")
    assert margins.lobe_squares(forward, backward) == pytest.approx(lobes, abs=1e-9)
    assert margins.read_margin(forward, backward) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("case, forward, backward, message", [
    ("parallel lines", [(-PAST, 1.1), (VDD + PAST, -0.3)], [(0.6, -PAST), (-0.8, VDD + PAST)], "cross 0 times"),
    ("feedback stuck high", forward_step(0.6), [(VDD, -PAST), (VDD, VDD + PAST)], "cross once"),
    ("rising feedback", forward_step(0.6), [(0.0, -PAST), (VDD + 4 * PAST, VDD + PAST)], "rises"),
])
def test_curves_without_two_lobes_fail(case, forward, backward, message):
    print(f"{case}: expecting a failure")
    with pytest.raises(margins.MarginError, match=message):
        margins.read_margin(forward, backward)


# Transfer curves of a logistic inverter
def logistic(centre, width=0.1, step=0.001):
    inputs = [index * step for index in range(round(VDD / step) + 1)]
    return inputs, [VDD / (1 + math.exp((x - centre) / width)) for x in inputs]


def unity_gain(centre, width=0.1):
    """VIL and VIH of the logistic, where s (1 - s) = width / VDD."""
    root = math.sqrt(1 - 4 * width / VDD)
    return tuple(centre + width * math.log((1 - s) / s) for s in ((1 + root) / 2, (1 - root) / 2))


@pytest.mark.parametrize("centre", [0.55, 0.6, 0.68])
def test_unity_gain_points_of_a_logistic(centre):
    inputs, outputs = logistic(centre)
    print(f"logistic centred at {centre} V, expecting VIL and VIH at {unity_gain(centre)}")
    assert margins.unity_gain_points(inputs, outputs) == pytest.approx(unity_gain(centre), abs=2e-4)


def test_gate_margin_is_the_least_in_either_order():
    # NML is the smaller margin of the curve centred at 0.55 V, and NMH of the one at 0.68 V is the least of all
    inputs, early = logistic(0.55)
    _, late = logistic(0.68)
    low = unity_gain(0.55)[0] - early[-1]
    high = late[0] - unity_gain(0.68)[1]
    print(f"expecting NML {low:.4f} V alone, NMH {high:.4f} V alone and with the other curve")
    assert high < low < 0.5
    assert margins.gate_margin(inputs, early) == pytest.approx(low, abs=3e-4)
    assert margins.gate_margin(inputs, late) == pytest.approx(high, abs=3e-4)
    assert margins.gate_margin(inputs, early, late) == pytest.approx(high, abs=3e-4)
    assert margins.gate_margin(inputs, late, early) == pytest.approx(high, abs=3e-4)


def test_flat_curve_fails():
    inputs = [index * 0.01 for index in range(121)]
    print("a curve that never gains, expecting a failure")
    with pytest.raises(margins.MarginError, match="nowhere as steep"):
        margins.unity_gain_points(inputs, [VDD - 0.5 * x for x in inputs])


# Curve files
@pytest.mark.parametrize("name, message", [
    ("margins_curves_header.txt", "header"),
    ("margins_curves_short_row.txt", "not 10 numbers"),
    ("margins_curves_word.txt", "not 10 numbers"),
    ("margins_curves_few.txt", "fewer than"),
])
def test_garbled_curve_file_fails(name, message):
    print(f"reading tests/cases/{name}, expecting a failure")
    with pytest.raises(margins.MarginError, match=message):
        margins.read_curves(CASES / name)


def test_missing_curve_file_fails_the_post_script(tmp_path):
    print(f"running python3 -m fileadder.margins in the empty {tmp_path}")
    result = subprocess.run([sys.executable, "-m", "fileadder.margins"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode == 1
    assert margins.CURVES in result.stderr
    assert " = " not in result.stdout


# Bench
def test_bench_on_committed_schematics(bench):
    _, figures, _ = bench
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
        assert figures[name] > 0.1


def test_read_margin_against_series_noise_sources(bench, tmp_path):
    # Seevinck's noise voltages, raised until the loop loses a state, equal the lobe squares
    folder, figures, _ = bench
    curves = margins.read_curves(folder / margins.CURVES)
    forward = list(zip(curves["v(loop)"], curves["v(qn_zero)"]))
    backward = list(zip(curves["v(q_one)"], curves["v(loop)"]))
    lobes = margins.lobe_squares(forward, backward)
    noise, _ = run_deck(CASES / "latch_noise_sources.sp", tmp_path)
    print(f"lobes {lobes[0]:.4f} V and {lobes[1]:.4f} V, noise sources", noise)
    assert lobes == pytest.approx((noise["lost_low"], noise["lost_high"]), abs=3e-3)
    assert figures["latch_read_v"] == pytest.approx(min(noise.values()), abs=3e-3)


@pytest.mark.parametrize("planted, weaker", [("Rplanted q_one vdd 50k", "0"), ("Rplanted q_zero 0 50k", "1")])
def test_write_margin_is_the_weaker_direction_in_either_order(tmp_path, planted, weaker):
    # 50 kOhm towards the written level helps that direction well past the other
    figures, log = run_deck(BENCH, tmp_path, [planted])
    zero, one = write_levels(log)
    print(f"weakest 0 at {zero} V, weakest 1 at {one} V, expecting direction {weaker} to be the weaker")
    assert (zero < VDD - one) == (weaker == "0")
    assert figures["latch_write_v"] == pytest.approx(min(zero, VDD - one), abs=1e-5)


def test_unwritable_latch_prints_no_write_margin(tmp_path):
    # 20 kOhm to VDD on Q of the latch that is written to 0 keeps every trial from holding the 0
    figures, log = run_deck(BENCH, tmp_path, ["Rplanted q_zero vdd 20k"])
    assert "latch_write_v" not in figures
    assert "latch write: no figure" in log


# Buffer transfer curves
CORE_BENCH = ROOT / "benches" / "core_margins.sp"


def rising(centre, width=0.1, step=0.001):
    inputs, outputs = logistic(centre, width, step)
    return inputs, [VDD - output for output in outputs]


@pytest.mark.parametrize("centre", [0.5, 0.6, 0.7])
def test_buffer_unity_gain_points_of_a_logistic(centre):
    inputs, outputs = rising(centre)
    print(f"rising logistic centred at {centre} V, expecting VIL and VIH at {unity_gain(centre)}")
    assert margins.unity_gain_points(inputs, outputs, gain=1) == pytest.approx(unity_gain(centre), abs=2e-4)


@pytest.mark.parametrize("centre, smaller", [(0.5, "low"), (0.7, "high")])
def test_buffer_margin_is_the_smaller_of_either(centre, smaller):
    # A buffer's VOL is its output at the low input and its VOH the one at the high input
    inputs, outputs = rising(centre)
    low_input, high_input = unity_gain(centre)
    low, high = low_input - outputs[0], outputs[-1] - high_input
    print(f"centre {centre} V: NML {low:.4f} V, NMH {high:.4f} V")
    assert (low < high) == (smaller == "low")
    assert margins.buffer_margins(inputs, outputs) == pytest.approx((low, high), abs=3e-4)
    assert margins.buffer_margin(inputs, outputs) == pytest.approx(min(low, high), abs=3e-4)


def test_inverting_curve_is_no_buffer():
    inputs, outputs = logistic(0.6)
    print("an inverting curve read as a buffer, expecting a failure")
    with pytest.raises(margins.MarginError, match=r"nowhere as steep as \+1"):
        margins.buffer_margin(inputs, outputs)


def test_core_curves_with_the_central_header_fail(tmp_path):
    (tmp_path / margins.CURVES).write_text((CASES / "margins_curves_header.txt").read_text())
    print("reading a central curve file as the core bench's, expecting a failure")
    with pytest.raises(margins.MarginError, match="header"):
        margins.core_figures(tmp_path)


def test_unknown_bench_name_fails():
    print("running the post script with a bench it does not know")
    assert margins.main(["nokit"]) == 2


def test_core_bench_on_committed_schematics(tmp_path):
    includes = [ROOT / "spice" / "core" / f"{name}.spice" for name in ("fa_buf_1", "fa_buf_4")]
    supplied = [f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25", f".param vdd={VDD}",
                *(f".include {path}" for path in includes)]
    title, body = CORE_BENCH.read_text().split("\n", 1)
    print(f"running {CORE_BENCH.relative_to(ROOT)}")
    ch.simulate("\n".join([title, *supplied, body]), tmp_path, "core_margins")
    figures = margins.core_figures(tmp_path)
    print("figures", figures)
    assert set(figures) == {"buf_1_nm_v", "buf_4_nm_v"}
    for value in figures.values():
        assert 0.1 < value < VDD / 2
