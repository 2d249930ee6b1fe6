"""Sums bench deck and figure tests"""

import pytest

from fileadder import reference, sums

VDD = 1.2


@pytest.fixture(scope="module")
def steps():
    return reference.read_operations()


@pytest.fixture(scope="module")
def reads(steps):
    return [read.expected for read in reference.expected_reads(steps)]


def waves(steps, reads, supply=None, wrong=None):
    """Ideal output waveforms: each read's expected outputs over its whole segment; supply maps a
    time to the current into VDD's source (negative when drawn), -1 nA elsewhere."""
    supply = supply or {}
    columns = {name: [] for name in ["time", *sums.OUTPUTS, "supply"]}
    for mode in ("static", "dynamic"):
        expected = iter(reads)
        for segment in sums.timeline(steps):
            if segment.mode != mode:
                continue
            values = next(expected) if segment.kind == "read" else {"S": 0, "COUT": 0, "GOUT": 0, "POUT": 0}
            if wrong and segment.kind == "read" and (mode, segment.start) == wrong:
                values = {**values, "S": values["S"] ^ 1}
            bits = {f"s{bit}": values["S"] >> bit & 1 for bit in range(4)}
            bits.update(cout=values["COUT"], gout=values["GOUT"], pout=values["POUT"])
            times = sorted({segment.start + 1e-12, segment.end - 1e-12, *[t for t in supply
                                                                          if segment.start < t < segment.end]})
            for time in times:
                columns["time"].append(time)
                for name in sums.OUTPUTS:
                    columns[name].append(VDD * bits[name])
                columns["supply"].append(supply.get(time, -1e-9))
    return columns


def dynamic_reads(steps):
    return [segment for segment in sums.timeline(steps) if segment.mode == "dynamic" and segment.kind == "read"]


def test_timeline_rests_after_the_first_writes(steps):
    segments = sums.timeline(steps)
    kinds = [segment.kind for segment in segments if segment.mode == "static"]
    first_read = next(index for index, step in enumerate(steps) if not step.write)
    print(f"static mode: {len(kinds)} segments, rest at {kinds.index('idle')}")
    assert kinds.index("idle") == first_read
    assert all(kind == "write" for kind in kinds[:first_read])
    assert sum(segment.mode == "dynamic" for segment in segments) == len(steps)


def test_clock_evaluates_only_in_dynamic_reads(steps):
    changes = sums.levels(sums.timeline(steps))
    rises = [time for (time, level) in changes["CLK"][1:] if level]
    for segment in sums.timeline(steps):
        inside = [time for time in rises if segment.start <= time < segment.end]
        expected = [segment.start + sums.PRECHARGE] if (segment.mode, segment.kind) == ("dynamic", "read") else []
        assert inside == pytest.approx(expected)


def test_static_clocks_are_held(steps):
    changes = sums.levels([segment for segment in sums.timeline(steps) if segment.mode == "static"])
    assert changes["CLK"] == [(0.0, 1)]
    assert changes["CLKB"] == [(0.0, 0)]


def test_write_wordline_opens_after_the_data_and_closes_before_the_next_step(steps):
    segments = sums.timeline(steps)
    changes = sums.levels(segments)
    for word in range(4):
        rising = [time for time, level in changes[f"WWL[{word}]"][1:] if level]
        falling = [time for time, level in changes[f"WWL[{word}]"][1:] if not level]
        writes = [segment for segment in segments if segment.kind == "write" and segment.step.WWL >> word & 1]
        print(f"WWL[{word}] rises at {rising} and falls at {falling}")
        assert len(rising) == len(falling) == len(writes)
        for up, down, segment in zip(rising, falling, writes):
            assert segment.start + sums.EDGE < up < down < segment.end


def test_complements_mirror_their_wires(steps):
    changes = sums.levels(sums.timeline(steps))
    for wire, complement in (("RWLA", "RWLAB"), ("RWLB", "RWLBB"), ("WWL", "WWLB")):
        for bit in range(4):
            ours, theirs = changes[f"{wire}[{bit}]"], changes[f"{complement}[{bit}]"]
            assert [time for time, _ in ours] == [time for time, _ in theirs]
            assert all(level != other for (_, level), (_, other) in zip(ours, theirs))


def test_clean_waves_give_no_error(steps, reads):
    found = sums.figures(steps, waves(steps, reads), VDD)
    print(found)
    assert found["static_operations"] == found["dynamic_operations"] == len(reads) == 32
    assert found["static_errors"] == found["dynamic_errors"] == 0
    assert found["idle_na"] == pytest.approx(1.0)


