"""Three-state and paired-input characterisation tests"""

import re
from pathlib import Path

import pytest

from fileadder import ROOT
from fileadder import cells
from fileadder import characterise as ch
from fileadder import config as cfg
from fileadder import liberty, specify

CASES = Path(__file__).parent / "cases"
TYPICAL = cfg.Corner("typ_1p20V_25C", "tt", 1.2, 25)
CELL = cells.get("fa_rbldrv_1")
LEGAL = "RWL ^ RWLB"
EXTRACTED = ROOT / "build" / "extracted" / "fa_rbldrv_1.spice"


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract")
    return EXTRACTED


def find(runs, kind, level=None):
    found = [(session, held, sense, points) for session, held, sense, points in runs
             if session.kind == kind and (level is None or session.level == level)]
    assert found, f"no {kind} session"
    return found[0]


# Legal pairs
def test_pair_with_unknown_pin_fails():
    with pytest.raises(ch.CharacteriseError, match="RWL \\^ WWLB"):
        ch.sessions(CELL, TYPICAL, {}, "RWL ^ WWLB")


def test_sessions_switch_the_pair():
    _, _, followers, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    assert followers == {"RWLB": "RWL"}
    assert all(session.pin != "RWLB" for session, *_ in runs)
    assert all(session.partner == "RWLB" for session, *_ in runs if session.pin == "RWL")
    assert find(runs, "arc")[0].side == (("RWL", 1), ("RWLB", 0))
    assert sorted(session.level for session, *_ in runs if session.kind == "enable") == [0, 1]
    assert sorted(session.level for session, *_ in runs if session.kind == "disable") == [0, 1]
    assert all(dict(session.side)["RWL"] == 0 and dict(session.side)["RWLB"] == 1
               for session, *_ in runs if session.kind == "off")


def test_without_the_pair_one_wordline_is_frozen():
    # The failing case of finding R6: RWL switches while RWLB stays low
    _, _, _, runs = ch.sessions(CELL, TYPICAL, {}, "")
    assert any(session.pin == "RWL" and not session.partner and ("RWLB", 0) in session.side
               for session, *_ in runs)


def test_both_wires_move_together(tmp_path):
    netlist = ROOT / "spice" / "fa_rbldrv_1.spice"
    ports = ch.read_netlist(netlist, CELL)
    _, _, _, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    session, held, sense, _ = find(runs, "enable", level=1)
    deck, _ = ch.arc_deck(session, CELL, ports, netlist, held, sense, {"1.1": (ch.SLEWS[1], ch.LOADS[1])})
    deck = deck.replace("destroy all", "wrdata pair.txt v(rwl) v(rwlb)\ndestroy all", 1)
    print("running an enable session with the wordline pair written out")
    ch.simulate(deck, tmp_path, "pair")

    rows = [[float(word) for word in line.split()] for line in (tmp_path / "pair.txt").read_text().splitlines()]
    rwl = [row[1] for row in rows]
    rwlb = [row[3] for row in rows]
    assert max(abs(high + low - 1.2) for high, low in zip(rwl, rwlb)) < 1e-3
    assert min(rwl) < 1e-3 and max(rwl) > 1.2 - 1e-3
    assert min(rwlb) < 1e-3 and max(rwlb) > 1.2 - 1e-3


# Three-state runs
@pytest.mark.parametrize("kind, message", [("enable", "did not cross"), ("disable", "did not cross")])
def test_output_that_never_turns_on_fails(tmp_path, kind, message):
    netlist = CASES / "rbldrv_output_open.spice"
    _, _, _, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    session, held, sense, _ = find(runs, kind, level=1)
    print(f"running a {kind} session on a driver whose output is never driven")
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.run_session(session, CELL, ch.read_netlist(netlist, CELL), netlist, held, sense,
                       {"1.0": (ch.SLEWS[1], ch.LOADS[0])}, tmp_path)


# Enabled output held at the other rail
PULL = re.compile(r"^bpull_(\w+) (\w+) 0 i=v\(pull_\1\)\*\(v\(\2\)-\((\S+)\)\)$", re.M)


def pairs(text):
    words = text.split()
    if not words or len(words) % 2:
        raise ValueError(f"not a list of PWL pairs: {text!r}")
    numbers = [float(word) for word in words]
    return list(zip(numbers[::2], numbers[1::2]))


