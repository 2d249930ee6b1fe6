"""Register-file-to-adder blocks"""

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from fileadder import ROOT
from fileadder import cells as cell_table
from fileadder import liberty

GENERATOR = "fileadder.block"
LEVELS = ROOT / "fileadder" / "levels.toml"
LIBERTY = ROOT / "build" / "lib" / "fileadder_typ_1p20V_25C.lib"
CONFIGURATION = ROOT / "signoff" / "central.toml"
PIN_LEVELS = ("high", "low", "any")
OUTPUT_LEVELS = ("high", "low", "static")
CLOCKS = ("CLK", "CLKB")

NAND = "fa_dml_nand2_af_1"
INVERTER = "fa_dml_inv_bu_1"
LATCH = "fa_latch_1"
DRIVER = "fa_rbldrv_1"
ANTENNA = "fa_antenna_1"

# Drives by load: a gate whose load reaches DRIVE_LOAD takes its second drive. Every output port
# carries PORT_LOAD, about a short route to the next block.
SECOND_DRIVE = {NAND: "fa_dml_nand2_af_2", INVERTER: "fa_dml_inv_bu_2"}
PORT_LOAD = 0.010
DRIVE_LOAD = 0.008

# Block B of the thesis, each carry and group signal as a sum of products
EQUATIONS = {
    "C1": (("G0",), ("P0", "C0")),
    "C2": (("G1",), ("G0", "P1"), ("C0", "P0", "P1")),
    "C3": (("G2",), ("G1", "P2"), ("G0", "P1", "P2"), ("C0", "P0", "P1", "P2")),
    "GOUT": (("G3",), ("G2", "P3"), ("G1", "P2", "P3"), ("G0", "P1", "P2", "P3")),
    "POUT": (("P0", "P1", "P2", "P3"),),
    "COUT": (("GOUT",), ("POUT", "C0")),
}


class BlockError(Exception):
    pass


# Equations
def evaluate(a, b, carry, bits=4, equations=None):
    """Every signal of Block A and Block B for operands a and b and carry in, as 0 or 1."""
    equations = equations or EQUATIONS
    values = {"C0": carry}
    for bit in range(bits):
        left, right = (a >> bit) & 1, (b >> bit) & 1
        values.update({f"P{bit}": left | right, f"G{bit}": left & right, f"X{bit}": left ^ right})
    for name, terms in equations.items():
        values[name] = int(any(all(values[literal] for literal in term) for term in terms))
    for bit in range(bits):
        values[f"S{bit}"] = values[f"X{bit}"] ^ values[f"C{bit}"]
    return values


