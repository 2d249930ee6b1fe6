"""Characteriser tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from fileadder import ROOT
from fileadder import cells
from fileadder import characterise as ch
from fileadder import config as cfg
from fileadder import liberty, ngspice, specify

CASES = Path(__file__).parent / "cases"
TYPICAL = cfg.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def run_characterise(*arguments):
    print("running fileadder.characterise", " ".join(arguments))
    return subprocess.run([sys.executable, "-m", "fileadder.characterise", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


# Netlists
def test_missing_netlist_fails_with_its_name(tmp_path):
    result = run_characterise("--out", str(tmp_path), "fa_dml_inv_bu_1")
    assert result.returncode != 0
    assert str(tmp_path / "extracted" / "fa_dml_inv_bu_1.spice") in result.stderr


def test_garbled_netlist_fails_with_its_name(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "fa_dml_inv_bu_1.spice").write_text((CASES / "extracted_garbled.spice").read_text())
    result = run_characterise("--out", str(tmp_path), "fa_dml_inv_bu_1")
    assert result.returncode != 0
    assert "fa_dml_inv_bu_1.spice" in result.stderr


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt fa_dml_inv_bu_1 A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(ch.CharacteriseError, match="ports"):
        ch.read_netlist(path, cells.get("fa_dml_inv_bu_1"))


# Side states and picks
def test_side_states_of_the_nand2():
    sides, sense = ch.side_states("!(A & B & CLK)", "A", ["B"], {"CLK": 1})
    assert sides == [(("B", 1),)]
    assert sense == "negative"


def test_non_unate_pin_fails():
    with pytest.raises(ch.CharacteriseError, match="not unate"):
        ch.side_states("(A & !B) | (!A & B)", "A", ["B"], {})


def test_cell_with_two_outputs_measures_each():
    cell = cells.Cell(name="case_two_outputs", kind="logic", sites=1, inputs=("A",), outputs=("Q", "QN"),
                      function={"Q": "A", "QN": "!A"})
    _, _, _, runs = ch.sessions(cell, TYPICAL, {})
    assert sorted((session.output, sense) for session, _, sense, _ in runs) == [("Q", "positive"), ("QN", "negative")]


def test_pin_that_never_acts_fails():
    with pytest.raises(ch.CharacteriseError, match="no side state"):
        ch.side_states("!(A & B & CLK)", "A", ["B"], {"CLK": 0})


def point(delay, slew):
    return {"delay": delay, "slew": slew, "energy": 0.0, "capacitance": 0.0}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_either_order(order):
    fast = ((("B", 0),), {"0.0": point(0.10, 0.30)})
    slow = ((("B", 1),), {"0.0": point(0.20, 0.05)})
    chosen = ch.slowest(dict([fast, slow] if order == 0 else [slow, fast]))
    assert chosen["0.0"] == point(0.20, 0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_held_pin_capacitance_in_either_order(order):
    def run(side, charge):
        session = ch.Session("fa_dml_nand2_af_1", TYPICAL, "held", "CLK", side)
        edges = {edge: {"capacitance": charge, "energy": 0.0} for edge in ("rise", "fall")}
        return (session, ""), {"1.0": edges}

    runs = [run((("A", 0), ("B", 0)), 0.0007), run((("A", 1), ("B", 0)), 0.0009)]
    result = ch.gather(cells.get("fa_dml_nand2_af_1"), TYPICAL, runs[::1 - 2 * order], {})
    assert result["capacitance"]["CLK"] == {"rise": 0.0009, "fall": 0.0009}


# Measurements
def test_missing_measure_fails_with_its_name():
    log = "point 0.0 d0=1e-10 s0=2e-10\npoint 0.1 d0= s0=2e-10\n"
    with pytest.raises(ngspice.SpiceError, match="point 0.1: d0 did not cross"):
        ngspice.parse_points(log, ["d0", "s0"], ["0.0", "0.1"], "case")


def test_missing_point_fails():
    with pytest.raises(ngspice.SpiceError, match="point 0.1"):
        ngspice.parse_points("point 0.0 d0=1e-10\n", ["d0"], ["0.0", "0.1"], "case")


def test_missing_leakage_state_fails():
    with pytest.raises(ngspice.SpiceError, match="1 of 2"):
        ngspice.parse_states("state !A power 1e-12\n", 2, "case")


def measured(settled_rise=1.2, settled_fall=0.0):
    """Two edges of an inverting cell at 1.2 V, output falling first, in SI units."""
    return {"q0": -0.5e-15, "l0": -10e-9, "c0": -1.8e-15, "v0": settled_fall, "d0": 50e-12, "s0": 40e-12,
            "q1": -25.0e-15, "l1": -10e-9, "c1": 1.7e-15, "v1": settled_rise, "d1": 60e-12, "s1": 45e-12}


def test_point_figures_by_hand():
    # Fall: 0.5 fC x 1.2 V = 0.6 fJ, less 10 nA x 1.2 V x 1 ns = 0.012 fJ
    # Rise: 25 fC x 1.2 V = 30 fJ, less the leakage and 20 fF x 1.44 V2 = 28.8 fJ
    figures = ch.point_figures(measured(), 1.2, 0.020, 1e-9, ("fall", "rise"))
    assert figures["rise"]["output"] == "fall"
    assert figures["rise"]["delay"] == pytest.approx(0.050)
    assert figures["rise"]["energy"] == pytest.approx(0.588e-3)
    assert figures["fall"]["energy"] == pytest.approx(1.188e-3)
    assert figures["rise"]["capacitance"] == pytest.approx(1.5e-3)
    assert figures["fall"]["capacitance"] == pytest.approx(1.7e-3 / 1.2)


def test_output_just_short_of_its_rail_fails():
    ch.point_figures(measured(settled_rise=1.2 * 0.9901), 1.2, 0.020, 1e-9, ("fall", "rise"))
    with pytest.raises(ch.CharacteriseError, match="window ends"):
        ch.point_figures(measured(settled_rise=1.2 * 0.9899), 1.2, 0.020, 1e-9, ("fall", "rise"))


def test_output_that_never_moves_fails(tmp_path):
    # B held low keeps the NAND2 output high, so no delay can be measured
    cell = cells.get("fa_dml_nand2_af_1")
    netlist = ROOT / "spice" / f"{cell.name}.spice"
    session = ch.Session(cell.name, TYPICAL, "arc", "A", (("B", 0),))
    with pytest.raises(ch.CharacteriseError, match="did not cross"):
        ch.run_session(session, cell, ch.read_netlist(netlist, cell), netlist, {"CLK": 1.2}, "negative",
                       {"1.1": (ch.SLEWS[1], ch.LOADS[1])}, tmp_path)


# Liberty and specify
def figures_for(cell_name):
    table = {f"{i}.{j}": {"delay": 0.1 * (i + 1) + j, "slew": 0.05 * (i + 1) + j, "energy": 0.001, "output": ""}
             for i in range(len(ch.SLEWS)) for j in range(len(ch.LOADS))}
    rise = {key: {**value, "delay": value["delay"] + 0.5} for key, value in table.items()}
    return {"tables": {("A", "combinational", "Y"): {"sense": "negative", "edges": {"rise": rise, "fall": table}}},
            "capacitance": {"A": {"rise": 0.0017, "fall": 0.0015}, "CLK": {"rise": 0.0006, "fall": 0.0006}},
            "leakage": {"!A": 10.0, "A": 30.0}}


def test_liberty_reads_back():
    cell = cells.get("fa_dml_inv_bu_1")
    text = ch.liberty_text("case", TYPICAL, [(cell, ch.area(cell), figures_for(cell.name))], "a test")
    library = liberty.parse(text, "case.lib")
    group = library.find("cell", cell.name)
    assert float(group.attributes["area"]) == pytest.approx(4 * 0.48 * 5.04)
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx(20.0)
    assert float(group.find("pin", "A").attributes["capacitance"]) == pytest.approx(0.0016)
    rise = liberty.table(liberty.arc(library, cell.name, "Y", "A").find("cell_rise"))
    assert rise[0] == list(ch.SLEWS)
    assert rise[2][2][3] == pytest.approx(3.8)
    assert specify.delays(library, cell) == {("A", "Y"): (pytest.approx(1.7), pytest.approx(1.2))}


def test_garbled_liberty_fails_with_line():
    with pytest.raises(liberty.LibertyError, match="case.lib:3"):
        liberty.parse("library (case) {\n  cell (x) {\n    area 1;\n  }\n}\n", "case.lib")


def test_kit_point_read_by_hand():
    # sg13g2_nand2_1, A to Y, second slew and second load of the kit's typical file
    kit = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    result = subprocess.run([sys.executable, "-m", "fileadder.liberty", kit, "sg13g2_nand2_1", "A", "Y"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "cell_rise = 0.129513" in result.stdout
    assert "cell_fall = 0.165599" in result.stdout
    assert "fall_power = 0.00253237" in result.stdout


def test_missing_arc_fails():
    cell = cells.get("fa_dml_inv_bu_1")
    library = liberty.parse(ch.liberty_text("case", TYPICAL, [(cell, ch.area(cell), figures_for(cell.name))], "a test"))
    with pytest.raises(liberty.LibertyError, match="no arc from CLK"):
        liberty.point(library, cell.name, "CLK", "Y", (1, 1))


def test_missing_liberty_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "fileadder.specify", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "fileadder_typ_1p20V_25C.lib" in result.stderr


def test_failed_measures_are_left_to_the_parser():
    log = "Error: measure  d0  trig(TARG) : out of interval\nError: &d0: no such variable.\n"
    assert ngspice.first_error(log) is None
    assert ngspice.first_error(log + "Error: unknown subckt: xdut\n") == "Error: unknown subckt: xdut"


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SpiceError, match="PDK_ROOT"):
        ngspice.kit_root()


# Refined index
def test_refined_table_keeps_its_own_index():
    # One extra slew between the first two kit values and one extra load between the first two
    cell = cells.get("fa_dml_inv_bu_1")
    figures = figures_for(cell.name)
    slews = [ch.SLEWS[0], 0.0576, *ch.SLEWS[1:]]
    loads = [ch.LOADS[0], 0.0122, *ch.LOADS[1:]]
    table = {f"{i}.{j}": {"delay": slew + 10 * load, "slew": slew, "energy": 0.001, "output": ""}
             for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    figures["tables"][("A", "combinational", "Y")].update(slews=slews, loads=loads, edges={"rise": table, "fall": table})
    library = liberty.parse(ch.liberty_text("case", TYPICAL, [(cell, ch.area(cell), figures)], "a test"))
    group = liberty.arc(library, cell.name, "Y", "A").find("cell_rise")
    assert group.name == "delay_8x8"
    first, second, rows = liberty.table(group)
    assert (first, second) == (slews, loads)
    assert library.find("lu_table_template", "delay_8x8") is not None
    assert library.find("power_lut_template", "energy_8x8") is not None

    # specify reads the kit's second slew and load, which now sit third in each index
    hand = ch.SLEWS[1] + 10 * ch.LOADS[1]
    assert specify.delays(library, cell)[("A", "Y")] == (pytest.approx(hand), pytest.approx(hand))
