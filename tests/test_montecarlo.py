"""Mismatch report tests"""

import json
import math
import statistics

import pytest

from fileadder import ROOT, montecarlo
from fileadder import config as cfg

CASES = ROOT / "tests" / "cases"
LOW = {1: 0.45, 2: 0.40, 3: 0.47}
HIGH = {1: 2.0, 2: 3.0, 3: 1.5}


def make_run(folder, low=LOW, high=HIGH, report=True):
    """A run folder and its configuration: one row bounded below and one above, three samples each."""
    config = folder / "case.toml"
    config.write_text("\n".join([
        '[[corner]]', 'name = "typ"', 'process = "tt"', 'vdd = 1.2', 'temp = 25',
        '[[spec]]', 'name = "low"', 'figure = "bench.low_v"', 'min = 0.42', 'unit = "V"',
        '[[spec]]', 'name = "mc_low"', 'figure = "bench.low_v"', 'min = 0.42', 'unit = "V"', 'samples = 3',
        '[[spec]]', 'name = "high"', 'figure = "bench.high_na"', 'max = 2.5', 'unit = "nA"',
        '[[spec]]', 'name = "mc_high"', 'figure = "bench.high_na"', 'max = 2.5', 'unit = "nA"', 'samples = 3', ""]))
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", "low,typ,0.5,V,layout", "high,typ,1.0,nA,layout"]
    lines += [f"mc_low,typ sample {number},{value},V,layout" for number, value in low.items()]
    lines += [f"mc_high,typ sample {number},{value},nA,layout" for number, value in high.items()]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for number in range(1, 4):
        deck = run / "spec" / "bench" / f"typ_sample_{number}" / "run.sp"
        deck.parent.mkdir(parents=True)
        deck.write_text(f"* sample {number}\n.option seed={100 + number}\n")
    if report:
        items = [{"name": name, "status": "pass"} for name in ("low", "mc_low", "high", "mc_high")]
        (run / "report.json").write_text(json.dumps({"version": "test", "verdict": "OPEN",
                                                     "checks": {"spec": {"items": items}}}))
    return cfg.load_config(config), run


def test_worst_past_and_nominal(tmp_path):
    config, run = make_run(tmp_path)
    _, found = montecarlo.rows(config, run)
    low, high = found
    print("worst samples", low.worst, high.worst)
    assert (low.worst, low.samples[low.worst], low.past, low.nominal) == (2, 0.40, 1, 0.5)
    assert (high.worst, high.samples[high.worst], high.past, high.nominal) == (2, 3.0, 1, 1.0)
    assert montecarlo.seed(run, low, low.worst) == 102


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_same_in_either_order(tmp_path, order):
    low = dict(list(LOW.items())[::order])
    high = dict(list(HIGH.items())[::order])
    config, run = make_run(tmp_path, low, high)
    _, found = montecarlo.rows(config, run)
    print(f"samples in order {order}: worst {[row.worst for row in found]}")
    assert [row.worst for row in found] == [2, 2]


def test_standard_deviation_against_a_hand_calculation(tmp_path):
    # Mean 0.44 V, deviations 0.01, -0.04 and 0.03 V, squares summing to 0.0026, over n - 1 = 2
    config, run = make_run(tmp_path)
    text = montecarlo.markdown(*montecarlo.rows(config, run), run)
    spread = math.sqrt(0.0026 / 2)
    print(f"expecting {spread:.4g} V in the table")
    assert statistics.stdev(LOW.values()) == pytest.approx(spread, rel=1e-12)
    assert f"| {spread:.4g} |" in text
    assert "| 0.4 | 102 | 1 of 3 |" in text


def test_missing_row_fails(tmp_path):
    config, run = make_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "mc_high"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(montecarlo.MonteCarloError, match="mc_high: not in the report"):
        montecarlo.rows(config, run)


def test_run_without_samples_fails(tmp_path):
    config, run = make_run(tmp_path, low={})
    with pytest.raises(montecarlo.MonteCarloError, match="mc_low: the run holds no samples"):
        montecarlo.rows(config, run)


def test_garbled_report_fails_with_its_name(tmp_path):
    config, run = make_run(tmp_path, report=False)
    (run / "report.json").write_text((CASES / "montecarlo_report_garbled.json").read_text())
    with pytest.raises(montecarlo.MonteCarloError, match=r"report\.json: not a sign-off report"):
        montecarlo.rows(config, run)


def test_missing_report_fails(tmp_path):
    config, run = make_run(tmp_path, report=False)
    with pytest.raises(montecarlo.MonteCarloError, match=r"report\.json: cannot read"):
        montecarlo.rows(config, run)
