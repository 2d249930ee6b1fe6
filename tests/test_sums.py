"""Sums bench deck and figure tests"""

import re
import subprocess
import threading

import pytest

from fileadder import ROOT, ngspice, reference, sums

CASES = ROOT / "tests" / "cases"

VDD = 1.2


@pytest.fixture(scope="module")
def steps():
    return reference.read_operations()


@pytest.fixture(scope="module")
def reads(steps):
    return [read.expected for read in reference.expected_reads(steps)]


def waves(steps, reads, supply=None, wrong=None, rest=True):
    """Ideal output waveforms: each read's expected outputs over its whole segment; supply maps a
    time to the current into VDD's source (negative when drawn), -1 nA elsewhere."""
    supply = supply or {}
    columns = {name: [] for name in ["time", *sums.OUTPUTS, "supply"]}
    for mode in ("static", "dynamic"):
        expected = iter(reads)
        for segment in sums.timeline(steps, rest):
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


# Slices
def reads_of(steps):
    return [(read.where, read.a, read.b, read.carry, read.expected) for read in reference.expected_reads(steps)]


@pytest.fixture(scope="module")
def runs():
    return sums.carried(reference.read_slices())


def test_slices_give_the_reads_of_the_single_run(steps, runs):
    single = sums.timeline(steps)
    in_order = [segment.step.where for segment in single if segment.mode == "static" and segment.kind == "read"]
    sliced = [read for part in runs for read in reads_of(part.steps)]
    print(f"{len(sliced)} reads over {len(runs)} slices, {len(in_order)} in the single timeline")
    assert [where for where, *_ in sliced] == in_order
    assert sliced == reads_of(steps)
    assert len(sliced) == 32


def test_every_slice_writes_its_words_then_reads(runs):
    for part in runs:
        first_read = next(index for index, step in enumerate(part.steps) if not step.write)
        data = [step.WBL for step in part.steps[:first_read]]
        print(f"slice {part.number}: writes {data}, then {len(reads_of(part.steps))} reads")
        assert first_read >= 1
    carried = {part.number: [step.WBL for step in part.steps[:4]] for part in runs}
    assert carried == {1: [5, 11, 10, 14], 2: [5, 11, 10, 14], 3: [10, 6, 5, 1], 4: [10, 6, 5, 1]}


def test_slices_are_a_quarter_each(steps, runs):
    # The rest is left out of the lengths, because nothing switches in it
    whole = sums.timeline(steps, rest=False)[-1].end
    for part in runs:
        length = sums.timeline(part.steps, rest=False)[-1].end
        print(f"slice {part.number}: {length * 1e9:.0f} ns of {whole * 1e9:.0f} ns, {len(part.steps)} steps")
        assert len(reads_of(part.steps)) == 8
        assert length < 0.32 * whole


def test_only_the_first_slice_rests(runs):
    kinds = [[segment.kind for segment in sums.timeline(part.steps, rest=index == 0)]
             for index, part in enumerate(runs)]
    assert [kind.count("idle") for kind in kinds] == [1, 0, 0, 0]


def test_file_without_slice_lines_is_one_slice():
    slices = reference.read_slices(CASES / "operations_unwritten.txt")
    assert [(part.number, len(part.steps)) for part in slices] == [(1, 3)]


@pytest.mark.parametrize("case, message", [
    ("operations_slice_garbled.txt", ":6: 'slice two' is not a slice line; write 'slice 2'"),
    ("operations_slice_order.txt", ":6: slice 3 where slice 2 is due"),
    ("operations_slice_empty.txt", ":6: slice 2 holds no step"),
    ("operations_slice_first.txt", ":2: step before the first slice line"),
])
def test_planted_slice_line_is_refused(case, message):
    print(f"{case}: expecting {message}")
    with pytest.raises(reference.OperationsError, match=re.escape(f"{CASES / case}{message}")):
        reference.read_slices(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("operations_slice_unwritten.txt", ":6) reads word 2 on RWLB at {path}:8, which neither the slice nor a step "
                                       "before it writes"),
    ("operations_slice_no_read.txt", ":6) holds no read"),
])
def test_planted_slice_is_refused(case, message):
    path = CASES / case
    expected = f"slice 2 ({path}" + message.format(path=path)
    print(f"{case}: expecting {expected}")
    with pytest.raises(sums.SumsError, match=re.escape(expected)):
        sums.carried(reference.read_slices(path))