# Precharge levels
def load_levels(path=LEVELS):
    """The precharge level table, checked entry by entry."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            table = tomllib.load(stream)
    except OSError as error:
        raise BlockError(f"{path}: cannot read the precharge levels ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
    for cell, entry in table.items():
        if entry.get("output") not in OUTPUT_LEVELS:
            raise BlockError(f"{path}: {cell} has output level {entry.get('output')!r}, "
                             f"not one of {', '.join(OUTPUT_LEVELS)}")
        for pin, level in entry.get("inputs", {}).items():
            if level not in PIN_LEVELS:
                raise BlockError(f"{path}: {cell} pin {pin} has level {level!r}, not one of {', '.join(PIN_LEVELS)}")
        for pin, clock in entry.get("clock", {}).items():
            if clock not in CLOCKS:
                raise BlockError(f"{path}: {cell} clock pin {pin} takes {clock!r}, not one of {', '.join(CLOCKS)}")
    return table


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    """A flat netlist of library cells, with the driver of every net."""

    name: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    drivers: dict = field(default_factory=dict)

    def port(self, net):
        self.inputs.append(net)
        self.drivers[net] = None

    def add(self, name, cell, pins):
        described = cell_table.get(cell)
        if set(pins) != set(described.inputs + described.outputs):
            raise BlockError(f"{name}: pins {' '.join(sorted(pins))} are not those of {cell}")
        self.instances.append(Instance(name, cell, pins))
        for pin in described.outputs:
            net = pins[pin]
            if net is None:
                continue
            # Three-state outputs share their net, which holds a static level
            if pin in described.three_state and self.drivers.get(net, "bus") == "bus":
                self.drivers[net] = "bus"
                continue
            if net in self.drivers:
                raise BlockError(f"net {net} has a second driver, {name}.{pin}")
            self.drivers[net] = (name, pin)
        return pins


def check_levels(netlist, levels):
    """Stop at the first pin whose driver does not hold the level that the pin needs in precharge."""
    cells = {instance.name: instance.cell for instance in netlist.instances}
    for instance in netlist.instances:
        entry = levels.get(instance.cell)
        if entry is None:
            raise BlockError(f"{instance.cell} has no entry in the precharge levels")
        clocks, needs = entry.get("clock", {}), entry.get("inputs", {})
        drawn = cell_table.CELLS.get(instance.cell)
        inputs = drawn.inputs if drawn else [*needs, *clocks]
        for pin in inputs:
            net = instance.pins[pin]
            where = f"net {net} into {instance.name}.{pin} ({instance.cell})"
            if pin in clocks:
                if net != clocks[pin]:
                    raise BlockError(f"{where}: the clock pin takes {clocks[pin]}")
                continue
            if pin not in needs:
                raise BlockError(f"{instance.cell} pin {pin} has no precharge level")
            if net not in netlist.drivers:
                raise BlockError(f"{where}: the net has no driver")
            driver = netlist.drivers[net]
            if driver is None:
                held, source = "static", "a port"
            elif driver == "bus":
                held, source = "static", "a bus of three-state drivers"
            else:
                held = levels[cells[driver[0]]]["output"]
                source = f"{driver[0]}.{driver[1]} ({cells[driver[0]]})"
            if needs[pin] != "any" and held != needs[pin]:
                raise BlockError(f"{where}: the pin needs a {needs[pin]} level in precharge, "
                                 f"but {source} holds a {held} one")


# Drives
def pin_capacitances(path):
    """Input capacitance in pF of every cell pin in a Liberty file, by (cell, pin)."""
    try:
        top = liberty.read(path)
    except liberty.LibertyError as error:
        raise BlockError(str(error)) from None
    found = {}
    for cell in top.all("cell"):
        for pin in cell.all("pin"):
            if pin.attributes.get("direction") != "input" or "capacitance" not in pin.attributes:
                continue
            try:
                found[cell.name, pin.name] = float(pin.attributes["capacitance"])
            except ValueError:
                raise BlockError(f"{path}: {cell.name} pin {pin.name} has capacitance "
                                 f"{pin.attributes['capacitance']!r}") from None
    return found


def assign_drives(netlist, capacitance, threshold=None, port_load=None):
    """Take each gate that has a second drive at that drive where its load reaches threshold.

    Gates are decided from the outputs back, so each load is summed over the drives already chosen
    downstream. Returns the load in pF of every gate, by instance name."""
    threshold = DRIVE_LOAD if threshold is None else threshold
    port_load = PORT_LOAD if port_load is None else port_load
    readers = {}
    for instance in netlist.instances:
        described = cell_table.get(instance.cell)
        for pin in described.inputs:
            readers.setdefault(instance.pins[pin], []).append((instance, pin))
    loads = {}

    def decide(instance, path=()):
        if instance.name in loads:
            return loads[instance.name]
        if instance.name in path:
            raise BlockError(f"{instance.name} is on a loop of gates: {' '.join(path)}")
        net = instance.pins["Y"]
        load = port_load if net in netlist.outputs else 0.0
        for reader, pin in readers.get(net, []):
            if reader.cell in SECOND_DRIVE:
                decide(reader, path + (instance.name,))
            if (reader.cell, pin) not in capacitance:
                raise BlockError(f"{instance.name}: the load on {net} can't be read, "
                                 f"because {reader.name}.{pin} ({reader.cell}) has no capacitance")
            load += capacitance[reader.cell, pin]
        loads[instance.name] = load
        if load >= threshold:
            instance.cell = SECOND_DRIVE[instance.cell]
        return load

    for instance in list(netlist.instances):
        if instance.cell in SECOND_DRIVE:
            decide(instance)
    return loads


def missing_cells(netlist, listed):
    """Listed cells without an instance, in the order listed."""
    used = {instance.cell for instance in netlist.instances}
    return [cell for cell in listed if cell not in used]


def generated_cells(path=CONFIGURATION):
    """Row cells of a configuration that the block generator places, leaving taps and fill to the flow."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            listed = tomllib.load(stream).get("library", {}).get("cells")
    except OSError as error:
        raise BlockError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
    if not listed:
        raise BlockError(f"{path}: no [library] cells")
    return [name for name in listed if cell_table.get(name).kind not in ("tap", "fill")]


