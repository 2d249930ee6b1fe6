"""Table index refinement"""

import math

import pytest

from fileadder import ROOT
from fileadder import characterise as ch
from fileadder import config as cfg
from fileadder import liberty, refine

SLEWS = [0.1, 0.3, 0.5]
LOADS = [0.01, 0.03]
WHERE = "case arc A to Y"


def plane(slew, load):
    """A delay of about 1 ns, linear in both, so that interpolation is exact without bumps."""
    return 1.0 + slew + 2.0 * load


def measured(bumps=None, log=None):
    """A measure that gives the plane, less a bump at chosen points, for both output edges."""
    bumps = bumps or {}

    def measure(points):
        if log is not None:
            log.append(list(points))
        found = {}
        for point in points:
            delay = plane(*point) - bumps.get(point, 0.0)
            found[point] = {edge: {"delay": delay, "slew": 0.5 * delay} for edge in ("rise", "fall")}
        return found

    return measure


def bump(share, point):
    """The drop below the plane at point that misses interpolation by share of the allowed half bound."""
    flat = plane(*point)
    half = refine.MARGIN * refine.BOUND_SHARE
    return share * half * flat / (1 + share * half)


def test_centre_just_past_the_bound_splits_both_intervals():
    # Its sides pass, so neither interval is to blame more than the other
    centre = (0.2, 0.02)
    index = refine.refine(measured({centre: bump(1.01, centre)}), SLEWS, LOADS, WHERE)
    print(f"slews {index.slews}, loads {index.loads}")
    assert index.slews == [0.1, 0.2, 0.3, 0.5]
    assert index.loads == [0.01, 0.02, 0.03]
    assert not index.misses


def test_centre_just_inside_the_bound_splits_none():
    centre = (0.2, 0.02)
    index = refine.refine(measured({centre: bump(0.99, centre)}), SLEWS, LOADS, WHERE)
    assert index.slews == SLEWS and index.loads == LOADS
    assert not index.misses


@pytest.mark.parametrize("side, slews, loads", [((0.2, 0.01), [0.1, 0.2, 0.3, 0.5], LOADS),
                                                ((0.1, 0.02), SLEWS, [0.01, 0.02, 0.03])])
def test_missed_side_splits_its_own_interval(side, slews, loads):
    centre = (0.2, 0.02)
    index = refine.refine(measured({centre: bump(1.5, centre), side: bump(2.5, side)}), SLEWS, LOADS, WHERE)
    print(f"side {side}: slews {index.slews}, loads {index.loads}")
    assert (index.slews, index.loads) == (slews, loads)


def test_slew_bound_has_its_own_floor():
    # Half of 2 ps is the bound where 2.5 % of the figure is smaller
    assert refine.allowed(0.01) == pytest.approx(0.001)
    assert refine.allowed(1.0) == pytest.approx(0.025)


@pytest.mark.parametrize("order", [0, 1])
def test_worse_of_two_intervals_takes_the_last_place(order):
    # The load axis is full already; both bumps are under twice the bound, so that the quarter of
    # the worse one left at each new centre passes
    loads = [0.01, 0.02, 0.03, 0.04]
    shares = (1.2, 1.8) if order == 0 else (1.8, 1.2)
    points = [(0.2, 0.015), (0.4, 0.015)]
    bumps = {point: bump(share, point) for point, share in zip(points, shares)}
    index = refine.refine(measured(bumps), SLEWS, loads, WHERE, most=4)
    worse = points[shares.index(1.8)][0]
    print(f"shares {shares}: slews {index.slews}")
    assert index.slews == sorted(SLEWS + [worse]) and index.loads == loads
    assert index.misses and {miss.slew for miss in index.misses} == {0.2, 0.4} - {worse}


def test_round_takes_half_the_room_worst_first():
    missed = {0.2: 1.5, 0.4: 3.0, 0.6: 2.0, 0.8: 1.1}
    assert refine.chosen(missed, 4) == [0.4, 0.6]
    assert refine.chosen(missed, 1) == [0.4]
    assert refine.chosen(missed, 0) == []


def test_table_at_the_cap_is_listed():
    # A bump that every new interval finds again, because it sits at every check point
    def measure(points):
        return {point: {"rise": {"delay": plane(*point) * (1 + 0.2 * math.sin(40 * point[0])), "slew": 0.1}}
                for point in points}

    index = refine.refine(measure, SLEWS, LOADS, WHERE, most=5)
    assert len(index.slews) == 5
    assert index.misses and all(miss.share > 1 for miss in index.misses)


def test_missing_point_fails_with_its_values():
    def measure(points):
        return {point: {"rise": {"delay": 1.0, "slew": 0.1}} for point in points[1:]}

    with pytest.raises(refine.RefineError, match=r"case arc A to Y: no figures at 0\.1 ns and 0\.01 pF"):
        refine.refine(measure, SLEWS, LOADS, WHERE)


