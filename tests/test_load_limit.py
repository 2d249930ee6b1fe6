"""Output load limit tests"""

from pathlib import Path

import pytest

from fileadder import ROOT
from fileadder import cells
from fileadder import characterise as ch
from fileadder import config as cfg
from fileadder import liberty

CASES = Path(__file__).parent / "cases"
LIBRARIES = ("fileadder_typ_1p20V_25C.lib", "fileadder_slow_1p08V_125C.lib", "fileadder_core_typ_1p20V_25C.lib",
             "fileadder_core_slow_1p08V_125C.lib")


def limit_of(library, cell_name, pin_name, left_out=()):
    print(f"load limit of {cell_name} pin {pin_name}")
    cell = library.find("cell", cell_name)
    pin = cell.find("pin", pin_name)
    tables = liberty.transition_tables(cell, pin, left_out)
    return liberty.max_capacitance(tables, float(library.attributes["default_max_transition"]), f"{cell_name} pin {pin_name}")


@pytest.fixture(scope="module")
def cases():
    return liberty.read(CASES / "load_limit.lib")


# Made-up tables
def test_limit_by_hand(cases):
    # Largest slew row, limit 2 ns: the rise reaches 2 halfway between 1.5 at 0.1 pF and 2.5 at 0.2 pF,
    # so 0.15 pF. The fall stays at 1.6 and gives 0.2 pF.
    assert limit_of(cases, "one_arc", "Y") == pytest.approx(0.15)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_smallest_of_two_arcs_in_either_order(cases, order):
    # A gives 0.15 pF as above. B falls 0.5 at 0.01 pF and 2.5 at 0.1 pF, so 2 is reached three quarters
    # of the way, at 0.01 + 0.75 x 0.09 = 0.0775 pF.
    cell = cases.find("cell", "two_arcs")
    pin = cell.find("pin", "Y")
    if order == "reversed":
        pin.groups.reverse()
    print(f"two arcs {order}: {[timing.attributes['related_pin'] for timing in pin.all('timing')]}")
    assert liberty.max_capacitance(liberty.transition_tables(cell, pin), 2.0, "two_arcs pin Y") == pytest.approx(0.0775)


def test_table_short_of_the_limit_keeps_the_last_load(cases):
    assert limit_of(cases, "short_of_limit", "Y") == 0.2


def test_disable_arc_is_left_out(cases):
    assert limit_of(cases, "three_state", "Z") == pytest.approx(0.15)


def test_left_out_arc_is_not_used(cases):
    assert limit_of(cases, "two_arcs", "Y", left_out=("B",)) == pytest.approx(0.15)


@pytest.mark.parametrize("cell_name, message", [
    ("above_at_first_load", "above_at_first_load pin Y: transition 2.1 .* above 2"),
    ("garbled", "garbled pin Y: the arc from A: not a list of numbers"),
    ("short_row", "short_row pin Y: the arc from A: table rise_transition is not 2 by 3"),
    ("missing", "missing pin Y: the arc from A has no fall_transition"),
    ("no_arc", "no_arc pin Y has no transition table"),
])
def test_faulty_table_fails_with_cell_and_pin(cases, cell_name, message):
    with pytest.raises(liberty.LibertyError, match=message):
        limit_of(cases, cell_name, "Y")


# Written tables
def test_liberty_text_writes_the_limit():
    # The made-up slews of the last row are 0.35 + j ns at load j, so 2.5074 ns lies between 2.35 at
    # 0.039 pF and 3.35 at 0.0648 pF: 0.039 + 0.1574 x 0.0258 = 0.0430609 pF
    table = {f"{i}.{j}": {"delay": 0.1, "slew": 0.05 * (i + 1) + j, "energy": 0.001, "output": ""}
             for i in range(len(ch.SLEWS)) for j in range(len(ch.LOADS))}
    figures = {"tables": {("A", "combinational", "Y"): {"sense": "negative", "edges": {"rise": table, "fall": table}}},
               "capacitance": {"A": {"rise": 0.0017, "fall": 0.0015}, "CLK": {"rise": 0.0006, "fall": 0.0006}},
               "leakage": {"!A": 10.0, "A": 30.0}}
    cell = cells.get("fa_dml_inv_bu_1")
    text = ch.liberty_text("case", cfg.Corner("typ_1p20V_25C", "tt", 1.2, 25), [(cell, ch.area(cell), figures)], "a test")
    pin = liberty.parse(text, "case.lib").find("cell", cell.name).find("pin", "Y")
    assert pin.attributes["max_capacitance"] == "0.0430609"