def holds(deck, pin, output):
    """The rail that the output is pulled to, and per point the conductance, the time it is fully on,
    the time it is off again and the time that the first input edge starts."""
    rail = PULL.search(deck)
    if not rail or rail.group(2) != output:
        raise ValueError(f"{output} has no pull")
    found = []
    for block in deck.split("destroy all")[:-1]:
        pull = re.search(rf"^alter @vpull_{output}\[pwl\] = \[ (.*) \]$", block, re.M)
        edge = re.search(rf"^alter @v{pin}\[pwl\] = \[ (.*) \]$", block, re.M)
        if not pull or not edge:
            raise ValueError("a point without its pull or its input edge")
        pull, edge = pairs(pull.group(1)), pairs(edge.group(1))
        conductance = max(value for _, value in pull)
        on = next(time for time, value in pull if value == conductance)
        off = next(time for time, value in pull if time > on and value == 0)
        moved = next(k for k, (_, level) in enumerate(edge) if level != edge[0][1])
        found.append((conductance, on, off, edge[moved - 1][0]))
    return float(rail.group(3)), found


def enable_deck(level, points):
    netlist = ROOT / "spice" / "fa_rbldrv_1.spice"
    _, _, _, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    session, held, sense, _ = find(runs, "enable", level=level)
    deck, _ = ch.arc_deck(session, CELL, ch.read_netlist(netlist, CELL), netlist, held, sense, points)
    return deck


# Slews and loads of two unequal points: 0.0966 ns and 0.0234 pF, 0.6408 ns and 0.001 pF
UNEQUAL = [("1.1", (0.0966, 0.0234)), ("4.0", (0.6408, 0.001))]


@pytest.mark.parametrize("level, rail", [(1, 0.0), (0, 1.2)])
@pytest.mark.parametrize("order", [0, 1])
def test_enable_holds_the_other_rail_until_its_stated_time(level, rail, order):
    points = dict(UNEQUAL if order == 0 else UNEQUAL[::-1])
    print(f"enable deck of fa_rbldrv_1 driving {level}, points {list(points)}")
    pulled, found = holds(enable_deck(level, points), "rwl", "z")
    assert pulled == rail
    assert len(found) == 2
    for (slew, load), (conductance, on, off, start) in zip(points.values(), found):
        ramp = slew / 0.6 * 1e-9
        print(f"  {slew} ns, {load} pF: {conductance * 1e3:.3f} mS from {on * 1e9:.4f} to {off * 1e9:.4f} ns, "
              f"edge at {start * 1e9:.4f} ns")
        assert conductance == pytest.approx((load * 1e-12 + 20e-15) / 0.13e-9, rel=1e-5)
        assert on == pytest.approx(0.4624e-9)
        assert off == pytest.approx(1.96e-9)
        assert start == pytest.approx(2e-9 + ramp / 2)
    assert found[0][0] != pytest.approx(found[1][0])
    assert found[0][3] != pytest.approx(found[1][3])


@pytest.mark.parametrize("deck, message", [
    ("* no pull\n.end\n", "has no pull"),
    ("bpull_z z 0 i=v(pull_z)*(v(z)-(0))\nalter @vrwl[pwl] = [ 0 0 1e-9 1.2 ]\ndestroy all\n", "without its pull"),
    ("bpull_z z 0 i=v(pull_z)*(v(z)-(0))\nalter @vrwl[pwl] = [ 0 0 1e-9 1.2 ]\n"
     "alter @vpull_z[pwl] = [ 0 0 4e-10 ]\ndestroy all\n", "not a list of PWL pairs")])
def test_garbled_enable_deck_fails(deck, message):
    with pytest.raises(ValueError, match=message):
        holds(deck, "rwl", "z")


@pytest.mark.parametrize("level", [0, 1])
def test_output_sits_at_the_other_rail_until_released(tmp_path, level):
    deck = enable_deck(level, {"4.0": (0.6408, 0.001)})
    deck = deck.replace("destroy all", "wrdata hold.txt v(z) v(rwl)\ndestroy all", 1)
    print(f"running an enable session driving {level} with Z written out")
    ch.simulate(deck, tmp_path, "hold")
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "hold.txt").read_text().splitlines()]
    rail = 1.2 * (1 - level)
    held = [abs(row[1] - rail) for row in rows if 1.2e-9 <= row[0] <= 1.96e-9]
    before = [abs(row[1] - rail) for row in rows if 1.96e-9 <= row[0] <= 2.534e-9]
    print(f"  Z at most {max(held) * 1e3:.2f} mV off {rail:g} V while held, {max(before) * 1e3:.2f} mV before the edge")
    assert held and max(held) < 0.012
    assert before and max(before) < 0.012
    assert all(row[3] == pytest.approx(0, abs=1e-6) for row in rows if row[0] <= 2.534e-9)
    assert abs(rows[-1][1] - rail) > 1.0