@pytest.mark.parametrize("mode", ["static", "dynamic"])
def test_one_wrong_bit_is_one_error(steps, reads, mode):
    segment = next(segment for segment in sums.timeline(steps) if segment.mode == mode and segment.kind == "read")
    found = sums.figures(steps, waves(steps, reads, wrong=(mode, segment.start)), VDD)
    print(f"S0 flipped in the first {mode} read:", found)
    assert found[f"{mode}_errors"] == 1
    assert found[f"{'dynamic' if mode == 'static' else 'static'}_errors"] == 0


def test_flipped_expected_bit_is_one_error_a_mode(steps, reads):
    # A copy of the expected outputs with one sum bit flipped, as a planted case of the comparison
    planted = [dict(read) for read in reads]
    planted[5]["S"] ^= 4
    found = sums.figures(steps, waves(steps, reads), VDD, expected=planted)
    assert (found["static_errors"], found["dynamic_errors"]) == (1, 1)


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.7e-6), (0.7e-6, 0.3e-6)])
def test_worst_precharge_current_in_either_order(steps, reads, first, second):
    chosen = dynamic_reads(steps)[3:5]
    supply = {segment.start + sums.PRECHARGE - sums.SAMPLE: -current for segment, current in
              zip(chosen, (first, second))}
    found = sums.figures(steps, waves(steps, reads, supply), VDD)
    print(f"{first} and {second} A at the ends of two precharges:", found["precharge_ua"])
    assert found["precharge_ua"] == pytest.approx(0.7)


@pytest.mark.parametrize("text, message", [("", "no waveform"), ("1e-9 0.5 1e-9\n", "not time and 8")])
def test_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / sums.WAVES
    path.write_text(text)
    with pytest.raises(sums.SumsError, match=message):
        sums.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(sums.SumsError, match="cannot read the waveforms"):
        sums.read_waves(tmp_path / sums.WAVES)


# Antenna diodes in the bench netlist
CARDS = """.MODEL darea D (tnom=27 is=2.3E-019 rs=2.193E+005 cj0=9.0E-016 m=0.3 vj=0.7 tt=7.0E-007)
.MODEL dperim D (tnom=27 rs=1.688E+006 cj=2.0E-017 m=0.02 vj=0.6)
"""
NETLIST = """.subckt block A CLK VDD VSS
X1 VSS CLK dantenna l=0.48u w=0.48u
X2 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X3 VSS A dantenna l=0.6u w=0.5u
.ends block
"""


def test_diode_becomes_its_junction_capacitance():
    # 9e-16 F per um2 and 2e-17 F per 0.5 um of perimeter
    by_hand = 9.0e-16 * 0.48 * 0.48 + 2.0e-17 * 0.96 / 0.5
    value = sums.junction_capacitance(0.48, 0.48, CARDS)
    print(f"0.48 by 0.48 um: {value * 1e15:.4f} fF, by hand {by_hand * 1e15:.4f} fF")
    assert value == pytest.approx(by_hand, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.48, 0.6), (0.6, 0.48)])
def test_each_diode_keeps_its_own_size(first, second):
    text = NETLIST.replace("l=0.48u", f"l={first}u").replace("l=0.6u", f"l={second}u")
    lines = sums.without_diodes(text, CARDS).splitlines()
    print(*lines, sep="\n")
    assert "dantenna" not in "\n".join(lines)
    capacitors = {line.split()[0]: (line.split()[1:3], float(line.split()[3])) for line in lines if line.startswith("C")}
    assert capacitors["CX1"] == (["VSS", "CLK"], pytest.approx(sums.junction_capacitance(0.48, first, CARDS), rel=1e-3))
    assert capacitors["CX3"] == (["VSS", "A"], pytest.approx(sums.junction_capacitance(0.5, second, CARDS), rel=1e-3))
    assert "X2 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u" in lines


@pytest.mark.parametrize("cards, message", [
    (CARDS.replace("cj0=9.0E-016 ", ""), "no cj0 for darea"),
    (CARDS.replace(".MODEL dperim", "* .MODEL dperim"), "no cj for dperim"),
])
def test_garbled_diode_cards_fail(cards, message):
    with pytest.raises(sums.SumsError, match=message):
        sums.junction_capacitance(0.48, 0.48, cards)


def test_diode_without_size_fails():
    with pytest.raises(sums.SumsError, match="has no w and l"):
        sums.without_diodes(NETLIST.replace("l=0.48u w=0.48u", "area=0.23p"), CARDS)


def test_run_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert sums.main([]) == 1


def test_kit_diode_of_the_antenna_cell():
    cards = sums.diode_cards()
    value = sums.junction_capacitance(0.48, 0.48, cards)
    # darea cj0 9.371e-16 F on 0.2304 um2, dperim cj 1.821e-17 F on 1.92 half-microns
    print(f"fa_antenna_1 diode: {value * 1e15:.4f} fF")
    assert value == pytest.approx(0.2509e-15, rel=2e-3)
