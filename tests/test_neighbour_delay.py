"""NAND2 pair delay against a second simulation"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from fileadder import ROOT

SLEW = 0.0966e-9
LOAD = 23.4e-15
VDD = 1.2
STEP = 0.5e-12

# Second simulation: a plain ramp stretched from its 20 to 80 % slew, a fixed fine step
DECK = """* {cell} {pin} to Y at one table point
.lib {models} mos_tt
.temp 25
.include {netlist}
xdut {ports} {cell}
vvdd vdd 0 {vdd}
vvss vss 0 0
v{pin} {pin} 0 pwl(0 0 1n 0 {rise_end:.4e} {vdd} 3n {vdd} {fall_end:.4e} 0)
{sides}
cload y 0 {load:.4e}
.control
tran {step:.2e} 5n 0 {step:.2e}
meas tran fall trig v({pin}) val={half} rise=1 targ v(y) val={half} fall=1
meas tran rise trig v({pin}) val={half} fall=1 targ v(y) val={half} rise=1
echo "delays $&fall $&rise"
.endc
.end
"""


def ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist.read_text(), re.M)
    assert match, f"{netlist}: no .subckt {cell}"
    return [port.lower() for port in match.group(1).split()]


def delays(netlist, cell, pin, folder):
    """Output fall and rise delay in ps after pin rises and falls, every other input high."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {kit / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    names = ports(netlist, cell)
    sides = "\n".join(f"v{side} {side} 0 {VDD}" for side in names if side not in (pin, "y", "vdd", "vss"))
    ramp = SLEW / 0.6
    deck = DECK.format(cell=cell, pin=pin, models=kit / "models/cornerMOSlv.lib", netlist=netlist, ports=" ".join(names),
                       vdd=VDD, rise_end=1e-9 + ramp, fall_end=3e-9 + ramp, sides=sides, load=LOAD, step=STEP,
                       half=VDD / 2)
    (folder / "deck.sp").write_text(deck)
    print(f"running ngspice on {cell} from {pin}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(r"^delays (\S+) (\S+)$", result.stdout, re.M)
    assert found, f"{cell}: no delays in {folder / 'deck.sp'}\n{result.stdout[-2000:]}"
    return {"fall": float(found.group(1)) * 1e12, "rise": float(found.group(2)) * 1e12}


def published_ratios(text):
    """Typical ratios of the NAND2 pair's delays at 96.6 ps and 23.4 fF, from the committed comparison."""
    section = text.split("## fa_dml_nand2_af_1 and sg13g2_nand2_1", 1)
    assert len(section) == 2, "doc/neighbours.md has no NAND2 section"
    ratios = {}
    for edge in ("rise", "fall"):
        row = re.search(rf"^\| Y {edge} delay, 96.6 ps and 23.4 fF \(ps\) \|([^\n]*)$", section[1], re.M)
        assert row, f"doc/neighbours.md has no NAND2 {edge} delay at 96.6 ps and 23.4 fF"
        ratios[edge] = float(row.group(1).split("|")[2])
    return ratios


def test_nand2_ratio_against_a_second_simulation(tmp_path):
    signoff = subprocess.run(["signoff", "extract", "signoff/neighbours.toml", "sg13g2_nand2_1", "--to",
                              str(tmp_path / "kit"), "--out", str(tmp_path / "log")],
                             cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert signoff.returncode == 0, signoff.stdout + signoff.stderr
    ours = ROOT / "build/extracted/fa_dml_nand2_af_1.spice"
    assert ours.is_file(), f"{ours}: run make extract first"
    netlists = {"fa_dml_nand2_af_1": ours, "sg13g2_nand2_1": tmp_path / "kit/sg13g2_nand2_1.spice"}

    # The larger delay of the two data pins, per output edge, as the comparison gives it
    slowest = {}
    for cell, netlist in netlists.items():
        found = [delays(netlist, cell, pin, tmp_path / cell / pin) for pin in ("a", "b")]
        slowest[cell] = {edge: max(pin[edge] for pin in found) for edge in ("rise", "fall")}
    published = published_ratios((ROOT / "doc/neighbours.md").read_text())
    for edge in ("rise", "fall"):
        ratio = slowest["fa_dml_nand2_af_1"][edge] / slowest["sg13g2_nand2_1"][edge]
        print(f"Y {edge}: {slowest['fa_dml_nand2_af_1'][edge]:.1f} ps over {slowest['sg13g2_nand2_1'][edge]:.1f} ps "
              f"is {ratio:.3f}, published {published[edge]}")
        assert published[edge] == pytest.approx(ratio, rel=0.03)


def test_missing_row_fails_with_its_name():
    with pytest.raises(AssertionError, match="no NAND2 fall delay"):
        published_ratios("## fa_dml_nand2_af_1 and sg13g2_nand2_1\n| Y rise delay, 96.6 ps and 23.4 fF (ps) | 1 | 1 | 1 |\n")