# Kit values at tt from sg13g2_moslv_parm.lib: junction bottom (F/m2), STI side and gate edge (F/m),
# and overlap per width, oxide permittivity over TOXO times LOV (F/m)
JUNCTION = {"sg13_lv_nmos": (0.97636e-3, 2.5279e-11, 3.0e-11), "sg13_lv_pmos": (0.86306e-3, 3.1915e-11, 2.7474e-11)}
OVERLAP = {"sg13_lv_nmos": 3.9 * 8.854e-12 / 2.2404e-9 * 2.9423e-8,
           "sg13_lv_pmos": 3.9 * 8.854e-12 / 1.9704e-9 * 2.5254e-8}

# Junctions at 0.6 V reverse bias, (1 + 0.6 / 0.7) ** -0.33
BIAS = 0.82


UNITS = {"p": 1e-12, "u": 1e-6}


def by_hand(netlist, node):
    """Capacitance of node: extracted wire capacitors, drain junctions and gate overlaps, in F."""
    wire = junction = overlap = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and node in words[1:3]:
            wire += float(words[3])
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] in JUNCTION:
            size = {key: float(number) * UNITS.get(unit, 1)
                    for key, number, unit in re.findall(r"(\w+)=([\d.e+-]+)([pu]?)", line)}
            bottom, side, edge = JUNCTION[words[5]]
            for end, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                if end == node:
                    junction += size[area] * bottom + (size[perimeter] - size["w"]) * side + size["w"] * edge
                    overlap += size["w"] * OVERLAP[words[5]]
    return wire, junction * BIAS, overlap


def test_off_capacitance_by_hand(tmp_path):
    netlist = extracted()
    _, _, _, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    session, held, sense, points = find(runs, "off")
    print("running Z with the driver off, RWL low and RWLB high")
    figures = ch.run_session(session, CELL, ch.read_netlist(netlist, CELL), netlist, held, sense, points, tmp_path)
    simulated = next(iter(figures.values()))
    wire, junction, overlap = by_hand(netlist, "Z")
    hand = (wire + junction + overlap) * 1e12
    print(f"Z off: simulated {simulated['rise']['capacitance']:.5f} pF, by hand {hand:.5f} pF "
          f"(wire {wire * 1e15:.3f}, junction {junction * 1e15:.3f}, overlap {overlap * 1e15:.3f} fF)")
    assert wire > 0 and junction > 0
    for edge in ("rise", "fall"):
        assert 0.75 < simulated[edge]["capacitance"] / hand < 1.33


def second_disable(folder, netlist, level, slew):
    """Disable delay from one plain transient, crossings found here: RWL at 50 % to a tenth of the on current."""
    ramp = slew / 0.6 * 1e-9
    clamp = 1.2 * (0.9 if level else 0.1)
    deck = "\n".join([
        "* fa_rbldrv_1 disable, second simulation",
        f".lib {ch.kit_root() / ch.MODELS} mos_tt",
        ".temp 25",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        "xdut a rwl rwlb z vdd vss fa_rbldrv_1",
        "vvdd vdd 0 1.2", "vvss vss 0 0", f"va a 0 {1.2 * (1 - level):g}",
        f"vrwl rwl 0 pwl(0 1.2 1n 1.2 {1e-9 + ramp:.6e} 0)",
        f"vrwlb rwlb 0 pwl(0 0 1n 0 {1e-9 + ramp:.6e} 1.2)",
        f"vclamp z 0 {clamp:g}",
        ".control", f"tran 0.1p {2e-9 + 2 * ramp:.6e}", "wrdata disable.txt v(rwl) i(vclamp)", ".endc", ".end", ""])
    ch.simulate(deck, folder, "second disable")
    rows = [[float(word) for word in line.split()] for line in (folder / "disable.txt").read_text().splitlines()]
    times, rwl, current = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]

    def crossing(values, level, after):
        for k in range(1, len(times)):
            if times[k] > after and (values[k - 1] - level) * (values[k] - level) <= 0 and values[k] != values[k - 1]:
                return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
        raise AssertionError(f"no crossing of {level:g}")

    on = current[max(k for k, time in enumerate(times) if time <= 0.9e-9)]
    return (crossing(current, 0.1 * on, 1e-9) - crossing(rwl, 0.6, 1e-9)) * 1e9


