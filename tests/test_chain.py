"""DML chain bench tests on the extracted netlists"""

import re

import pytest

from fileadder import ROOT
from fileadder import characterise as ch
from waves import crossing, read_waves

BENCH = ROOT / "benches" / "chain.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("fa_dml_nand2_af_1", "fa_dml_inv_bu_1", "fa_dml_nand2_af_2", "fa_dml_inv_bu_2", "sg13g2_nand2_1",
         "sg13g2_inv_1")
VDD = 1.2
FIGURES = ("dml_static_rise_ps", "dml_static_fall_ps", "dml_dynamic_ps", "kit_rise_ps", "kit_fall_ps",
           "dynamic_over_kit", "dml_static_fj", "dml_dynamic_fj", "dml_clock_fj", "kit_fj", "dml_precharge_ps",
           "dml2_static_rise_ps", "dml2_static_fall_ps", "dml2_dynamic_ps", "dml2_precharge_ps", "dynamic2_over_kit",
           "dml2_static_fj", "dml2_dynamic_fj", "dml2_clock_fj", "dml_cycle_ps", "dml2_cycle_ps", "kit_cycle_ps",
           "cycle2_over_kit")


def extracted(cell, folder=EXTRACTED):
    path = folder / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extract")
    return path


def run_bench(folder, replace=None):
    """The bench at tt, 1.2 V, 25 C with the lines that signoff would supply; replace swaps whole deck lines by name.

    Returns the figures and the error of a voided run, or None.
    """
    folder.mkdir(parents=True, exist_ok=True)
    title, body = BENCH.read_text().split("\n", 1)

    # Plant the fault by replacing the named lines
    replace = replace or {}
    lines = body.split("\n")
    for name, line in replace.items():
        found = [index for index, text in enumerate(lines) if text.split(" ", 1)[0] == name]
        assert len(found) == 1, f"{name} is not a single line of {BENCH.name}"
        lines[found[0]] = line
    body = "\n".join(lines)

    supplied = [f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25", f".param vdd={VDD}",
                *(f".include {extracted(cell)}" for cell in CELLS)]
    print("running benches/chain.sp with", "; ".join(replace.values()) or "nothing planted")
    try:
        log = ch.simulate("\n".join([title, *supplied, body]), folder, "chain")
        error = None
    except ch.CharacteriseError as failure:
        log = (folder / "ngspice.log").read_text()
        error = str(failure)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    print("figures", {name: figures[name] for name in FIGURES if name in figures}, "error", error)
    return figures, error


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("chain"))


def test_clean_netlists(clean):
    figures, error = clean
    assert error is None
    assert all(figures[name] > 0 for name in FIGURES)
    assert figures["dml_dynamic_ps"] == pytest.approx(figures["dml_static_rise_ps"], rel=1e-3)
    assert figures["dynamic_over_kit"] == pytest.approx(figures["dml_dynamic_ps"] / figures["kit_rise_ps"], rel=1e-3)
    assert figures["dml2_dynamic_ps"] == pytest.approx(figures["dml2_static_rise_ps"], rel=1e-3)
    assert figures["dynamic2_over_kit"] == pytest.approx(figures["dml2_dynamic_ps"] / figures["kit_rise_ps"],
                                                         rel=1e-3)
    assert figures["dml_cycle_ps"] == pytest.approx(figures["dml_precharge_ps"] + 8 * figures["dml_dynamic_ps"],
                                                    rel=1e-3)
    assert figures["dml2_cycle_ps"] == pytest.approx(figures["dml2_precharge_ps"] + 8 * figures["dml2_dynamic_ps"],
                                                     rel=1e-3)
    assert figures["kit_cycle_ps"] == pytest.approx(8 * figures["kit_rise_ps"], rel=1e-3)
    assert figures["cycle2_over_kit"] == pytest.approx(figures["dml2_cycle_ps"] / figures["kit_cycle_ps"], rel=1e-3)


def test_second_drive_is_faster_in_dynamic_mode(clean):
    figures, error = clean
    assert error is None
    assert figures["dml2_dynamic_ps"] < figures["dml_dynamic_ps"]
    assert figures["dml2_dynamic_fj"] > figures["dml_dynamic_fj"]