def test_garbled_figure_fails_with_its_values():
    def measure(points):
        return {point: {"rise": {"delay": math.nan if point == (0.2, 0.02) else 1.0, "slew": 0.1}}
                for point in points}

    with pytest.raises(refine.RefineError, match=r"case arc A to Y: rise delay at 0\.2 ns and 0\.02 pF is nan"):
        refine.refine(measure, SLEWS, LOADS, WHERE)


def test_missing_edge_fails_with_its_values():
    def measure(points):
        return {point: {"rise": {"delay": 1.0}} for point in points}

    with pytest.raises(refine.RefineError, match="no rise slew at"):
        refine.refine(measure, SLEWS, LOADS, WHERE)


def test_fixed_loads_refine_slews_only():
    log = []
    middle = (0.2, 0.01)
    index = refine.refine(measured({middle: bump(2.0, middle)}, log), SLEWS, [0.01], WHERE, fixed_loads=True)
    assert index.loads == [0.01] and index.slews == [0.1, 0.2, 0.3, 0.5]
    assert all(load == 0.01 for points in log for _, load in points)


def test_points_are_simulated_once():
    log = []
    centre = (0.2, 0.02)
    refine.refine(measured({centre: bump(2.0, centre)}, log), SLEWS, LOADS, WHERE)
    points = [point for batch in log for point in batch]
    assert len(points) == len(set(points))

    # The index and the centres first, then the four sides of the missed centre
    assert len(log[0]) == 3 * 2 + 2 * 1
    assert sorted(log[1]) == [(0.1, 0.02), (0.2, 0.01), (0.2, 0.03), (0.3, 0.02)]


def test_inserted_values_keep_five_digits():
    assert refine.midpoint(0.0186, 0.0966) == 0.0576
    assert refine.midpoint(0.0186, 0.0576) == 0.0381
    assert refine.midpoint(0.001, 0.0024) == 0.0017


# Pending rows of tables that miss at the cap
def missing_results(share):
    miss = refine.Miss("rise", "slew", 0.0576, 0.0017, 0.0366, 0.0366 / (1 + 0.025 * share))
    return {"typ_1p20V_25C": {"fa_dml_inv_bu_1": {"misses": [(("A", "combinational", "Y"), miss)]}}}


def test_miss_without_a_pending_row_is_named(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nplan:cell:fa_buf_1  not drawn yet\n")
    rows = ch.unlisted_misses(missing_results(1.4), pending)
    print(rows)
    assert len(rows) == 1
    assert rows[0].startswith("plan:check:index:fa_dml_inv_bu_1/typ_1p20V_25C/A-Y/combinational rise slew at "
                              "0.0576 ns and 1.7 fF: table 36.6 ps")


def test_miss_with_a_pending_row_passes(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:check:index:fa_dml_inv_bu_1/typ_1p20V_25C/A-Y/combinational  misses at the cap\n")
    assert ch.unlisted_misses(missing_results(1.4), pending) == []


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no pending list"):
        ch.unlisted_misses(missing_results(1.4), tmp_path / "pending")


# Second simulation between index points
def test_interpolated_fall_matches_ngspice(tmp_path):
    # fa_dml_nand2_af_1, A to Y fall at typ, inside the kit's first load interval (1 to 23.4 fF) and
    # off every index value of the committed table
    slew, load = 0.25, 0.008
    cell = ch.describe("fa_dml_nand2_af_1")
    config = cfg.load_config(ch.CONFIG)
    corner = next(corner for corner in cfg.corners(config) if corner.name == "typ_1p20V_25C")
    timing = liberty.arc(liberty.read(ROOT / "lib" / "fileadder_typ_1p20V_25C.lib"), cell.name, "Y", "A")
    first, second, _ = liberty.table(timing.find("cell_fall"))
    assert slew not in first and load not in second
    table = {name: liberty.value_at(timing, kind, slew, load, "A to Y")
             for name, kind in (("delay", "cell_fall"), ("slew", "fall_transition"))}

    netlist = (ROOT / "build" / "extracted" / f"{cell.name}.spice").resolve()
    ports = ch.read_netlist(netlist, cell)
    _, _, _, runs = ch.sessions(cell, corner, cfg.biases(config)[cell.name])
    arcs = [(session, others, sense) for session, others, sense, _ in runs
            if session.kind == "arc" and session.pin == "A"]
    found = [ch.run_points(session, cell, ports, netlist, others, sense, [(slew, load)], tmp_path)
             for session, others, sense in arcs]
    simulated = ch.merged([(session, sense) for session, _, sense in arcs], found)[(slew, load)]["fall"]
    for name, value in table.items():
        bound = max(refine.BOUND_SHARE * simulated[name], refine.BOUND_FLOOR)
        print(f"A to Y fall {name} at {slew} ns and {load * 1000:g} fF: table {value * 1000:.2f} ps, "
              f"ngspice {simulated[name] * 1000:.2f} ps, bound {bound * 1000:.2f} ps")
        assert abs(value - simulated[name]) <= bound