def test_disable_delay_against_a_second_simulation(tmp_path):
    netlist = extracted()
    _, _, _, runs = ch.sessions(CELL, TYPICAL, {}, LEGAL)
    found = {}
    for level in (0, 1):
        session, held, sense, _ = find(runs, "disable", level=level)
        points = {"1.0": (ch.SLEWS[1], ch.LOADS[0])}
        print(f"running the disable session and a plain transient, driven level {level}")
        figures = ch.run_session(session, CELL, ch.read_netlist(netlist, CELL), netlist, held, sense, points,
                                 tmp_path / "session")
        second = second_disable(tmp_path / f"second{level}", netlist, level, ch.SLEWS[1])
        found[level] = figures["1.0"]["fall"]["delay"], second
        print(f"  characteriser {found[level][0] * 1000:.2f} ps, second simulation {second * 1000:.2f} ps")
    for characterised, second in found.values():
        assert characterised == pytest.approx(second, rel=0.05, abs=0.0015)
    assert found[0][0] != pytest.approx(found[1][0], rel=0.3)


# Liberty and specify
def three_state_figures():
    def table(delay, loads=len(ch.LOADS)):
        return {f"{i}.{j}": {"delay": delay + 0.1 * i + 0.01 * j, "slew": 0.05, "energy": 0.001}
                for i in range(len(ch.SLEWS)) for j in range(loads)}

    # A disable run has one point a slew, at the smallest load
    def entry(sense, rise, fall, partner="RWLB", loads=len(ch.LOADS)):
        return {"sense": sense, "partner": partner, "edges": {"rise": table(rise, loads), "fall": table(fall, loads)}}

    charge = {"rise": 0.0015, "fall": 0.0014}
    return {"tables": {("A", "combinational", "Z"): entry("negative", 0.2, 0.3, ""),
                       ("RWL", "three_state_enable", "Z"): entry("positive", 0.4, 0.5),
                       ("RWL", "three_state_disable", "Z"): entry("negative", 0.06, 0.07, loads=1)},
            "capacitance": {pin: charge for pin in ("A", "RWL", "RWLB", "Z")},
            "leakage": {"!A&RWL&!RWLB": 10.0, "A&RWL&!RWLB": 30.0}}


def test_three_state_liberty_and_specify():
    text = ch.liberty_text("case", TYPICAL, [(CELL, ch.area(CELL), three_state_figures())], "a test")
    library = liberty.parse(text, "case.lib")
    pin = library.find("cell", CELL.name).find("pin", "Z")
    assert pin.attributes["three_state"] == "!RWL+RWLB"
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.00145)
    senses = {(timing.attributes["related_pin"], timing.attributes["timing_type"]): timing.attributes["timing_sense"]
              for timing in pin.all("timing")}
    assert senses[("RWLB", "three_state_enable")] == "negative_unate"
    assert senses[("RWLB", "three_state_disable")] == "positive_unate"
    assert [power.attributes["related_pin"] for power in pin.all("internal_power")] == ["A", "RWL"]

    # Verilog order: 0-1, 1-0, 0-z, z-1, 1-z, z-0, at the second slew and second load; the disable
    # tables hold one value a slew
    delays = specify.delays(library, CELL)
    assert delays[("A", "Z")] == pytest.approx((0.31, 0.41))
    assert delays[("RWLB", "Z")] == pytest.approx((0.51, 0.61, 0.16, 0.51, 0.17, 0.61))


def test_enable_without_disable_fails():
    figures = three_state_figures()
    del figures["tables"][("RWL", "three_state_disable", "Z")]
    library = liberty.parse(ch.liberty_text("case", TYPICAL, [(CELL, ch.area(CELL), figures)], "a test"))
    with pytest.raises(liberty.LibertyError, match="three_state_enable"):
        specify.delays(library, CELL)