def test_weak_precharge_device_is_the_slowest_stage(clean, tmp_path):
    # A third stage with a minimum-width precharge device sets the whole chain's precharge figure
    figures, error = run_bench(tmp_path, {"Xwide_dynamic3":
                                          "Xwide_dynamic3 wide_dynamic2 high clk2 wide_dynamic3 vdd_dynamic2 0 "
                                          "fa_dml_nand2_af_1"})
    assert error is None
    clean_figures, _ = clean
    print(f"precharge per stage {figures['dml2_precharge_ps']:.1f} ps, clean {clean_figures['dml2_precharge_ps']:.1f} ps")
    assert figures["dml2_precharge_ps"] > clean_figures["dml2_precharge_ps"]


def test_stage_that_never_precharges_voids_the_cycle(tmp_path):
    # A third stage on a 1.0 V supply evaluates but never comes within 10 % of VDD
    figures, error = run_bench(tmp_path, {"Xwide_dynamic3":
                                          "Vweak weak 0 1.0\n"
                                          "Xwide_dynamic3 wide_dynamic2 high clk2 wide_dynamic3 weak 0 "
                                          "fa_dml_nand2_af_2"})
    assert error is not None
    assert "dml2_dynamic_ps" in figures
    assert not {"dml2_precharge_ps", "dml2_cycle_ps", "cycle2_over_kit"} & set(figures)
    assert "dml_cycle_ps" in figures and "kit_cycle_ps" in figures


def test_second_drive_cycle_from_the_waveforms(tmp_path):
    # The waveforms hold the same time points as the bench's measures, so only their printed digits separate the
    # two, and 1 ps is kept. A factor of 2 on either part moves the cycle by over 50 ps, and a precharge edge taken
    # for an evaluate edge by nanoseconds.
    nodes = ["clk2", "chain_in"] + [f"wide_dynamic{stage}" for stage in range(1, 9)]
    figures, error = run_bench(tmp_path, {".endc": "set wr_singlescale\nset wr_vecnames\nwrdata waves.txt "
                                          + " ".join(f"v({node})" for node in nodes) + "\n.endc"})
    assert error is None
    waves = read_waves(tmp_path / "waves.txt")
    times = waves["time"]

    # Time each stage in the second evaluate, NAND2 outputs falling and inverter outputs rising
    middle = VDD / 2
    first = crossing(times, waves["v(chain_in)"], middle, True, 0)
    previous = crossing(times, waves["v(chain_in)"], middle, True, first + 1e-9)
    delays = []
    for stage in range(1, 9):
        at = crossing(times, waves[f"v(wide_dynamic{stage})"], middle, stage % 2 == 0, previous)
        delays.append(1e12 * (at - previous))
        previous = at

    # Time each stage's precharge from the clock falling after that evaluate
    clock = crossing(times, waves["v(clk2)"], middle, False, previous)
    settled = [1e12 * (crossing(times, waves[f"v(wide_dynamic{stage})"], (0.9 if stage % 2 else 0.1) * VDD,
                                stage % 2 == 1, clock) - clock) for stage in range(1, 9)]
    cycle = max(settled) + sum(delays)
    print("stage delays", ", ".join(f"{delay:.1f}" for delay in delays), "ps; precharge",
          ", ".join(f"{time:.1f}" for time in settled), f"ps; cycle {cycle:.2f} ps against the bench's "
          f"{figures['dml2_cycle_ps']:.2f} ps")
    assert all(delay > 0 for delay in delays)
    assert figures["dml2_precharge_ps"] == pytest.approx(max(settled), abs=1)
    assert figures["dml2_cycle_ps"] == pytest.approx(cycle, abs=1)


def test_second_clock_held_in_precharge(tmp_path):
    figures, error = run_bench(tmp_path, {"Vclk2": "Vclk2 clk2 0 0"})
    assert error is not None
    assert "dml2_dynamic_ps" not in figures
    assert "dml_dynamic_ps" in figures


def test_clock_held_in_precharge(tmp_path):
    # The type A stages never evaluate, so the dynamic chain's last stage never rises
    figures, error = run_bench(tmp_path, {"Vclk": "Vclk clk 0 0"})
    assert error is not None
    assert "dml_dynamic_ps" not in figures
    assert "dml_static_rise_ps" in figures


def test_broken_kit_chain(tmp_path):
    figures, error = run_bench(tmp_path, {"Xkit5": "Xkit5 kit5 0 high vdd_kit 0 sg13g2_nand2_1"})
    assert error is not None
    assert "kit_rise_ps" not in figures
    assert "kit_fall_ps" not in figures


