"""Latch characterisation tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from fileadder import ROOT
from fileadder import cells, views
from fileadder import characterise as ch
from fileadder import config as cfg
from fileadder import liberty, ngspice, specify

CASES = Path(__file__).parent / "cases"
TYPICAL = cfg.Corner("typ_1p20V_25C", "tt", 1.2, 25)
CELL = cells.get("fa_latch_1")
LEGAL = "WWL ^ WWLB"
EXTRACTED = ROOT / "build" / "extracted" / "fa_latch_1.spice"


def schematic(folder):
    """The latch's schematic, for tests that need a circuit but not its parasitics."""
    path = folder / "fa_latch_1.spice"
    path.write_text(views.spice(CELL))
    return path


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract")
    return EXTRACTED


def find(runs, kind, **fields):
    found = [run for run in runs if run[0].kind == kind
             and all(getattr(run[0], name) == value for name, value in fields.items())]
    assert found, f"no {kind} session with {fields}"
    return found[0]


# Bisection
def search(folder, bound, guess, span, verify, backwards=False):
    """One search on a trial that passes from bound up, or below bound when backwards, with no circuit."""
    trial = ["op", f"let ok = gap {'lt' if backwards else 'ge'} {bound:.6e}"]
    deck = "\n".join(["* bisection case", "vcase a 0 1", "rcase a 0 1", ".control",
                      *ch.bisection_vectors(["0.0"]), *ch.bisection_lines("0.0", trial, guess, span, 5e-9, verify),
                      ".endc", ".end", ""])
    print(f"searching for {bound * 1e12:g} ps from {guess * 1e12:g} ps, span {span * 1e12:g} ps, verify {verify}")
    log = ch.simulate(deck, folder, "bisection case")
    steps = int(re.search(r"^bound 0.0 steps=(\S+)", log, re.M).group(1))
    return ch.parse_bounds(log, ["0.0"], "bisection case")["0.0"], steps


def test_bound_inside_a_wide_bracket(tmp_path):
    found, steps = search(tmp_path, 123.4e-12, 0.0, 512e-12, False)
    assert 123.4e-12 <= found < 124.4e-12
    assert steps == 10


def test_bound_just_past_a_checked_bracket_is_found(tmp_path):
    found, steps = search(tmp_path, 134.5e-12, 100e-12, 32e-12, True)
    assert 134.5e-12 <= found < 135.5e-12
    assert steps <= ch.MOST_STEPS


def test_bound_just_below_a_checked_bracket_is_found(tmp_path):
    found, steps = search(tmp_path, 65.5e-12, 100e-12, 32e-12, True)
    assert 65.5e-12 <= found < 66.5e-12
    assert steps <= ch.MOST_STEPS


def test_bound_just_past_a_wide_bracket_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="point 0.0: no trial passed in 10, up to 511.0 ps"):
        search(tmp_path, 514.5e-12, 0.0, 512e-12, False)


def test_reversed_bracket_fails():
    with pytest.raises(ch.CharacteriseError, match="reversed"):
        ch.bisection_lines("0.0", ["let ok = 1"], 0.0, -32e-12, 5e-9)


def test_trial_that_passes_below_its_bound_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="point 0.0: (no trial (passed|failed)|the search left)"):
        search(tmp_path, 100e-12, 100e-12, 32e-12, True, backwards=True)


