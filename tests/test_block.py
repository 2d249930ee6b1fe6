"""Block generator and precharge level tests"""

import pytest

from fileadder import block

CASES = block.ROOT / "tests" / "cases"
LIBERTY = block.ROOT / "lib" / "fileadder_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def levels():
    return block.load_levels()


def chain(*stages):
    """A netlist of gates in a row from port IN, each stage a cell name."""
    netlist = block.Netlist("case")
    for net in ("IN", "CLK", "CLKB"):
        netlist.port(net)
    net = "IN"
    for index, cell in enumerate(stages):
        out = f"y{index}"
        if cell == block.NAND:
            netlist.add(f"nand{index}", cell, {"A": net, "B": net, "CLK": "CLK", "Y": out})
        elif cell == block.INVERTER:
            netlist.add(f"inv{index}", cell, {"A": net, "CLK": "CLKB", "Y": out})
        elif cell == block.LATCH:
            netlist.add(f"latch{index}", cell, {"D": net, "WWL": "CLK", "WWLB": "CLKB", "Q": None, "QN": out})
        else:
            netlist.add(f"read{index}", cell, {"A": net, "RWL": "CLK", "RWLB": "CLKB", "Z": out})
        net = out
    return netlist


# Typing rules
def test_nand_inverter_nand_is_accepted(levels):
    print("NAND2-A, INV-B, NAND2-A from a port")
    block.check_levels(chain(block.NAND, block.INVERTER, block.NAND), levels)


@pytest.mark.parametrize("stages, net, source", [
    ((block.INVERTER,), "IN", "a port"),
    ((block.LATCH, block.INVERTER), "y0", "latch0.QN"),
    ((block.LATCH, block.DRIVER, block.INVERTER), "y1", "three-state"),
    ((block.NAND, block.INVERTER, block.INVERTER), "y1", "inv1.Y"),
])
def test_unheaded_inverter_refuses_what_is_not_type_a(levels, stages, net, source):
    print(f"{' into '.join(stages)}: expecting net {net} from {source} refused")
    with pytest.raises(block.BlockError, match=rf"net {net} into .*needs a high level.*{source}"):
        block.check_levels(chain(*stages), levels)


def test_clock_pin_takes_its_own_clock(levels):
    netlist = chain(block.NAND)
    netlist.instances[0].pins["CLK"] = "CLKB"
    print("NAND2-A clocked by CLKB: expecting a refusal")
    with pytest.raises(block.BlockError, match="the clock pin takes CLK"):
        block.check_levels(netlist, levels)


# Release-2 pins, on cells that are not drawn yet
def dmpl(levels, cell, pins):
    netlist = block.Netlist("case")
    for net in ("IN", "CLK", "CLKB"):
        netlist.port(net)
    netlist.instances.append(block.Instance("high_source", block.NAND, {"A": "IN", "B": "IN", "CLK": "CLK",
                                                                       "Y": "high"}))
    netlist.instances.append(block.Instance("low_source", block.INVERTER, {"A": "high", "CLK": "CLKB",
                                                                          "Y": "low"}))
    netlist.drivers.update(high=("high_source", "Y"), low=("low_source", "Y"))
    netlist.instances.append(block.Instance("gate", cell, pins))
    block.check_levels(netlist, levels)


def test_dmpl_nand2_b_takes_its_levels(levels):
    print("DMPL NAND2-B with A and B from type A and BN from type B")
    dmpl(levels, "fa_dmpl_nand2_b_1", {"A": "high", "B": "high", "BN": "low", "CLK": "CLKB", "Y": "out"})


@pytest.mark.parametrize("cell, pins, net", [
    ("fa_dmpl_nand2_b_1", {"A": "high", "B": "high", "BN": "high", "CLK": "CLKB", "Y": "out"}, "BN"),
    ("fa_dmpl_nand2_b_1", {"A": "IN", "B": "high", "BN": "low", "CLK": "CLKB", "Y": "out"}, "A"),
    ("fa_dmpl_xor2_au_1", {"A": "high", "AN": "high", "B": "low", "CLK": "CLK", "Y": "out"}, "AN"),
    ("fa_dmpl_xor2_au_1", {"A": "high", "AN": "low", "B": "IN", "CLK": "CLK", "Y": "out"}, "B"),
])
def test_dmpl_pins_refuse_the_wrong_level(levels, cell, pins, net):
    print(f"{cell} with {net} from {pins[net]}: expecting a refusal")
    with pytest.raises(block.BlockError, match=rf"net {pins[net]} into gate\.{net} "):
        dmpl(levels, cell, pins)


