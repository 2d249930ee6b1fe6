"""Read-bitline bench tests on the committed schematics"""

import re

from fileadder import ROOT
from fileadder import characterise as ch

BENCH = ROOT / "benches" / "bitline.sp"
VDD = 1.2


def run_bench(folder, replace=None):
    """The bench at tt, 1.2 V, 25 C with the lines that signoff would supply; replace swaps whole deck lines by name.

    Returns the figures and the error of a voided run, or None.
    """
    folder.mkdir(parents=True, exist_ok=True)
    title, body = BENCH.read_text().split("\n", 1)

    # Plant the fault by replacing the named source lines
    replace = replace or {}
    lines = body.split("\n")
    for name, line in replace.items():
        found = [index for index, text in enumerate(lines) if text.split(" ", 1)[0] == name]
        assert len(found) == 1, f"{name} is not a single line of {BENCH.name}"
        lines[found[0]] = line
    body = "\n".join(lines)

    supplied = [f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25", f".param vdd={VDD}",
                f".include {ROOT / 'spice' / 'fa_rbldrv_1.spice'}",
                f".include {ROOT / 'spice' / 'fa_dml_nand2_af_1.spice'}"]
    print("running benches/bitline.sp with", "; ".join(replace.values()) or "nothing planted")
    try:
        log = ch.simulate("\n".join([title, *supplied, body]), folder, "bitline")
        error = None
    except ch.CharacteriseError as failure:
        log = (folder / "ngspice.log").read_text()
        error = str(failure)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    print("figures", figures, "error", error)
    return figures, error


def test_clean_schematics(tmp_path):
    figures, error = run_bench(tmp_path)
    assert error is None
    assert figures["swing_v"] > 0.9 * VDD
    assert 0 < figures["flip_ns"] < 1


def test_driver_fighting_the_low_levels(tmp_path):
    # RWLB2 following RWL2 leaves the pull-up of driver 2 on while drivers 1 and 3 pull low.
    # It also lifts the bitline before driver 0 is enabled, so that flip is missing and the run is void.
    figures, error = run_bench(tmp_path, {"Vrwlb2": "Vrwlb2 rwlb2 rwl2 0"})
    assert figures["swing_v"] < 0.9 * VDD
    assert error is not None


def test_driver_never_enabled(tmp_path):
    # No crossing of RWL2 must void both figures rather than print a value
    figures, error = run_bench(tmp_path, {"Vrwl2": "Vrwl2 rwl2 0 0", "Vrwlb2": "Vrwlb2 rwlb2 0 {vdd}"})
    assert error is not None
    assert "swing_v" not in figures
    assert "flip_ns" not in figures
