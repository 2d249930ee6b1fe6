"""Kit neighbours report tests"""

import hashlib
import json
import re
import shutil

import pytest

from fileadder import ROOT, liberty, neighbours

CASES = ROOT / "tests" / "cases"
CORNERS = (("typ", "Typical"),)
PAIRS = (neighbours.PAIRS[0], neighbours.PAIRS[3])
BUFFERS = (neighbours.PAIRS[4],)
TIES = neighbours.TIES


def make_case(folder, ours_text=None, kit_text=None, core_text=None):
    """The hand-written libraries and the three reports in folder, each report holding its library's digest."""
    ours = folder / "ours_typ.lib"
    core = folder / "core_typ.lib"
    kit = folder / "kit_typ.lib"
    ours.write_text(ours_text or (CASES / "neighbours_ours.lib").read_text())
    core.write_text(core_text or (CASES / "neighbours_core.lib").read_text())
    kit.write_text(kit_text or (CASES / "neighbours_kit.lib").read_text())
    reports = {}
    for name, library, case in (("central", ours, "neighbours_central_report.json"),
                                ("core", core, "neighbours_core_report.json"),
                                ("neighbours", kit, "neighbours_kit_report.json")):
        report = json.loads((CASES / case).read_text())
        report["inputs"] = {str(library): hashlib.sha256(library.read_bytes()).hexdigest()}
        reports[name] = folder / name / "report.json"
        reports[name].parent.mkdir()
        reports[name].write_text(json.dumps(report))
    return neighbours.Sources({"typ": ours}, {"typ": kit}, reports["central"], reports["neighbours"],
                              {"typ": core}, reports["core"])


def collect(sources, pairs=PAIRS, ties=()):
    return neighbours.collect(sources, pairs, CORNERS, ties)


def write(sources, pairs=PAIRS, ties=()):
    return neighbours.markdown(sources, collect(sources, pairs, ties), pairs, CORNERS, plots=False, ties=ties)


def tiny_table(values):
    text = ('library (tiny) { cell (x) { pin (Y) { timing () { cell_rise (delay) { '
            'index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234, 0.039"); '
            f'values ({", ".join(chr(34) + row + chr(34) for row in values)}); }} }} }} }} }}')
    return liberty.parse(text).find("cell").find("pin").find("timing").find("cell_rise")


def test_both_pairs_at_one_corner(tmp_path):
    sources = make_case(tmp_path)
    text = write(sources)
    print(text)
    assert text.startswith("<!-- written by make neighbours")
    assert "| typ | OPEN | OPEN (spec) | PASS | 3.07 |" in text
    assert text.endswith("|\n")
    assert "| Area (um2) | 12.1 | 7.26 | 1.67 |" in text
    assert "| CLK capacitance (fF) | 0.900 | – | – |" in text
    assert "| WWL / GATE capacitance (fF) | 2.50 | 3.00 | 0.833 |" in text
    assert "| Hold, D fall, worst (ps) | 48.5 | 96.0 | 0.505 |" in text
    assert "| Hold, D rise, first point (ps) | -36.0 | -91.0 | – |" in text
    # Energy of the NAND2's B arc, the larger: 2.2 + 0.5 fJ at the middle point
    assert "| Internal energy, rise plus fall (fJ) | 2.70 | 4.00 | 0.675 |" in text


def test_failed_checks_follow_the_verdict(tmp_path):
    sources = make_case(tmp_path)
    report = json.loads(sources.central.read_text())
    report["verdict"] = "FAIL"
    report["checks"]["rebuilt"] = {"status": "fail", "items": []}
    report["checks"]["arcs"]["status"] = "fail"
    report["checks"]["liberty"]["status"] = "open"
    sources.central.write_text(json.dumps(report))
    text = write(sources)
    print([line for line in text.splitlines() if line.startswith("| typ |")])
    assert "| typ | FAIL (arcs, liberty, rebuilt) | OPEN (spec) | PASS | 3.07 |" in text


def test_largest_in_either_order():
    for figures in ({"A": 0.12, "B": 0.15}, {"B": 0.15, "A": 0.12}):
        print("largest of", figures, neighbours.largest(figures))
        assert neighbours.largest(figures) == ("B", 0.15)
    for figures in ({"A": -0.2, "B": 0.1}, {"B": 0.1, "A": -0.2}):
        assert neighbours.largest(figures) == ("B", 0.1)