def test_command_refuses_a_planted_slice(capsys):
    case = CASES / "operations_slice_unwritten.txt"
    assert sums.main(["--operations", str(case)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "slice 2" in error and "reads word 2" in error


FIGURES = {"static_operations": 8, "static_errors": 0, "dynamic_operations": 8, "dynamic_errors": 0}


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_precharge_current_over_slices_in_either_order(first, second):
    found = {1: {**FIGURES, "precharge_ua": first, "idle_na": 14.9}, 2: {**FIGURES, "precharge_ua": second}}
    totals = sums.together(found)
    print(f"{first} and {second} uA in two slices:", totals)
    assert totals["precharge_ua"] == pytest.approx(0.7)
    assert totals["idle_na"] == pytest.approx(14.9)
    assert totals["static_operations"] == totals["dynamic_operations"] == 16


def test_idle_comes_from_the_first_slice():
    with pytest.raises(sums.SumsError, match="slice 1 gave no idle current"):
        sums.together({1: {**FIGURES, "precharge_ua": 0.3}, 2: {**FIGURES, "precharge_ua": 0.3, "idle_na": 9.0}})


# Sliced runs with ngspice faked
def wrdata(columns):
    names = [*sums.OUTPUTS, "supply"]
    return "".join(" ".join(f"{columns['time'][row]:.6e} {columns[name][row]:.6e}" for name in names) + "\n"
                   for row in range(len(columns["time"])))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Signoff's variables for the command, and a fake ngspice that writes ideal waves for every slice;
    faults maps a slice number to what goes wrong in its run."""
    header, netlist = tmp_path / "header.spice", tmp_path / "block.extracted.spice"
    header.write_text("* models\n")
    netlist.write_text(NETLIST)
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "run").mkdir()
    monkeypatch.setattr(sums, "diode_cards", lambda: CARDS)
    monkeypatch.setattr(ngspice, "spiceinit", lambda folder: None)

    runs = {part.number: part for part in sums.carried(reference.read_slices())}
    faults, folders = {}, []
    together = threading.Barrier(len(runs), timeout=60)

    def fake_ngspice(command, cwd, capture_output, text):
        # Hold every slice until all have started, so that a run one at a time hangs and fails here
        number = int(re.fullmatch(r"slice(\d+)", cwd.name).group(1))
        folders.append(cwd)
        together.wait()
        part, fault = runs[number], faults.get(number)
        columns = waves(part.steps, [read.expected for read in reference.expected_reads(part.steps)],
                        rest=number == 1)
        text = wrdata(columns)
        if fault == "short":
            text = "".join(text.splitlines(True)[:len(columns["time"]) // 2])
        if fault == "garbled":
            text = text.replace("e-", "x-", 1)
        if fault != "missing":
            (cwd / sums.WAVES).write_text(text)
        log = "Error: unknown subckt: xblock\n" if fault == "error" else "Simulation done\n"
        return subprocess.CompletedProcess(command, 1 if fault == "exit" else 0, log, "")

    monkeypatch.setattr(ngspice.subprocess, "run", fake_ngspice)
    return {"faults": faults, "folders": folders, "run": tmp_path / "run"}


def test_sliced_run_prints_the_figures_of_all_slices(bench, capsys):
    assert sums.main([]) == 0
    out = capsys.readouterr().out
    print(out)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert list(printed) == ["static_operations", "static_errors", "dynamic_operations", "dynamic_errors",
                             "precharge_ua", "idle_na"]
    assert float(printed["static_operations"]) == float(printed["dynamic_operations"]) == 32
    assert float(printed["static_errors"]) == float(printed["dynamic_errors"]) == 0
    assert float(printed["idle_na"]) == pytest.approx(1.0)
    assert sorted(folder.name for folder in bench["folders"]) == ["slice1", "slice2", "slice3", "slice4"]
    assert all(folder.parent == bench["run"] for folder in bench["folders"])


@pytest.mark.parametrize("fault, message", [
    ("exit", "ngspice failed (exit status 1)"),
    ("error", "ngspice failed (Error: unknown subckt: xblock)"),
    ("missing", "cannot read the waveforms"),
    ("garbled", "not time and 8 value pairs"),
    ("short", "no sample of"),
])
@pytest.mark.parametrize("number", [1, 3])
def test_failed_slice_fails_the_bench(bench, capsys, fault, message, number):
    bench["faults"][number] = fault
    assert sums.main([]) == 1
    captured = capsys.readouterr()
    print(f"slice {number} {fault}:", captured.err)
    assert f"slice {number}: " in captured.err and message in captured.err
    assert f"slice {number} failed, so the bench gives no figures" in captured.err
    assert " = " not in captured.out


def test_every_failed_slice_is_named(bench, capsys):
    bench["faults"].update({2: "exit", 4: "missing"})
    assert sums.main([]) == 1
    assert "slice 2 and slice 4 failed" in capsys.readouterr().err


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