# Netlists
def run_characterise(*arguments):
    print("running fileadder.characterise", " ".join(arguments))
    return subprocess.run([sys.executable, "-m", "fileadder.characterise", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_missing_latch_netlist_fails_with_its_name(tmp_path):
    result = run_characterise("--out", str(tmp_path), "--corner", TYPICAL.name, "fa_latch_1")
    assert result.returncode != 0
    assert str(tmp_path / "extracted" / "fa_latch_1.spice") in result.stderr


def test_garbled_latch_netlist_fails_with_its_name(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "fa_latch_1.spice").write_text((CASES / "latch_garbled.spice").read_text())
    result = run_characterise("--out", str(tmp_path), "--corner", TYPICAL.name, "fa_latch_1")
    assert result.returncode != 0
    assert str(tmp_path / "extracted" / "fa_latch_1.spice") in result.stderr


# Sessions
def test_latch_sessions_switch_the_pair():
    _, _, followers, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    assert followers == {"WWLB": "WWL"}
    assert all(session.pin != "WWLB" for session, *_ in runs)
    assert all(session.partner == "WWLB" for session, *_ in runs if "WWL" in (session.pin, session.related))
    assert find(runs, "arc", output="Q")[0].side == (("WWL", 1), ("WWLB", 0))
    assert find(runs, "arc", output="QN")[2] == "negative"
    assert sorted((session.output, session.level) for session, *_ in runs if session.kind == "edge") == [
        ("Q", 0), ("Q", 1), ("QN", 0), ("QN", 1)]
    assert sorted((session.kind, session.level) for session, *_ in runs if session.kind in ch.CONSTRAINTS) == [
        ("hold", 0), ("hold", 1), ("pulse", 0), ("setup", 0), ("setup", 1)]


def test_latch_without_its_pair_fails():
    # WWLB would be frozen while WWL moves, as in finding R6
    with pytest.raises(ch.CharacteriseError, match="exactly D and WWL"):
        ch.sessions(CELL, TYPICAL, {}, "")


def test_opening_starts_from_the_other_level(tmp_path):
    netlist = schematic(tmp_path)
    _, _, _, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    session, held, sense, _ = find(runs, "edge", output="Q", level=1)
    ports = ch.read_netlist(netlist, CELL)
    print("running the open latch that writes a 0")
    written = ch.written_latch(session, CELL, ports, netlist, held, tmp_path, "opening case")
    deck, _ = ch.arc_deck(session, CELL, ports, netlist, held, sense, {"1.1": (ch.SLEWS[1], ch.LOADS[1])}, written)

    # Check that the opening starts from Q low, with the storage node set too
    start = next(line for line in deck.splitlines() if line.startswith(".ic "))
    levels = {name: float(volts) for name, volts in re.findall(r"v\((\S+)\)=(\S+)", start)}
    assert levels["q"] == pytest.approx(0, abs=0.12)
    assert levels["qn"] == pytest.approx(1.2, abs=0.12)
    assert any(name.startswith("xdut.") for name in levels)
    assert "cload_qn qn 0 1f" in deck.splitlines()


def test_latch_leakage_names_the_stored_level(tmp_path):
    netlist = schematic(tmp_path)
    held, signal_pins, followers, _ = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    print("running the latch's leakage on its schematic")
    power = ch.run_leakage(ch.Session(CELL.name, TYPICAL, "leakage"), CELL, ch.read_netlist(netlist, CELL), netlist,
                           held, signal_pins, followers, tmp_path)
    assert sorted(power) == ["!D&!WWL&WWLB&!Q", "!D&!WWL&WWLB&Q", "!D&WWL&!WWLB&!Q",
                             "D&!WWL&WWLB&!Q", "D&!WWL&WWLB&Q", "D&WWL&!WWLB&Q"]
    assert all(0 < watts < 1e4 for watts in power.values())


def test_copy_holding_the_wrong_level_fails():
    log = "stored !D&!WWL&WWLB&!Q 0 0.002\nstored !D&!WWL&WWLB&Q 1 0.05\n"
    with pytest.raises(ch.CharacteriseError, match="stores 0.05 V"):
        ch.check_stored(log, 1.2, "case")


# Worst of two
@pytest.mark.parametrize("order", [0, 1])
def test_pulse_takes_the_longer_level_in_either_order(order):
    session = ch.Session(CELL.name, TYPICAL, "pulse", "WWL", (), "WWLB", related="WWL")
    longer, shorter = {f"{i}": 60e-12 + i * 1e-12 for i in range(4)}, {f"{i}": 50e-12 for i in range(4)}
    ones, zeros = (longer, shorter) if order == 0 else (shorter, longer)
    bounds = {**{f"1.{i}": value for i, value in ones.items()}, **{f"0.{i}": value for i, value in zeros.items()}}
    result = ch.gather(CELL, TYPICAL, [((session, ""), bounds)], {})
    rows = result["constraints"][("WWL", "min_pulse_width", "WWL")]["rise"]
    assert rows == [[pytest.approx(0.060), pytest.approx(0.061), pytest.approx(0.062), pytest.approx(0.063)]]


def arc_table(delay):
    return {f"{i}.{j}": {"delay": delay + 0.01 * i + 0.001 * j, "slew": 0.05, "energy": 0.002}
            for i in range(len(ch.SLEWS)) for j in range(len(ch.LOADS))}


def latch_figures(rise=0.05, fall=0.04):
    """Hand-made figures of the latch: setup rise and fall tables, a hold table and a pulse."""
    def grid(first):
        return [[first + 0.1 * i + 0.01 * j for j in range(4)] for i in range(4)]

    def entry(sense, delay, partner=""):
        edges = {"rise": arc_table(delay), "fall": arc_table(delay + 0.02)}
        return {"sense": sense, "partner": partner, "edges": edges}

    return {"tables": {("D", "combinational", "Q"): entry("positive", 0.1),
                       ("WWL", "rising_edge", "Q"): entry("non", 0.2, "WWLB"),
                       ("D", "combinational", "QN"): entry("negative", 0.3),
                       ("WWL", "rising_edge", "QN"): entry("non", 0.4, "WWLB")},
            "constraints": {("D", "setup_falling", "WWL"): {"partner": "WWLB", "rise": grid(rise), "fall": grid(fall)},
                            ("D", "hold_falling", "WWL"): {"partner": "WWLB", "rise": grid(-0.03), "fall": grid(-0.02)},
                            ("WWL", "min_pulse_width", "WWL"): {"partner": "WWLB",
                                                                 "rise": [[0.05, 0.6, 1.5, 3.0]]}},
            "capacitance": {pin: {"rise": 0.002, "fall": 0.001} for pin in CELL.inputs},
            "leakage": {"!D&WWL&!WWLB&!Q": 20.0, "D&WWL&!WWLB&Q": 40.0}}


def latch_library(figures):
    return liberty.parse(ch.liberty_text("case", TYPICAL, [(CELL, ch.area(CELL), figures)], "a test"), "case.lib")


@pytest.mark.parametrize("rise, fall", [(0.05, 0.04), (0.04, 0.05)])
def test_specify_takes_the_larger_setup_in_either_order(rise, fall):
    checks = specify.checks(latch_library(latch_figures(rise, fall)), CELL)
    assert ("setup", "negedge", "WWL", "D", pytest.approx(0.05)) in checks
    assert ("setup", "posedge", "WWLB", "D", pytest.approx(0.05)) in checks


# Liberty and specify
def test_latch_liberty_reads_back():
    library = latch_library(latch_figures())
    group = library.find("cell", CELL.name)
    latch = group.find("latch")
    assert latch.args == ["IQ", "IQN"]
    assert (latch.attributes["enable"], latch.attributes["data_in"]) == ("WWL", "D")
    assert group.find("pin", "QN").attributes["function"] == "IQN"
    assert group.find("pin", "WWL").attributes["clock"] == "true"

    kinds = {(timing.attributes["related_pin"], timing.attributes["timing_type"]): timing
             for timing in group.find("pin", "D").all("timing")}
    assert sorted(kinds) == [("WWL", "hold_falling"), ("WWL", "setup_falling"),
                             ("WWLB", "hold_rising"), ("WWLB", "setup_rising")]
    data_slews, clock_slews, rows = liberty.table(kinds[("WWL", "setup_falling")].find("rise_constraint"))
    assert data_slews == clock_slews == list(ch.CONSTRAINT_SLEWS)
    assert rows[2][1] == pytest.approx(0.26)
    pulse = group.find("pin", "WWLB").find("timing")
    assert pulse.attributes["timing_type"] == "min_pulse_width"
    assert liberty.table(pulse.find("fall_constraint"))[2] == [[0.05], [0.6], [1.5], [3.0]]

    edges = {timing.attributes["related_pin"]: (timing.attributes["timing_type"], timing.attributes["timing_sense"])
             for timing in group.find("pin", "Q").all("timing")}
    assert edges == {"D": ("combinational", "positive_unate"), "WWL": ("rising_edge", "non_unate"),
                     "WWLB": ("falling_edge", "non_unate")}
    assert [power.attributes["related_pin"] for power in group.find("pin", "Q").all("internal_power")] == ["D", "WWL"]
    assert group.find("pin", "QN").all("internal_power") == []


def test_latch_specify_block():
    library = latch_library(latch_figures())
    text = views.verilog(CELL, specify.delays(library, CELL), "a test", specify.edges(library, CELL),
                         specify.checks(library, CELL))
    lines = [line.strip() for line in text.splitlines()]
    print("\n".join(lines))
    assert "(D => Q) = (0.111, 0.131);" in lines
    assert "(posedge WWL => (Q : D)) = (0.211, 0.231);" in lines
    assert "(negedge WWLB => (QN : D)) = (0.411, 0.431);" in lines
    assert "$setuphold(negedge WWL, D, 0.050, -0.020);" in lines
    assert "$setuphold(posedge WWLB, D, 0.050, -0.020);" in lines
    assert "$width(posedge WWL, 0.050);" in lines
    assert "$width(negedge WWLB, 0.050);" in lines


def test_positive_limits_are_separate_checks():
    lines = views.timing_checks([("setup", "negedge", "WWL", "D", 0.05), ("hold", "negedge", "WWL", "D", 0.01)])
    assert lines == ["    $setup(D, negedge WWL, 0.050);", "    $hold(negedge WWL, D, 0.010);"]


# Second simulation
def plain_sweep(folder, netlist, arrivals):
    """Setup of D rising and falling at the fastest slews, from a plain sweep of D's arrival before WWL falls,
    judged by Q within a tenth of the swing of the written level 1.2 ns later."""
    ramp = ch.CONSTRAINT_SLEWS[0] / 0.6 * 1e-9
    closing = 1e-9
    lines = ["* fa_latch_1 setup, plain sweep", f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25",
             f".include {netlist}", ".option method=gear reltol=1e-4",
             "xdut d wwl wwlb q qn vdd vss fa_latch_1", "vvdd vdd 0 1.2", "vvss vss 0 0", "cq q 0 1f", "cqn qn 0 1f",
             f"vwwl wwl 0 pwl(0 1.2 {closing - ramp / 2:.6e} 1.2 {closing + ramp / 2:.6e} 0)",
             f"vwwlb wwlb 0 pwl(0 0 {closing - ramp / 2:.6e} 0 {closing + ramp / 2:.6e} 1.2)",
             "vd d 0 pwl(0 0 0.5n 0 0.6n 1.2)", ".control"]
    for edge, before, after in (("rise", 0, 1.2), ("fall", 1.2, 0)):
        lines += [f"foreach arrival {' '.join(str(arrival) for arrival in arrivals)}",
                  f"  let start = {closing - ramp / 2:.6e} - $arrival * 1e-12",
                  f"  let stop = start + {ramp:.6e}",
                  f"  alter @vd[pwl] = [ 0 {before} $&start {before} $&stop {after} ]",
                  "  tran 0.2p 2.2n 0 1p",
                  "  meas tran qend find v(q) at=2.2n",
                  f'  echo "arrival {edge} $arrival $&qend"',
                  "  destroy all",
                  "end"]
    lines += [".endc", ".end", ""]
    log = ch.simulate("\n".join(lines), folder, "plain sweep")
    found = {}
    for edge, level in (("rise", 1.2), ("fall", 0.0)):
        passes = {int(arrival): abs(float(volts) - level) < 0.12
                  for arrival, volts in re.findall(rf"^arrival {edge} (\S+) (\S+)$", log, re.M)}
        assert len(passes) == len(arrivals) and not passes[arrivals[0]] and passes[arrivals[-1]]
        found[edge] = min(arrival for arrival in passes if all(passes[later] for later in passes if later >= arrival))
    return found


def test_setup_against_a_plain_sweep(tmp_path):
    netlist = extracted()
    ports = ch.read_netlist(netlist, CELL)
    _, _, _, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    found = {}
    for level, edge in ((1, "rise"), (0, "fall")):
        session, held, _, points = find(runs, "setup", level=level)
        print(f"running the setup table of D {edge} on the extracted latch")
        found[edge] = ch.run_constraint(session, CELL, ports, netlist, held, points, tmp_path / edge)["0.0"] * 1e12
    print("running a plain sweep of D's arrival, 30 to 90 ps")
    swept = plain_sweep(tmp_path / "sweep", netlist, list(range(30, 91)))
    for edge in found:
        print(f"  D {edge}: characteriser {found[edge]:.1f} ps, plain sweep {swept[edge]} ps")
        assert found[edge] == pytest.approx(swept[edge], abs=2)
    assert abs(swept["rise"] - swept["fall"]) > 2


# Written nets of the leakage and opening runs
def test_printed_nets_leave_out_device_nodes():
    log = "x0.qint = 1.0e-03\nx1.qint = 1.2e+00\nq_0 = 0.0e+00\nn.x0.x1.nsg13_lv_pmos#gp = 1.0\n"
    nets = ngspice.printed_nets(log, "case")
    assert nets == {"x0.qint": 1e-3, "x1.qint": 1.2, "q_0": 0.0}
    assert ch.inner_nets(nets, "x0", ["q_0"]) == {"x0.qint": 1e-3, "q_0": 0.0}


@pytest.mark.parametrize("log", ["", "Doing analysis at TEMP = 27.0\n", "x0.qint = nan?\n"])
def test_missing_or_garbled_written_nets_fail(log):
    with pytest.raises(ngspice.SpiceError, match="case"):
        ngspice.printed_nets(log, "case")


def test_instance_without_inner_nets_fails():
    with pytest.raises(ch.CharacteriseError, match="xdut has no inner net"):
        ch.inner_nets({"q": 1.2, "x0.qint": 0.0}, "xdut", ["q"])