def test_arc_order_does_not_change_the_worst(tmp_path):
    # Move the B arc of our NAND2 ahead of its A arc and expect the same figures
    text = (CASES / "neighbours_ours.lib").read_text()
    start = text.index('      timing () {\n        related_pin : "A"')
    middle = text.index('      timing () {\n        related_pin : "B"')
    end = text.index("      internal_power () {")
    swapped = text[:start] + text[middle:end] + text[start:middle] + text[end:]
    for name in ("first", "second"):
        (tmp_path / name).mkdir()
    first = collect(make_case(tmp_path / "first")).sides
    second = collect(make_case(tmp_path / "second", ours_text=swapped)).sides
    ours_first, ours_second = first[PAIRS[0].ours, "typ"][0], second[PAIRS[0].ours, "typ"][0]
    print("B before A:", ours_second.timing["rise", "delay", "first"], ours_second.timing["fall", "delay", "fanout"])
    assert ours_first.timing == ours_second.timing
    # Worst of A (20 ps) and B (25 ps) rise delays at the first point
    assert ours_first.timing["rise", "delay", "first"] == pytest.approx(0.025)


def test_energy_and_curves_take_the_worst_arc_in_either_order(tmp_path):
    # Move the B internal power of our NAND2 ahead of its A one; B's 2.7 fJ beats A's 2.6 fJ either way
    text = (CASES / "neighbours_ours.lib").read_text()
    start = text.index('      internal_power () {\n        related_pin : "A"')
    middle = text.index('      internal_power () {\n        related_pin : "B"')
    end = text.index("    }\n    pin (A) {")
    swapped = text[:start] + text[middle:end] + text[start:middle] + text[end:]
    for name in ("first", "second"):
        (tmp_path / name).mkdir()
    first = collect(make_case(tmp_path / "first")).sides[PAIRS[0].ours, "typ"][0]
    second = collect(make_case(tmp_path / "second", ours_text=swapped)).sides[PAIRS[0].ours, "typ"][0]
    print("energy, A first:", first.energy, "B first:", second.energy)
    assert first.energy == second.energy == pytest.approx(0.0027)
    assert first.curves == second.curves


def test_table_worst_in_either_order(tmp_path):
    sources = make_case(tmp_path)
    latch = collect(sources).sides[PAIRS[1].ours, "typ"][0]
    print("our hold, falling data:", latch.constraints["hold", "fall", "first"],
          latch.constraints["hold", "fall", "worst"])
    assert latch.constraints["hold", "fall", "worst"] == pytest.approx(0.0485)
    for values in (["-0.028, -0.16", "0.0485, -0.383"], ["0.0485, -0.383", "-0.028, -0.16"]):
        rows = liberty.table(tiny_table([row + ", 0" for row in values]))[2]
        cells = {(row, column): value for row, entries in enumerate(rows) for column, value in enumerate(entries)}
        assert neighbours.largest(cells)[1] == 0.0485


def test_fanout_of_4_against_a_hand_calculation(tmp_path):
    # A is 1.3 fF, so the load is 5.2 fF, 0.1875 of the way from 1 fF to 23.4 fF
    table = tiny_table(["0.02, 0.1, 0.2", "0.05, 0.15, 0.25"])
    hand = 0.05 + (0.0052 - 0.001) / (0.0234 - 0.001) * (0.15 - 0.05)
    print(f"hand calculation {hand:.6f} ns")
    assert hand == pytest.approx(0.06875)
    assert neighbours.lookup(table, 0.0966, 0.0052, "tiny") == pytest.approx(hand, rel=1e-12)
    ours = collect(make_case(tmp_path)).sides[PAIRS[0].ours, "typ"][0]
    assert ours.fanout == pytest.approx(0.0052)
    # B's 55 ps at 1 fF rises to 140 ps at 23.4 fF and is the larger arc there
    assert ours.timing["rise", "delay", "fanout"] == pytest.approx(0.055 + 0.1875 * 0.085)