def test_committed_output_by_hand():
    # fa_dml_nand2_af_1 Y at the typical corner, row of 2.5074 ns. Each table crosses 2.5074 ns at:
    #   A rise  2.12673 at 0.108, 3.4078 at 0.18     -> 0.108 + 0.38067 / 1.28107 x 0.072 = 0.129395
    #   A fall  1.88278 at 0.0648, 2.91394 at 0.108  -> 0.0648 + 0.62462 / 1.03116 x 0.0432 = 0.0909682
    #   B rise  2.1322 at 0.108, 3.41278 at 0.18     -> 0.108 + 0.3752 / 1.28058 x 0.072 = 0.129095
    #   B fall  1.85384 at 0.0648, 2.90953 at 0.108  -> 0.0648 + 0.65356 / 1.05569 x 0.0432 = 0.0915443
    # and the smallest, from A falling, is 0.0909682 pF
    library = liberty.read(ROOT / "lib" / LIBRARIES[0])
    assert limit_of(library, "fa_dml_nand2_af_1", "Y") == pytest.approx(0.0909682, abs=5e-8)
    written = library.find("cell", "fa_dml_nand2_af_1").find("pin", "Y").attributes["max_capacitance"]
    assert written == "0.0909682"


@pytest.mark.parametrize("name", LIBRARIES)
def test_committed_limits_match_their_tables(name):
    library = liberty.read(ROOT / "lib" / name)
    checked = 0
    described = [cells.get(cell.name) for cell in library.all("cell")]
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            if pin.attributes.get("direction") != "output":
                continue

            # A tie output never switches, so it has no limit
            if cells.get(cell.name).function[pin.name] in ("0", "1"):
                assert "max_capacitance" not in pin.attributes
                continue
            passed = cells.get(cell.name).pass_gate.get(pin.name)
            limit = limit_of(library, cell.name, pin.name, (passed,) if passed else ())
            assert pin.attributes["max_capacitance"] == f"{limit:.6g}"
            checked += 1
    print(f"{name}: {checked} outputs checked")
    assert checked == sum(len(cell.outputs) for cell in described if cell.kind == "logic"
                          and not cell.name.startswith(("fa_tiehi_", "fa_tielo_")))


# Table rows
POINTS = {f"{i}.{j}": {"delay": 10 * i + j} for i in range(2) for j in range(3)}


def test_table_rows_follow_the_index():
    rows = liberty.table_rows(POINTS, "delay", (0.1, 0.2), (1, 2, 3), "case")
    print(rows)
    assert rows == [[0, 1, 2], [10, 11, 12]]


def test_table_short_of_a_point_fails():
    short = {label: point for label, point in POINTS.items() if label != "1.2"}
    with pytest.raises(liberty.LibertyError, match=r"case has no point 1\.2 \(slew 0\.2 ns, load 3 pF\)"):
        liberty.table_rows(short, "delay", (0.1, 0.2), (1, 2, 3), "case")


def test_disable_table_takes_one_point_a_slew():
    points = {"0.0": {"delay": 5}, "1.0": {"delay": 7}}
    assert liberty.table_rows(points, "delay", (0.1, 0.2), (1, 2), "case", per_slew=True) == [[5, 5], [7, 7]]
    with pytest.raises(liberty.LibertyError, match="no point 0.1"):
        liberty.table_rows(points, "delay", (0.1, 0.2), (1, 2), "case")
