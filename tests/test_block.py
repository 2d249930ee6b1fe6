"""Block generator and precharge level tests"""

import pytest

from fileadder import block

CASES = block.ROOT / "tests" / "cases"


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
        block.build("rf4x4_cla4", tmp_path, CASES / "levels_no_inverter_pin.toml")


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
    assert set(counts) == {block.LATCH, block.DRIVER, block.NAND, block.INVERTER}
    assert counts[block.LATCH] == 16 and counts[block.DRIVER] == 32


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
    block.build("rf4x4_cla4", tmp_path)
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