def test_kit_fanout_reads_its_own_index(tmp_path):
    # The kit's A is 3.3 fF: 13.2 fF lies between its own 12.2 fF and 23.4 fF points
    kit = collect(make_case(tmp_path)).sides[PAIRS[0].ours, "typ"][1]
    hand = 0.089 + (0.0132 - 0.0122) / (0.0234 - 0.0122) * (0.12 - 0.089)
    print(f"kit fanout-of-4 rise delay {kit.timing['rise', 'delay', 'fanout']:.6f} ns, hand {hand:.6f} ns")
    assert kit.timing["rise", "delay", "fanout"] == pytest.approx(hand, rel=1e-12)


def test_load_outside_the_index_fails():
    with pytest.raises(neighbours.NeighboursError, match="tiny: load 0.05 is outside the index"):
        neighbours.lookup(tiny_table(["0.02, 0.1, 0.2", "0.05, 0.15, 0.25"]), 0.0966, 0.05, "tiny")


def test_missing_liberty_file_fails_with_its_name(tmp_path):
    sources = make_case(tmp_path)
    sources.kit["typ"].unlink()
    with pytest.raises(neighbours.NeighboursError, match=r"kit_typ\.lib: no such Liberty file"):
        collect(sources)


@pytest.mark.parametrize("name", ["central", "core", "neighbours"])
def test_missing_report_fails_with_its_name(tmp_path, name):
    sources = make_case(tmp_path)
    shutil.rmtree(tmp_path / name)
    with pytest.raises(neighbours.NeighboursError, match=rf"{name}/report\.json: cannot read the report"):
        collect(sources)


@pytest.mark.parametrize("name", ["central", "core", "neighbours"])
def test_garbled_report_fails_with_its_name(tmp_path, name):
    sources = make_case(tmp_path)
    sources.report(name).write_text((CASES / "neighbours_report_garbled.json").read_text())
    with pytest.raises(neighbours.NeighboursError, match=rf"{name}/report\.json: not a sign-off report"):
        collect(sources)


def test_core_report_without_checks_fails(tmp_path):
    sources = make_case(tmp_path)
    report = json.loads(sources.core.read_text())
    del report["checks"]
    sources.core.write_text(json.dumps(report))
    print("core report keys:", sorted(report))
    with pytest.raises(neighbours.NeighboursError, match=r"core/report\.json: not a sign-off report"):
        collect(sources, BUFFERS, TIES)


def test_report_without_the_median_error_fails(tmp_path):
    sources = make_case(tmp_path)
    report = json.loads(sources.neighbours.read_text())
    report["figures"] = {}
    sources.neighbours.write_text(json.dumps(report))
    with pytest.raises(neighbours.NeighboursError, match="no figure kit_median_error_typ_extracted_pct"):
        collect(sources)


def test_missing_cell_fails_with_its_name(tmp_path):
    text = (CASES / "neighbours_kit.lib").read_text().replace("sg13g2_dlhq_1", "sg13g2_dlhq_2")
    with pytest.raises(neighbours.NeighboursError, match=r"kit_typ\.lib: no cell sg13g2_dlhq_1"):
        collect(make_case(tmp_path, kit_text=text))


def test_missing_arc_fails_with_its_name(tmp_path):
    text = (CASES / "neighbours_ours.lib").read_text().replace('related_pin : "B";\n        timing_type',
                                                                'related_pin : "CLK";\n        timing_type')
    with pytest.raises(neighbours.NeighboursError, match="fa_dml_nand2_af_1 has no combinational arc B to Y"):
        collect(make_case(tmp_path, ours_text=text))


def test_missing_setup_arc_fails_with_its_name(tmp_path):
    text = (CASES / "neighbours_kit.lib").read_text().replace("setup_falling", "recovery_falling")
    with pytest.raises(neighbours.NeighboursError,
                       match="sg13g2_dlhq_1 has no setup_falling or setup_rising arc GATE to D"):
        collect(make_case(tmp_path, kit_text=text))


def test_liberty_changed_after_signoff_fails(tmp_path):
    sources = make_case(tmp_path)
    sources.ours["typ"].write_text(sources.ours["typ"].read_text().replace("area : 12.096", "area : 12.1"))
    with pytest.raises(neighbours.NeighboursError, match=r"ours_typ\.lib: changed since the run"):
        collect(sources)