# Gates
class Adder:
    """Block A and Block B from NAND2-A and INV-B cells, with shared products."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.count = {}
        self.nands = {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix] - 1}"

    def nand(self, left, right, out=None):
        key = tuple(sorted((left, right)))
        if key in self.nands and out is None:
            return self.nands[key]
        out = out or self.name("n_")
        self.netlist.add(self.name("nand"), NAND, {"A": left, "B": right, "CLK": "CLK", "Y": out})
        self.nands.setdefault(key, out)
        return out

    def inverter(self, net, out=None):
        out = out or self.name("b_")
        self.netlist.add(self.name("inv"), INVERTER, {"A": net, "CLK": "CLKB", "Y": out})
        return out

    def nand_of(self, nets, out=None):
        """!(n1 n2 ... nk) for k >= 2, as a balanced tree."""
        if len(nets) == 2:
            return self.nand(*nets, out=out)
        half = len(nets) // 2
        return self.nand(self.and_of(nets[:half]), self.and_of(nets[half:]), out=out)

    def and_of(self, nets):
        return nets[0] if len(nets) == 1 else self.inverter(self.nand_of(nets))


def build_adder(netlist, a, b, carry, outputs, bits=4):
    """Nets of the adder's signals; a, b are the operand nets, outputs maps S0.., COUT, GOUT, POUT to port nets."""
    gates = Adder(netlist)
    signals = {"C0": carry}
    negated = {}

    # Block A: P = a + b, G = a b, X = P !G
    for bit in range(bits):
        inverse_a = gates.nand(a[bit], a[bit], f"an{bit}")
        inverse_b = gates.nand(b[bit], b[bit], f"bn{bit}")
        signals[f"P{bit}"] = gates.nand(inverse_a, inverse_b, f"p{bit}")
        negated[f"G{bit}"] = gates.nand(a[bit], b[bit], f"gn{bit}")
        signals[f"G{bit}"] = gates.inverter(negated[f"G{bit}"], f"g{bit}")
        signals[f"X{bit}"] = gates.inverter(gates.nand(signals[f"P{bit}"], negated[f"G{bit}"]), f"x{bit}")

    # Block B: each sum of products as a NAND of its terms' NANDs
    for name, terms in EQUATIONS.items():
        out = outputs.get(name, name.lower())
        if len(terms) == 1 and len(terms[0]) == 1:
            raise BlockError(f"{name} is the single signal {terms[0][0]}, which needs no gate")
        if len(terms) == 1:
            negated[name] = gates.nand_of([signals[literal] for literal in terms[0]])
            signals[name] = gates.inverter(negated[name], out)
            continue
        inverted = []
        for term in terms:
            if len(term) == 1:
                literal = term[0]
                if literal not in negated:
                    negated[literal] = gates.inverter(signals[literal])
                inverted.append(negated[literal])
            else:
                inverted.append(gates.nand_of([signals[literal] for literal in term]))
        signals[name] = gates.nand_of(inverted, out)

    # Sums: S = X xor C, from four NANDs
    for bit in range(bits):
        x, c = signals[f"X{bit}"], signals[f"C{bit}"]
        middle = gates.nand(x, c)
        signals[f"S{bit}"] = gates.nand(gates.nand(x, middle), gates.nand(c, middle), outputs[f"S{bit}"])
    return signals


# The block
def bus(name, width):
    return [f"{name}[{index}]" for index in range(width)]


def rf4x4_cla4(words=4, bits=4):
    """Netlist of the latch-array register file with two read ports feeding the adder."""
    netlist = Netlist("rf4x4_cla4")
    write_data, write, write_bar = bus("WBL", bits), bus("WWL", words), bus("WWLB", words)
    ports = {"A": (bus("RWLA", words), bus("RWLAB", words)), "B": (bus("RWLB", words), bus("RWLBB", words))}
    for net in write_data + write + write_bar + [net for pair in ports.values() for wires in pair for net in wires]:
        netlist.port(net)
    for net in ("CIN", "CLK", "CLKB"):
        netlist.port(net)
    netlist.outputs = bus("S", bits) + ["COUT", "GOUT", "POUT"]

    # Bit cells, read through QN so that each bitline carries the stored bit
    for word in range(words):
        for bit in range(bits):
            netlist.add(f"latch_w{word}_b{bit}", LATCH, {"D": write_data[bit], "WWL": write[word],
                                                          "WWLB": write_bar[word], "Q": None,
                                                          "QN": f"qn_w{word}_b{bit}"})

    # Read drivers onto one bitline a port and bit
    bitlines = {}
    for port, (select, select_bar) in ports.items():
        bitlines[port] = [f"rbl{port.lower()}{bit}" for bit in range(bits)]
        for word in range(words):
            for bit in range(bits):
                netlist.add(f"read{port.lower()}_w{word}_b{bit}", DRIVER,
                            {"A": f"qn_w{word}_b{bit}", "RWL": select[word], "RWLB": select_bar[word],
                             "Z": bitlines[port][bit]})

    outputs = {f"S{bit}": net for bit, net in enumerate(bus("S", bits))}
    outputs.update(COUT="COUT", GOUT="GOUT", POUT="POUT")
    build_adder(netlist, bitlines["A"], bitlines["B"], "CIN", outputs, bits)

    # One antenna diode on each clock net, which the flow moves to the net's far end
    for net in CLOCKS:
        netlist.add(f"antenna_{net.lower()}", ANTENNA, {"A": net})
    return netlist


