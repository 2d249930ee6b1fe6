"""Ties bench tests"""

import os
import re
import subprocess
import sys
import tomllib

import pytest

from fileadder import ROOT
from fileadder import characterise as ch
from fileadder import liberty
from fileadder import ties

BENCH = ROOT / "benches" / "ties.sp"
CASES = ROOT / "tests" / "cases"
VDD = 1.2
LOAD = 1e-6
OUTPUT_PMOS = 0.15


def limits():
    """The locked tie rows, by figure."""
    with (ROOT / "signoff" / "core.limits.toml").open("rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith("ties.") and
            "samples" not in row}


def write_levels(folder, vdd, high, low):
    path = folder / ties.LEVELS
    path.write_text(f" v(vdd)  v(vdd)  v(l_hi)  v(l_lo)\n {vdd:.8e}  {vdd:.8e}  {high:.8e}  {low:.8e}\n")
    return path


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# Reading against the locked rows
@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("step, held", [(-1e-4, False), (1e-4, True)])
def test_tiehi_level_just_past_and_inside(tmp_path, vdd, step, held):
    row = limits()["tiehi_fraction"]
    level = (row["min"] + step) * vdd
    print(f"L_HI at {level:.6f} V of {vdd} V, expecting the row to {'hold' if held else 'fail'}")
    values = ties.fractions(ties.read_levels(write_levels(tmp_path, vdd, level, 0.0)))
    assert holds(row, values["tiehi_fraction"]) is held


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("step, held", [(1e-4, False), (-1e-4, True)])
def test_tielo_level_just_past_and_inside(tmp_path, vdd, step, held):
    row = limits()["tielo_fraction"]
    level = (row["max"] + step) * vdd
    print(f"L_LO at {level:.6f} V of {vdd} V, expecting the row to {'hold' if held else 'fail'}")
    values = ties.fractions(ties.read_levels(write_levels(tmp_path, vdd, vdd, level)))
    assert holds(row, values["tielo_fraction"]) is held


@pytest.mark.parametrize("text, message", [
    (" v(vdd) v(vdd) v(l_hi)\n 1.2 1.2 1.19\n", "header"),
    (" v(vdd) v(vdd) v(l_hi) v(l_lo)\n 1.2 1.2 1.19\n", "not 4 numbers"),
    (" v(vdd) v(vdd) v(l_hi) v(l_lo)\n 1.2 1.2 high 0.01\n", "not 4 numbers"),
    (" v(vdd) v(vdd) v(l_hi) v(l_lo)\n 1.2 1.2 nan 0.01\n", "not 4 numbers"),
    (" v(vdd) v(vdd) v(l_hi) v(l_lo)\n", "0 rows"),
    (" v(vdd) v(vdd) v(l_hi) v(l_lo)\n 0 0 1.19 0.01\n", "VDD is 0"),
])
def test_garbled_levels_fail(tmp_path, text, message):
    (tmp_path / ties.LEVELS).write_text(text)
    print(f"reading {text!r}, expecting a failure")
    with pytest.raises(ties.TiesError, match=message):
        ties.read_levels(tmp_path / ties.LEVELS)


def test_missing_levels_fail_the_post_script(tmp_path):
    print(f"running python3 -m fileadder.ties in the empty {tmp_path}")
    result = subprocess.run([sys.executable, "-m", "fileadder.ties"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode == 1
    assert ties.LEVELS in result.stderr
    assert " = " not in result.stdout


# Hand calculation from the output device's on-resistance
def on_resistance(folder):
    """Drain-source resistance of the tie's output PMOS, fully on, where its DC curve passes 1 uA."""
    deck = "\n".join([
        "* on-resistance of the tie output device",
        f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25",
        f"vs s 0 {VDD}", "vd d 0 0", "vg g 0 0",
        f"xp d g s s sg13_lv_pmos w={OUTPUT_PMOS}u l=0.13u ng=1 m=1",
        ".control", f"dc vd {VDD - 0.05} {VDD} 0.1m",
        "let current = -i(vs)", "let across = v(s) - v(d)", f"meas dc drop find across when current={LOAD}",
        "echo \"drop = $&drop\"",
        ".endc", ".end", ""])
    log = ch.simulate(deck, folder, "pmos")
    drop = float(re.search(r"^drop = (\S+)$", log, re.M)[1])
    return drop / LOAD


def test_tiehi_fraction_against_the_on_resistance(tmp_path):
    resistance = on_resistance(tmp_path / "device")
    hand = 1 - LOAD * resistance / VDD
    print(f"output PMOS {resistance / 1e3:.2f} kOhm at {LOAD * 1e6:g} uA, so L_HI over VDD is {hand:.5f}")

    # Run the bench on the committed tie schematics, with the lines that signoff would supply
    netlists = [ROOT / "spice" / "core" / f"{name}.spice" for name in ("fa_tiehi_1", "fa_tielo_1")]
    title, body = BENCH.read_text().split("\n", 1)
    supplied = [f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25", f".param vdd={VDD}",
                *(f".include {netlist}" for netlist in netlists)]
    ch.simulate("\n".join([title, *supplied, body]), tmp_path / "bench", "ties")
    values = ties.fractions(ties.read_levels(tmp_path / "bench" / ties.LEVELS))
    print(f"bench: tiehi_fraction = {values['tiehi_fraction']:.5f}, tielo_fraction = {values['tielo_fraction']:.5f}")

    # The drops below VDD agree within 20 %, which a fraction of the wrong rail or a doubled load misses
    assert 1 - values["tiehi_fraction"] == pytest.approx(1 - hand, rel=0.2)


# Leakage, which no sign-off run simulates for a cell without arcs
CORNERS = {"typ_1p20V_25C": ("mos_tt", 1.2, 25), "slow_1p08V_125C": ("mos_ss", 1.08, 125)}
LEAKAGE_FACTOR = 1.35


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ["fa_tiehi_1", "fa_tielo_1"])
def test_tie_leakage_against_an_operating_point(tmp_path, corner, name):
    section, vdd, temperature = CORNERS[corner]
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")

    # Take the power from VDD alone, because a tie has no input source
    deck = "\n".join([
        f"* {name} at its operating point", f".lib {ch.kit_root() / ch.MODELS} {section}", f".temp {temperature}",
        f".include {netlist}", f"vvdd vdd 0 {vdd}", f"x1 out vdd 0 {name}",
        ".control", "op", "let power = -v(vdd) * i(vvdd)", "echo \"power = $&power\"", ".endc", ".end", ""])
    log = ch.simulate(deck, tmp_path, name)
    simulated = float(re.search(r"^power = (\S+)$", log, re.M)[1]) * 1e12

    library = liberty.read(ROOT / "lib" / f"fileadder_core_{corner}.lib")
    written = float(library.find("cell", name).attributes["cell_leakage_power"])
    print(f"{name} at {corner}: {simulated:.4g} pW at the operating point, {written:.4g} pW in Liberty")
    assert simulated > 0
    assert 1 / LEAKAGE_FACTOR <= written / simulated <= LEAKAGE_FACTOR
