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


def make_case(folder, ours_text=None, kit_text=None):
    """Both hand-written libraries and both reports in folder, the reports holding the libraries' digests."""
    ours = folder / "ours_typ.lib"
    kit = folder / "kit_typ.lib"
    ours.write_text(ours_text or (CASES / "neighbours_ours.lib").read_text())
    kit.write_text(kit_text or (CASES / "neighbours_kit.lib").read_text())
    reports = {}
    for name, library, case in (("central", ours, "neighbours_central_report.json"),
                                ("neighbours", kit, "neighbours_kit_report.json")):
        report = json.loads((CASES / case).read_text())
        report["inputs"] = {str(library): hashlib.sha256(library.read_bytes()).hexdigest()}
        reports[name] = folder / name / "report.json"
        reports[name].parent.mkdir()
        reports[name].write_text(json.dumps(report))
    return neighbours.Sources({"typ": ours}, {"typ": kit}, reports["central"], reports["neighbours"])


def collect(sources):
    return neighbours.collect(sources, PAIRS, CORNERS)


def tiny_table(values):
    text = ('library (tiny) { cell (x) { pin (Y) { timing () { cell_rise (delay) { '
            'index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234, 0.039"); '
            f'values ({", ".join(chr(34) + row + chr(34) for row in values)}); }} }} }} }} }}')
    return liberty.parse(text).find("cell").find("pin").find("timing").find("cell_rise")


def test_both_pairs_at_one_corner(tmp_path):
    sources = make_case(tmp_path)
    central, kit_report, errors, sides = collect(sources)
    text = neighbours.markdown(sources, central, kit_report, errors, sides, PAIRS, CORNERS, plots=False)
    print(text)
    assert text.startswith("<!-- written by make neighbours")
    assert "| typ | OPEN | PASS | 3.07 |" in text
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
    sources.central.write_text(json.dumps(report))
    text = neighbours.markdown(sources, *collect(sources), PAIRS, CORNERS, plots=False)
    print([line for line in text.splitlines() if line.startswith("| typ |")])
    assert "| typ | FAIL (arcs, rebuilt) | PASS | 3.07 |" in text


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
    first = collect(make_case(tmp_path / "first"))[3]
    second = collect(make_case(tmp_path / "second", ours_text=swapped))[3]
    ours_first, ours_second = first[PAIRS[0].ours, "typ"][0], second[PAIRS[0].ours, "typ"][0]
    print("B before A:", ours_second.timing["rise", "delay", "first"], ours_second.timing["fall", "delay", "fanout"])
    assert ours_first.timing == ours_second.timing
    # Worst of A (20 ps) and B (25 ps) rise delays at the first point
    assert ours_first.timing["rise", "delay", "first"] == pytest.approx(0.025)


def test_table_worst_in_either_order(tmp_path):
    sources = make_case(tmp_path)
    latch = collect(sources)[3][PAIRS[1].ours, "typ"][0]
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
    ours = collect(make_case(tmp_path))[3][PAIRS[0].ours, "typ"][0]
    assert ours.fanout == pytest.approx(0.0052)
    # B's 55 ps at 1 fF rises to 140 ps at 23.4 fF and is the larger arc there
    assert ours.timing["rise", "delay", "fanout"] == pytest.approx(0.055 + 0.1875 * 0.085)


def test_kit_fanout_reads_its_own_index(tmp_path):
    # The kit's A is 3.3 fF: 13.2 fF lies between its own 12.2 fF and 23.4 fF points
    kit = collect(make_case(tmp_path))[3][PAIRS[0].ours, "typ"][1]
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


@pytest.mark.parametrize("name", ["central", "neighbours"])
def test_missing_report_fails_with_its_name(tmp_path, name):
    sources = make_case(tmp_path)
    shutil.rmtree(tmp_path / name)
    with pytest.raises(neighbours.NeighboursError, match=rf"{name}/report\.json: cannot read the report"):
        collect(sources)


def test_garbled_report_fails_with_its_name(tmp_path):
    sources = make_case(tmp_path)
    sources.neighbours.write_text((CASES / "neighbours_report_garbled.json").read_text())
    with pytest.raises(neighbours.NeighboursError, match=r"neighbours/report\.json: not a sign-off report"):
        collect(sources)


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
    texts = [neighbours.markdown(sources, *collect(sources), PAIRS, CORNERS) for _ in range(2)]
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