BLOCKS = {"rf4x4_cla4": rf4x4_cla4}


# Views
def verilog(netlist):
    """Structural Verilog: instances of library cells only."""
    scalars, buses = [], {}
    for net in netlist.inputs + netlist.outputs:
        base, _, index = net.partition("[")
        if index:
            buses.setdefault(base, []).append(int(index.rstrip("]")))
        else:
            scalars.append(net)
    names = list(dict.fromkeys(net.partition("[")[0] for net in netlist.inputs + netlist.outputs))
    lines = [f"// {netlist.name}: written by {GENERATOR} from its Block A and Block B equations",
             f"module {netlist.name} ({', '.join(names)});"]
    for direction, nets in (("input", netlist.inputs), ("output", netlist.outputs)):
        for name in dict.fromkeys(net.partition("[")[0] for net in nets):
            width = f"[{max(buses[name])}:0] " if name in buses else ""
            lines.append(f"  {direction} {width}{name};")
    ports = set(netlist.inputs + netlist.outputs)
    wires = sorted({net for instance in netlist.instances for net in instance.pins.values()
                    if net is not None and net not in ports})
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    for instance in netlist.instances:
        connections = ", ".join(f".{pin}({net if net is not None else ''})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def spice(netlist):
    """The block's subcircuit from the cells' schematics; an open output gets a net of its own."""
    ports = netlist.inputs + netlist.outputs + ["VDD", "VSS"]
    lines = [f"* {netlist.name}: written by {GENERATOR}; the cells are the subcircuits of spice/",
             f".subckt {netlist.name} {' '.join(ports)}"]
    for instance in netlist.instances:
        described = cell_table.get(instance.cell)
        nets = [instance.pins[pin] if instance.pins[pin] is not None else f"{instance.name}_{pin.lower()}"
                for pin in described.inputs + described.outputs]
        lines.append(f"X{instance.name} {' '.join(nets)} VDD VSS {instance.cell}")
    lines += [f".ends {netlist.name}", ""]
    return "\n".join(lines)


def build(name, out, levels_path=LEVELS, liberty_path=LIBERTY, configuration=CONFIGURATION):
    if name not in BLOCKS:
        raise BlockError(f"no block named {name}; the blocks are {', '.join(BLOCKS)}")
    netlist = BLOCKS[name]()
    loads = assign_drives(netlist, pin_capacitances(liberty_path))
    check_levels(netlist, load_levels(levels_path))
    missing = missing_cells(netlist, generated_cells(configuration))
    if missing:
        raise BlockError(f"{name} has no instance of {', '.join(missing)}, which {configuration} lists")
    folder = Path(out) / "block"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.v").write_text(verilog(netlist))
    (folder / f"{name}.spice").write_text(spice(netlist))
    counts = {}
    for instance in netlist.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    print(f"block: {name}, " + ", ".join(f"{count} {cell}" for cell, count in counts.items()))
    second = [instance for instance in netlist.instances if instance.name in loads and instance.cell in
              SECOND_DRIVE.values()]
    for instance in second:
        print(f"block: {instance.name} drives {instance.pins['Y']} with {loads[instance.name] * 1000:.1f} fF, "
              f"so takes {instance.cell}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.block")
    parser.add_argument("block", help="block name")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--levels", default=str(LEVELS))
    parser.add_argument("--liberty", default=str(LIBERTY), help="typical Liberty file, for the pin capacitances")
    parser.add_argument("--config", default=str(CONFIGURATION), help="configuration whose row cells the block must use")
    args = parser.parse_args(argv)
    try:
        build(args.block, args.out, args.levels, args.liberty, args.config)
    except (BlockError, cell_table.CellError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