# Kit values at tt from sg13g2_moslv_parm.lib, extracted devices (pre_layout=0): oxide capacitance
# EPSROXO over TOXO (F/m2), LAP and LOV (m), and junction bottom (F/m2), STI side and gate edge (F/m)
OXIDE = {"sg13_lv_nmos": 3.9 * 8.854e-12 / 2.2404e-9, "sg13_lv_pmos": 3.9 * 8.854e-12 / 1.9704e-9}
LAP = {"sg13_lv_nmos": 2.9423e-8, "sg13_lv_pmos": 2.5254e-8}
LOV = {"sg13_lv_nmos": 2.9423e-8 - 9e-9, "sg13_lv_pmos": 2.5254e-8 - 8.85e-9}
JUNCTION = {"sg13_lv_nmos": (0.97636e-3, 2.5279e-11, 3.0e-11), "sg13_lv_pmos": (0.86306e-3, 3.1915e-11, 2.7474e-11)}

# Junctions at 0.6 V reverse bias, (1 + 0.6 / 0.7) ** -0.33
BIAS = 0.82

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def read_netlist(path):
    """Wire capacitors and devices of an extracted cell; a line that can't be read fails with the file's name."""
    wires, devices = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        try:
            if words[0][0] in "Cc":
                wires.append((words[1], words[2], float(words[3])))
            elif words[0][0] in "Xx" and words[5] in OXIDE:
                sizes = {}
                for word in words[6:]:
                    key, value = word.split("=")
                    scale = UNITS.get(value[-1])
                    sizes[key] = float(value[:-1]) * scale if scale else float(value)
                devices.append((words[1:4], words[5], sizes))
            else:
                raise ValueError
        except (IndexError, ValueError):
            pytest.fail(f"{path.name} line {number}: can't read {line.strip()!r}")
    return wires, devices


def node_by_hand(driver, receiver):
    """Capacitance of a chain node, the driver's Y and the receiver's A, in F by part."""
    parts = dict.fromkeys(("wire", "junction", "overlap", "gate"), 0.0)

    # Add the wire capacitors on both sides
    for path, pin in ((driver, "Y"), (receiver, "A")):
        wires, _ = read_netlist(path)
        parts["wire"] += sum(value for first, second, value in wires if pin in (first, second))

    # Add the driver's drains and their overlaps
    _, devices = read_netlist(driver)
    for (drain, _, source), model, size in devices:
        bottom, side, edge = JUNCTION[model]
        for end, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if end == "Y":
                parts["junction"] += BIAS * (size[area] * bottom + (size[perimeter] - size["w"]) * side
                                             + size["w"] * edge)
                parts["overlap"] += size["w"] * OXIDE[model] * LOV[model]

    # Add the receiver's gates in inversion with both overlaps
    _, devices = read_netlist(receiver)
    for (_, gate, _), model, size in devices:
        if gate == "A":
            parts["gate"] += OXIDE[model] * size["w"] * (size["l"] - 2 * LAP[model] + 2 * LOV[model])
    return parts


def test_kit_energy_by_hand(clean):
    # Every chain node charges once a cycle from VDD. A capacitor between two chain nodes is counted at
    # both, because they always switch in opposite directions. The gates are taken in inversion over the
    # whole swing and the short-circuit current is left out, so those two errors partly cancel.
    figures, error = clean
    assert error is None
    nand, inverter = extracted("sg13g2_nand2_1"), extracted("sg13g2_inv_1")
    total = dict.fromkeys(("wire", "junction", "overlap", "gate"), 0.0)
    for driver, receiver in [(nand, inverter), (inverter, nand)] * 4:
        for name, value in node_by_hand(driver, receiver).items():
            total[name] += value
    hand = sum(total.values()) * VDD ** 2 * 1e15
    print(f"kit chain static energy: simulated {figures['kit_fj']:.2f} fJ, by hand {hand:.2f} fJ from",
          ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in total.items()))
    assert all(value > 0 for value in total.values())
    assert abs(figures["kit_fj"] / hand - 1) < 0.25


def test_missing_netlist_fails_with_its_name(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="sg13g2_inv_1.spice is missing"):
        extracted("sg13g2_inv_1", tmp_path)


@pytest.mark.parametrize("line", ["Cw0 A VDD 1.1e-16x", "X1 Y A VDD VDD sg13_lv_pmos w=1.12u l"])
def test_garbled_netlist_fails_with_its_name(tmp_path, line):
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(f".subckt sg13g2_inv_1 Y A VDD VSS\n{line}\n.ends sg13g2_inv_1\n")
    with pytest.raises(pytest.fail.Exception, match=r"sg13g2_inv_1.spice line 2"):
        read_netlist(path)