# Level table
@pytest.mark.parametrize("name, message", [
    ("levels_garbled.toml", "pin A has level 'sideways'"),
    ("levels_bad_output.toml", "output level 'middle'"),
    ("levels_not_toml.toml", "levels_not_toml.toml"),
])
def test_garbled_level_table_fails(name, message):
    print(f"reading tests/cases/{name}, expecting a failure")
    with pytest.raises(block.BlockError, match=message):
        block.load_levels(CASES / name)


def test_missing_pin_level_stops_the_generator(tmp_path):
    print("building rf4x4_cla4 with no level for the inverter's A pin")
    with pytest.raises(block.BlockError, match="fa_dml_inv_bu_1 pin A has no precharge level"):
        block.build("rf4x4_cla4", tmp_path, CASES / "levels_no_inverter_pin.toml", LIBERTY)


def test_missing_level_file_fails(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read the precharge levels"):
        block.load_levels(tmp_path / "absent.toml")


# The block
@pytest.fixture(scope="module")
def netlist():
    return block.rf4x4_cla4()


def test_block_uses_only_library_cells(netlist):
    counts = {}
    for instance in netlist.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    print("cells", counts)
    assert set(counts) == {block.LATCH, block.DRIVER, block.NAND, block.INVERTER, block.ANTENNA}
    assert counts[block.LATCH] == 16 and counts[block.DRIVER] == 32


def test_each_clock_net_has_one_diode(netlist):
    diodes = sorted(instance.pins["A"] for instance in netlist.instances if instance.cell == block.ANTENNA)
    print("diodes on", diodes)
    assert diodes == ["CLK", "CLKB"]


def test_static_signals_feed_only_footed_gates(netlist):
    static = {net for net, driver in netlist.drivers.items() if driver in (None, "bus")}
    readers = {instance.cell for instance in netlist.instances for pin, net in instance.pins.items()
               if net in static - {"CLK", "CLKB"} and instance.cell in (block.NAND, block.INVERTER)}
    print("gates that read ports and bitlines:", readers)
    assert readers == {block.NAND}


def test_adder_netlist_adds(netlist):
    # Static-mode logic of the adder gates, from the bitlines
    gates = [instance for instance in netlist.instances if instance.cell in (block.NAND, block.INVERTER)]
    mismatches = 0
    for a in range(16):
        for b in range(16):
            for carry in range(2):
                values = {"CIN": carry, **{f"rbla{bit}": (a >> bit) & 1 for bit in range(4)},
                          **{f"rblb{bit}": (b >> bit) & 1 for bit in range(4)}}
                for gate in gates:
                    inputs = [values[gate.pins[pin]] for pin in ("A", "B") if pin in gate.pins]
                    values[gate.pins["Y"]] = 1 - min(inputs)
                total = a + b + carry
                got = (sum(values[f"S[{bit}]"] << bit for bit in range(4)), values["COUT"], values["GOUT"],
                       values["POUT"])
                mismatches += got != (total % 16, total >> 4, int(a + b > 15), int(a | b == 15))
    print("512 additions,", mismatches, "mismatches")
    assert mismatches == 0


def test_views_name_their_generator(tmp_path):
    block.build("rf4x4_cla4", tmp_path, liberty_path=LIBERTY)
    for suffix in ("v", "spice"):
        first = (tmp_path / "block" / f"rf4x4_cla4.{suffix}").read_text().splitlines()[0]
        print(first)
        assert "written by fileadder.block" in first


def test_unknown_block_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no block named rf9"):
        block.build("rf9", tmp_path)


def test_single_signal_equation_is_refused(monkeypatch):
    monkeypatch.setitem(block.EQUATIONS, "C1", (("G0",),))
    print("C1 = G0 alone: expecting a refusal")
    with pytest.raises(block.BlockError, match="C1 is the single signal G0"):
        block.rf4x4_cla4()


# Drives by load
NAND_2, INVERTER_2 = block.SECOND_DRIVE[block.NAND], block.SECOND_DRIVE[block.INVERTER]
CAPACITANCE = {(cell, pin): value for cell in (block.NAND, NAND_2) for pin, value in (("A", 0.002), ("B", 0.002))}
CAPACITANCE.update({(block.INVERTER, "A"): 0.003, (INVERTER_2, "A"): 0.004})


def fanout(readers, order=(0, 1)):
    """Two NAND2-A gates from port IN, the first driving readers[0] inverters, the second readers[1]."""
    netlist = block.Netlist("case")
    for net in ("IN", "CLK", "CLKB"):
        netlist.port(net)
    gates = []
    for index in order:
        gates.append(("nand", index, {"A": "IN", "B": "IN", "CLK": "CLK", "Y": f"y{index}"}))
        gates += [("inv", f"{index}_{count}", {"A": f"y{index}", "CLK": "CLKB", "Y": f"z{index}_{count}"})
                  for count in range(readers[index])]
    for kind, name, pins in gates:
        netlist.add(f"{kind}{name}", block.NAND if kind == "nand" else block.INVERTER, pins)
    return netlist


def cells_of(netlist):
    return {instance.name: instance.cell for instance in netlist.instances}


@pytest.mark.parametrize("port_load, expected", [(0.008, INVERTER_2), (0.008 - 1e-6, block.INVERTER)])
def test_drive_threshold_is_inclusive(port_load, expected):
    netlist = chain(block.NAND, block.INVERTER)
    netlist.outputs = ["y1"]
    loads = block.assign_drives(netlist, CAPACITANCE, threshold=0.008, port_load=port_load)
    print(f"INV-B on a port of {port_load * 1000:.3f} fF against 8 fF: {cells_of(netlist)['inv1']}")
    assert cells_of(netlist)["inv1"] == expected
    assert loads["nand0"] == pytest.approx(CAPACITANCE[expected, "A"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_loads_take_their_drives_in_either_order(order):
    netlist = fanout((3, 1), order)
    loads = block.assign_drives(netlist, CAPACITANCE, threshold=0.005)
    print(f"order {order}: loads {loads['nand0'] * 1000:.1f} and {loads['nand1'] * 1000:.1f} fF")
    assert cells_of(netlist)["nand0"] == NAND_2 and cells_of(netlist)["nand1"] == block.NAND
    assert loads["nand0"] == pytest.approx(0.009) and loads["nand1"] == pytest.approx(0.003)


def test_loads_follow_the_drives_chosen_downstream():
    netlist = chain(block.NAND, block.INVERTER)
    netlist.outputs = ["y1"]
    loads = block.assign_drives(netlist, CAPACITANCE, threshold=0.005, port_load=0.010)
    print("INV-B on a 10 fF port takes _2, so the NAND2-A before it sees the _2 pin")
    assert loads["nand0"] == pytest.approx(CAPACITANCE[INVERTER_2, "A"])


def test_unreadable_load_names_the_gate():
    netlist = chain(block.NAND, block.INVERTER)
    missing = {key: value for key, value in CAPACITANCE.items() if key[0] != block.INVERTER}
    print("no capacitance for INV-B pin A: expecting nand0 named")
    with pytest.raises(block.BlockError, match=r"nand0: the load on y0 can't be read, because inv1\.A"):
        block.assign_drives(netlist, missing)


@pytest.mark.parametrize("text, message", [
    ("library (x) { cell (c) { pin (A) { direction : input; capacitance : wide; } } }", "capacitance 'wide'"),
    ("library (x) { cell (c) { pin (A) {", "liberty"),
])
def test_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.pin_capacitances(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no such Liberty file"):
        block.pin_capacitances(tmp_path / "absent.lib")


def test_block_takes_the_second_drive_at_its_ports():
    netlist = block.rf4x4_cla4()
    loads = block.assign_drives(netlist, block.pin_capacitances(LIBERTY))
    second = {instance.pins["Y"] for instance in netlist.instances if instance.cell in (NAND_2, INVERTER_2)}
    largest = max(load for name, load in loads.items() if cells_of(netlist)[name] in (block.NAND, block.INVERTER))
    print(f"second drive on {sorted(second)}; largest load left at _1 {largest * 1000:.2f} fF")
    assert second == set(netlist.outputs)
    assert largest < block.DRIVE_LOAD


def test_block_without_a_listed_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(block, "DRIVE_LOAD", 1.0)
    print("every gate at _1: expecting the _2 cells named")
    with pytest.raises(block.BlockError, match=f"no instance of {NAND_2}, {INVERTER_2}"):
        block.build("rf4x4_cla4", tmp_path, liberty_path=LIBERTY)