def test_other_units_fail(tmp_path):
    text = (CASES / "neighbours_ours.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    with pytest.raises(neighbours.NeighboursError, match=r"ours_typ\.lib: time_unit is '1ps', 1ns expected"):
        collect(make_case(tmp_path, ours_text=text))


@pytest.mark.parametrize("value, text", [(1234.5, "1230"), (0.0012345, "0.00123"), (-0.0361, "-0.0361"),
                                         (48.5, "48.5"), (3, "3.00"), (999.7, "1000"), (0.09996, "0.100"),
                                         (0, "0")])
def test_three_significant_figures(value, text):
    print(f"{value!r} is written {neighbours.significant(value)}")
    assert neighbours.significant(value) == text


def test_ratio_needs_two_positive_figures():
    assert neighbours.ratio(2.0, 3.0) == "0.667"
    assert neighbours.ratio(-0.036, -0.091) == "–"
    assert neighbours.ratio(0.9, None) == "–"


def test_same_inputs_write_the_same_text(tmp_path):
    sources = make_case(tmp_path)
    texts = [neighbours.markdown(sources, collect(sources, PAIRS + BUFFERS, TIES), PAIRS + BUFFERS, CORNERS, ties=TIES)
             for _ in range(2)]
    print(f"{len(texts[0])} characters twice")
    assert texts[0] == texts[1]


# Antenna cells
def test_kit_antenna_diodes_are_w_times_l():
    path = neighbours.kit_file(neighbours.KIT_CDL)
    areas = neighbours.diode_areas(path, "sg13g2_antennanp")
    print(f"sg13g2_antennanp: {areas}")
    assert areas["dantenna"] == pytest.approx(0.78 * 0.78, rel=1e-3)
    assert areas["dpantenna"] == pytest.approx(1.05 * 1.34, rel=1e-3)


def test_diode_multiplier_counts(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt two A VSS\nD0 VSS A dantenna m=2 w=0.48u l=0.48u a=0.2304p p=1.92u\n.ends two\n")
    assert neighbours.diode_areas(path, "two")["dantenna"] == pytest.approx(0.4608)


def test_missing_schematic_fails_with_its_name(tmp_path):
    path = tmp_path / "fa_antenna_1.spice"
    with pytest.raises(neighbours.NeighboursError, match=re.escape(str(path))):
        neighbours.diode_areas(path, "fa_antenna_1")


def test_diode_without_area_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt bare A VSS\nD0 VSS A dantenna w=0.48u l=0.48u\n.ends bare\n")
    with pytest.raises(neighbours.NeighboursError, match="no area"):
        neighbours.diode_areas(path, "bare")


# Core pairs
def test_buffer_pair_from_the_core_library(tmp_path):
    sources = make_case(tmp_path)
    text = write(sources, BUFFERS)
    print(text)
    assert "| `fa_buf_1` | `sg13g2_buf_1` | X | A | A |" in text
    assert "| Area (um2) | 9.68 | 7.26 | 1.33 |" in text
    assert "| A capacitance (fF) | 1.10 | 2.50 | 0.440 |" in text
    assert "| X rise delay, 96.6 ps and 23.4 fF (ps) | 250 | 150 | 1.67 |" in text
    assert "| X fall delay, 96.6 ps and 23.4 fF (ps) | 230 | 160 | 1.44 |" in text
    # Rise plus fall at the middle point: 1.6 + 1.3 fJ against 3.6 + 2.6 fJ
    assert "| Internal energy, rise plus fall (fJ) | 2.90 | 6.20 | 0.468 |" in text
    assert "| Leakage (pW) | 35.0 | 90.0 | 0.389 |" in text


def test_buffer_fanout_of_4_against_a_hand_calculation(tmp_path):
    # Ours: 4.4 fF on loads of 1 and 23.4 fF; the kit's: 10 fF on its own 1 and 12.2 fF
    ours, kit = collect(make_case(tmp_path), BUFFERS).sides[BUFFERS[0].ours, "typ"]
    hands = (0.09 + (0.0044 - 0.001) / (0.0234 - 0.001) * (0.25 - 0.09),
             0.08 + (0.01 - 0.001) / (0.0122 - 0.001) * (0.12 - 0.08))
    print(f"fanout-of-4 rise delays {ours.timing['rise', 'delay', 'fanout']:.6f} and "
          f"{kit.timing['rise', 'delay', 'fanout']:.6f} ns, by hand {hands[0]:.6f} and {hands[1]:.6f} ns")
    assert ours.timing["rise", "delay", "fanout"] == pytest.approx(hands[0], rel=1e-12)
    assert kit.timing["rise", "delay", "fanout"] == pytest.approx(hands[1], rel=1e-12)


def test_tie_pairs_compare_area_and_leakage(tmp_path):
    sources = make_case(tmp_path)
    text = write(sources, (), TIES)
    print(text)
    tiehi = text[text.index("## fa_tiehi_1 and sg13g2_tiehi"):text.index("## fa_tielo_1 and sg13g2_tielo")]
    tielo = text[text.index("## fa_tielo_1 and sg13g2_tielo"):]
    assert "| Area (um2) | 9.68 | 7.26 | 1.33 |" in tiehi
    assert "| Leakage (pW) | 1.90 | 58.0 | 0.0328 |" in tiehi
    assert "| Leakage (pW) | 2.40 | 57.8 | 0.0415 |" in tielo
    assert "capacitance" not in tiehi + tielo


def test_tie_with_an_input_fails(tmp_path):
    text = (CASES / "neighbours_kit.lib").read_text().replace(
        '      driver_type : open_drain;\n      function : "1";\n    }\n',
        '      driver_type : open_drain;\n      function : "1";\n    }\n'
        '    pin (A) {\n      direction : "input";\n      capacitance : 0.001;\n    }\n')
    with pytest.raises(neighbours.NeighboursError, match="sg13g2_tiehi has pins A beside L_HI"):
        collect(make_case(tmp_path, kit_text=text), (), TIES)


def test_ties_to_other_levels_fail(tmp_path):
    text = (CASES / "neighbours_core.lib").read_text().replace('function : "1";', 'function : "0";')
    with pytest.raises(neighbours.NeighboursError, match="fa_tiehi_1 ties L_HI to 0 and sg13g2_tiehi to 1"):
        collect(make_case(tmp_path, core_text=text), (), TIES)


def test_tie_that_follows_a_pin_fails(tmp_path):
    text = (CASES / "neighbours_core.lib").read_text().replace('function : "1";', 'function : "A";')
    with pytest.raises(neighbours.NeighboursError, match="fa_tiehi_1: L_HI is 'A', not a constant"):
        collect(make_case(tmp_path, core_text=text), (), TIES)


@pytest.mark.parametrize("pairs, ties", [(BUFFERS, ()), ((), TIES)])
def test_core_side_needs_the_core_run_to_have_read_it(tmp_path, pairs, ties):
    # A core report that read the central file only
    sources = make_case(tmp_path)
    report = json.loads(sources.core.read_text())
    report["inputs"] = json.loads(sources.central.read_text())["inputs"]
    sources.core.write_text(json.dumps(report))
    with pytest.raises(neighbours.NeighboursError, match=r"core/report\.json: the run did not read .*core_typ\.lib"):
        collect(sources, pairs, ties)


def test_core_side_is_not_taken_on_the_central_report(tmp_path):
    # The central run reading the core file does not stand in for the core run
    sources = make_case(tmp_path)
    report = json.loads(sources.central.read_text())
    report["inputs"][str(sources.core_ours["typ"])] = json.loads(sources.core.read_text())["inputs"].popitem()[1]
    sources.central.write_text(json.dumps(report))
    core = json.loads(sources.core.read_text())
    core["inputs"] = {}
    sources.core.write_text(json.dumps(core))
    with pytest.raises(neighbours.NeighboursError, match=r"core/report\.json: the run did not read"):
        collect(sources, BUFFERS)


def test_core_liberty_changed_after_the_core_run_fails(tmp_path):
    sources = make_case(tmp_path)
    path = sources.core_ours["typ"]
    path.write_text(path.read_text().replace("cell_leakage_power : 35;", "cell_leakage_power : 36;"))
    with pytest.raises(neighbours.NeighboursError, match=r"core_typ\.lib: changed since the run of .*core/report"):
        collect(sources, BUFFERS)


def test_central_pairs_do_not_read_the_core_library(tmp_path):
    # Without a core pair the core file is not opened, but the core report is still read
    sources = make_case(tmp_path)
    sources.core_ours["typ"].unlink()
    found = collect(sources)
    print("runs read:", sorted(found.reports))
    assert sorted(found.reports) == ["central", "core", "neighbours"]
    with pytest.raises(neighbours.NeighboursError, match=r"core_typ\.lib: no such Liberty file"):
        collect(sources, BUFFERS)
