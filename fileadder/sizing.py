"""DC sizing study"""

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT, margins, ngspice
from fileadder import cells as cell_table

VDD = 1.2
PROCESS = "tt"
TEMP = 25
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

# Sweep step and width grid stay fixed, because near the best width the pick moves with the step
STEP = 0.001
GRID = 0.01
NARROWEST = 0.15
WIDEST = 1.50
TOLERANCE = 0.005
WIDEST_FINGER = cell_table.WIDEST_FINGER
NEAR = 4

# Slices keep each deck small, so that the sweeps run in parallel at one thread each
SLICE = 20
JOBS = 4

# Precharge search on the chain bench's edges and thresholds
PRECHARGE_STEP = 0.15
FINGERS = 2
STAGES = 8

# Run a 3 ns clock with the input 0.5 ns into evaluate, not the bench's 10 ns and 1 ns, because the
# search's run time grows with the simulated time and every node settles well within each phase
PERIOD = 3.0
LEAD = 0.5
SLEW = 0.0966
RAMP = SLEW / 0.6
TIME_STEP = 1.0
CHAINS = 12

# Wire capacitance on every stage node, between the kit chain's extracted 0.93 and 1.16 fF a node
WIRE = 1.0

# Cycles less than this many ps above the least are a tie, so the pick does not turn on solver noise
RESOLUTION = 0.1

OUT = "doc/sizing.md"
WORK = "build/sizing"
CURVES = "curves.txt"
MODEL = {"p": cell_table.PMOS, "n": cell_table.NMOS}
PRINTING = threading.Lock()


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Function:
    """One gate function, its CMOS networks as (drain, gate, source) devices and its DML cell.

    A type A cell has its precharge PMOS beside the pull-up network, a type B cell its precharge NMOS
    beside the pull-down network. footed means a clocked device in series with the opposite network
    (a footer in type A, a header in type B)."""

    name: str
    cell: str
    kind: str
    footed: bool
    inputs: tuple
    idle: str
    pull_up: tuple
    pull_down: tuple
    neighbour: str

    @property
    def beside(self):
        return "p" if self.kind == "A" else "n"

    @property
    def opposite(self):
        return "n" if self.kind == "A" else "p"

    @property
    def clock_hold(self):
        return "vdd" if self.kind == "A" else "0"

    @property
    def wide_cell(self):
        return self.cell[:-1] + "2"


FUNCTIONS = (
    Function(name="inv", cell="fa_dml_inv_bu_1", kind="B", footed=False, inputs=("A",), idle="0",
             pull_up=(("Y", "A", "VDD"),), pull_down=(("Y", "A", "VSS"),), neighbour="sg13g2_inv_1"),
    Function(name="nand2", cell="fa_dml_nand2_af_1", kind="A", footed=True, inputs=("A", "B"), idle="vdd",
             pull_up=(("Y", "A", "VDD"), ("Y", "B", "VDD")),
             pull_down=(("Y", "A", "n1"), ("n1", "B", "VSS")), neighbour="sg13g2_nand2_1"),
)


@dataclass(frozen=True)
class Gate:
    """A subcircuit to sweep: one transfer curve per data input, the others idle and CLK held."""

    name: str
    ports: tuple
    devices: tuple
    inputs: tuple
    idle: str
    levels: tuple = ()

    def lines(self):
        body = [f".subckt {self.name} {' '.join(self.ports)}"]
        for index, (kind, drain, gate, source, width) in enumerate(self.devices):
            bulk = "VDD" if kind == "p" else "VSS"
            body.append(f"X{kind.upper()}{index} {drain} {gate} {source} {bulk} {MODEL[kind]} "
                        f"w={width:.3f}u l=0.13u ng=1")
        body.append(f".ends {self.name}")
        return body

    def node(self, pin):
        return f"y_{self.name}_{pin}".lower()


@dataclass(frozen=True)
class Curve:
    vil: float
    vih: float
    vol: float
    voh: float

    @property
    def nml(self):
        return self.vil - self.vol

    @property
    def nmh(self):
        return self.voh - self.vih

    @property
    def smaller(self):
        return min(self.nml, self.nmh)


# Widths
def grid():
    count = round((WIDEST - NARROWEST) / GRID)
    return [round(NARROWEST + index * GRID, 2) for index in range(count + 1)]


def label(width):
    return f"w{round(width * 1000)}"


def cmos_gate(function, name, widths):
    devices = [("p", *device, widths["p"]) for device in function.pull_up]
    devices += [("n", *device, widths["n"]) for device in function.pull_down]
    return Gate(name, function.inputs + ("Y", "VDD", "VSS"), tuple(devices), function.inputs, function.idle)


def precharge_fingers(width):
    """The fingers that fileadder.cells draws for a precharge device of this width."""
    if width > FINGERS * WIDEST_FINGER + 1e-9:
        raise SizingError(f"precharge width {width:g} um is past {FINGERS} fingers of {WIDEST_FINGER:g} um")
    try:
        return cell_table.fingers(width)
    except cell_table.CellError as error:
        raise SizingError(f"precharge width {width:g} um: {error}") from None


def search_fingers(width):
    """Fingers of a width on the precharge search's grid; any other width is refused."""
    steps = width / PRECHARGE_STEP
    if steps < 1 - 1e-9 or abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"precharge width {width:g} um is off the {PRECHARGE_STEP:g} um grid")
    return precharge_fingers(width)


def dml_gate(function, name, widths, precharge, clocked):
    """The DML gate drawn from the function table, its precharge device in fingers as a cell draws it."""
    pull_up = [("p", *device, widths["p"]) for device in function.pull_up]
    pull_down = [("n", *device, widths["n"]) for device in function.pull_down]
    if function.footed and function.kind == "A":
        pull_down = [(kind, drain, gate, "foot" if source == "VSS" else source, width)
                     for kind, drain, gate, source, width in pull_down]
        pull_down.append(("n", "foot", "CLK", "VSS", clocked))
    elif function.footed:
        pull_up = [(kind, drain, gate, "head" if source == "VDD" else source, width)
                   for kind, drain, gate, source, width in pull_up]
        pull_up.append(("p", "head", "CLK", "VDD", clocked))
    rail = "VDD" if function.kind == "A" else "VSS"
    prechargers = [(function.beside, "Y", "CLK", rail, finger) for finger in precharge_fingers(precharge)]
    devices = pull_up + pull_down + prechargers
    return Gate(name, function.inputs + ("CLK", "Y", "VDD", "VSS"), tuple(devices), function.inputs,
                function.idle, (("CLK", function.clock_hold),))


def drawn_gate(function, name=None):
    """A cell of this function, the _1 drive unless named, exactly as fileadder.cells draws it."""
    cell = cell_table.get(name or function.cell)
    devices = tuple((model_kind(model), drain, gate, source, width)
                    for _, model, drain, gate, source, _, width in cell.transistors())
    data = tuple(pin for pin in cell.inputs if pin != "CLK")
    if data != function.inputs:
        raise SizingError(f"{cell.name}: inputs {' '.join(data)} differ from {' '.join(function.inputs)}")
    return Gate(cell.name, cell.ports, devices, data, function.idle, (("CLK", cell.clock_hold),))


def model_kind(model):
    return "p" if model == cell_table.PMOS else "n"


def drawn_widths(function):
    """Beside and opposite data-input widths of the release-1 cell; each network must be one width."""
    gate = drawn_gate(function)
    found = {}
    for kind in ("p", "n"):
        widths = {width for device_kind, _, pin, _, width in gate.devices
                  if device_kind == kind and pin in function.inputs}
        if len(widths) != 1:
            raise SizingError(f"{function.cell}: its {kind.upper()}MOS inputs are not one width "
                              f"({', '.join(f'{width:g}' for width in sorted(widths))} um)")
        found[kind] = widths.pop()
    if found[function.beside] != NARROWEST:
        raise SizingError(f"{function.cell}: the network beside the precharge device is "
                          f"{found[function.beside]:g} um, not {NARROWEST:g} um")
    return found


def kit_width(function, path=None):
    """Width of the kit cell's devices of the kind that forms the opposite network."""
    path = Path(path) if path else ngspice.kit_root() / KIT_NETLIST
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the kit's netlist ({error.strerror})") from None
    block = re.search(rf"^\.SUBCKT\s+{function.neighbour}\s.*?^\.ENDS", text, re.M | re.S | re.I)
    if not block:
        raise SizingError(f"{path}: no subcircuit {function.neighbour}")
    model = MODEL[function.opposite]
    widths = set()
    for line in block.group(0).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1].upper() in "MX" and words[5] == model:
            width = re.search(r"\bw=([\d.]+)([un]?)", line, re.I)
            if not width:
                raise SizingError(f"{path}: {function.neighbour} {words[0]} has no width")
            scale = {"u": 1.0, "n": 1e-3, "": 1e6}[width.group(2).lower()]
            widths.add(round(float(width.group(1)) * scale, 3))
    if len(widths) != 1:
        raise SizingError(f"{path}: {function.neighbour} has {len(widths)} {model} widths, expected one")
    return widths.pop()


def second_drive(function, best, kit):
    """Widths of the _2 drive: the study's opposite network scaled until it reaches kit, the beside one narrowest."""
    opposite = min(kit, WIDEST_FINGER)
    factor = opposite / best
    return {function.opposite: opposite, function.beside: NARROWEST}, factor


def second_failures(function, precharge):
    """Messages where the drawn _2 cell's beside network or summed precharge width differs from the study."""
    cell = cell_table.get(function.wide_cell)
    beside, fingers = set(), []
    for _, model, _, gate, _, _, width in cell.transistors():
        if model_kind(model) != function.beside:
            continue
        if gate == "CLK":
            fingers.append(width)
        elif gate in function.inputs:
            beside.add(width)
    failures = []
    if beside != {NARROWEST}:
        drawn = ", ".join(f"{width:g}" for width in sorted(beside)) or "no"
        failures.append(f"{cell.name}: the network beside the precharge device is {drawn} um, "
                        f"not {NARROWEST:g} um")
    if abs(sum(fingers) - precharge) > 1e-6:
        count = f"{len(fingers)} finger" + ("" if len(fingers) == 1 else "s")
        failures.append(f"{cell.name}: the precharge device is {sum(fingers):g} um in {count}, "
                        f"not the {precharge:g} um that the chain search chose")
    return failures


# Decks
def deck(title, gates, step=STEP):
    lines = [f"* sizing: {title}",
             f".lib {ngspice.kit_root() / MODELS} mos_{PROCESS}",
             f".temp {TEMP}",
             f"Vdd vdd 0 {VDD}",
             "Vsweep sweep 0 0"]
    for gate in gates:
        lines += gate.lines()

    # Place one instance per swept input
    nodes = []
    for gate in gates:
        for pin in gate.inputs:
            levels = {other: gate.idle for other in gate.inputs}
            levels.update(dict(gate.levels), VDD="vdd", VSS="0", Y=gate.node(pin))
            levels[pin] = "sweep"
            missing = [port for port in gate.ports if port not in levels]
            if missing:
                raise SizingError(f"{gate.name}: port {' '.join(missing)} is neither an input, CLK nor a rail")
            lines.append(f"X{gate.name}_{pin} {' '.join(levels[port] for port in gate.ports)} {gate.name}")
            nodes.append(gate.node(pin))

    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vsweep 0 {VDD} {step:g}",
              f"wrdata {CURVES} " + " ".join(f"v({node})" for node in nodes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, nodes, name, step=STEP):
    """Output of every node against the swept input; anything missing or garbled fails with name."""
    path = Path(path)
    try:
        rows = path.read_text().splitlines()
    except OSError:
        raise SizingError(f"{name}: no sweep output at {path}") from None
    if not rows:
        raise SizingError(f"{name}: the sweep output {path} is empty")
    header = rows[0].split()
    columns = {vector: index for index, vector in enumerate(header)}
    missing = [node for node in nodes if f"v({node})" not in columns]
    if not header or header[0] != "v-sweep" or missing:
        raise SizingError(f"{name}: the sweep output {path} lacks "
                          f"{', '.join(missing) if missing else 'the v-sweep column'}")

    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            numbers = [float(word) for word in row.split()]
        except ValueError:
            numbers = []
        if len(numbers) != len(header) or not all(math.isfinite(value) for value in numbers):
            raise SizingError(f"{name}: {path}:{number} is not {len(header)} numbers")
        values.append(numbers)

    # Check the sweep from rail to rail at the fixed step
    points = round(VDD / step) + 1
    sweep = [row[0] for row in values]
    if len(sweep) != points or abs(sweep[0]) > step / 10 or abs(sweep[-1] - VDD) > step / 10:
        raise SizingError(f"{name}: the sweep output {path} holds {len(sweep)} points, "
                          f"not {points} from 0 to {VDD} V")
    return sweep, {node: [row[columns[f"v({node})"]] for row in values] for node in nodes}


def report(text):
    with PRINTING:
        sys.stdout.write(f"sizing: {text}\n")
        sys.stdout.flush()


def run(title, gates, folder, name, step=STEP):
    report(f"{name}: {title}")
    try:
        ngspice.simulate(deck(title, gates, step), folder, f"sizing {name}")
    except ngspice.SpiceError as error:
        raise SizingError(str(error)) from None
    nodes = [gate.node(pin) for gate in gates for pin in gate.inputs]
    return read_sweep(folder / CURVES, nodes, name, step)


# Margins
def transfer(sweep, outputs, name):
    """VIL and VIH at slope -1, VOH and VOL at the input's low and high rails."""
    try:
        vil, vih = margins.unity_gain_points(sweep, outputs)
    except margins.MarginError as error:
        raise SizingError(f"{name}: {error}") from None
    return Curve(vil, vih, outputs[-1], outputs[0])


def gate_curves(gate, sweep, outputs, name):
    return {pin: transfer(sweep, outputs[gate.node(pin)], f"{name}, {gate.name} input {pin}")
            for pin in gate.inputs}


def smaller(curves):
    return min(curve.smaller for curve in curves.values())


def pick(found):
    """The width of the largest smaller margin; on a tie the narrower width."""
    if not found:
        raise SizingError("no width to pick from")
    return max(found, key=lambda width: (found[width], -width))


def shortfall_failure(cell, width, margin, best, best_margin):
    """A message where a drawn width's margin is more than TOLERANCE below the best, else None."""
    if best_margin - margin > TOLERANCE:
        return (f"{cell}: drawn width {width:.2f} um gives a CMOS smaller margin of {1000 * margin:.1f} mV, "
                f"{1000 * (best_margin - margin):.1f} mV below the best {1000 * best_margin:.1f} mV "
                f"at {best:.2f} um (tolerance {1000 * TOLERANCE:g} mV)")
    return None


# Chains
@dataclass(frozen=True)
class Chain:
    """Eight stages of alternate NAND2-A and INV-B gates and a NAND2-A load, each stage output with its wire."""

    name: str
    widths: tuple
    nand: Gate
    inverter: Gate

    @property
    def label(self):
        return describe(self.widths)

    def node(self, stage):
        return f"{self.name}_{stage}" if stage else "chain_in"

    def lines(self):
        body = self.nand.lines() + self.inverter.lines()
        for stage in range(1, STAGES + 2):
            gate, clock = (self.nand, "clk") if stage % 2 else (self.inverter, "clkb")
            levels = {"A": self.node(stage - 1), "B": "vdd", "CLK": clock, "Y": self.node(stage),
                      "VDD": "vdd", "VSS": "0"}
            body.append(f"X{self.node(stage)} {' '.join(levels[port] for port in gate.ports)} {gate.name}")
            body.append(f"C{self.node(stage)} {self.node(stage)} 0 {WIRE:g}f")
        return body

    def measures(self):
        """The evaluate delay of all eight stages and each stage's precharge time, in s."""
        middle, start = VDD / 2, PERIOD + PERIOD / 2 - LEAD
        precharge_from = start + PERIOD / 2
        lines = [f"meas tran {self.name}_evaluate trig v(chain_in) val={middle:g} rise=1 td={start:g}n "
                 f"targ v({self.node(STAGES)}) val={middle:g} rise=1 td={start:g}n"]
        for stage in range(1, STAGES + 1):
            level, edge = (0.9 * VDD, "rise") if stage % 2 else (0.1 * VDD, "fall")
            lines.append(f"meas tran {self.name}_settled{stage} trig v(clk) val={middle:g} fall=1 "
                         f"td={precharge_from:g}n targ v({self.node(stage)}) val={level:g} {edge}=1 "
                         f"td={precharge_from:g}n")
        names = ["evaluate"] + [f"settled{stage}" for stage in range(1, STAGES + 1)]
        lines.append(f"echo \"chain {self.name} " + " ".join(f"{name}=$&{self.name}_{name}" for name in names)
                     + "\"")
        return lines


@dataclass(frozen=True)
class Cycle:
    precharge: float
    evaluate: float

    @property
    def total(self):
        return self.precharge + STAGES * self.evaluate


def describe(widths):
    nand, inverter = widths
    return f"NAND2 precharge {nand:.2f} um, INV precharge {inverter:.2f} um"


def pair(widths):
    return "/".join(f"{width:.2f}" for width in widths)


def chain_name(widths):
    return "c" + "_".join(str(round(width * 1000)) for width in widths)


def second_gates(second, name, precharge):
    """The _2 NAND2-A and INV-B of one chain; second and precharge are keyed by function name."""
    gates = {function.name: dml_gate(function, f"{function.name}_{name}", second[function.name],
                                     precharge[function.name], second[function.name][function.opposite])
             for function in FUNCTIONS}
    return gates["nand2"], gates["inv"]


def search_chain(second, widths):
    """A chain of the search, widths being the NAND2 and INV precharge widths."""
    for width in widths:
        search_fingers(width)
    name = chain_name(widths)
    return Chain(name, widths, *second_gates(second, name, dict(zip(("nand2", "inv"), widths))))


def drawn_chain():
    """A chain of the _2 cells as fileadder.cells draws them."""
    functions = {function.name: function for function in FUNCTIONS}
    nand = drawn_gate(functions["nand2"], functions["nand2"].wide_cell)
    inverter = drawn_gate(functions["inv"], functions["inv"].wide_cell)
    widths = tuple(sum(width for kind, _, gate, _, width in cell.devices
                       if kind == function.beside and gate == "CLK")
                   for function, cell in ((functions["nand2"], nand), (functions["inv"], inverter)))
    return Chain("drawn", widths, nand, inverter)


def chain_deck(title, chains, step=TIME_STEP):
    lines = [f"* sizing: {title}",
             f".lib {ngspice.kit_root() / MODELS} mos_{PROCESS}",
             f".temp {TEMP}",
             f".param period = {PERIOD:g}n",
             ".param half = {period / 2}",
             f".param lead = {LEAD:g}n",
             f".param ramp = {RAMP:g}n",
             f"Vdd vdd 0 {VDD}",
             f"Vclk clk 0 pulse(0 {VDD} {{half}} {{ramp}} {{ramp}} {{half - ramp}} {{period}})",
             f"Vclkb clkb 0 pulse({VDD} 0 {{half}} {{ramp}} {{ramp}} {{half - ramp}} {{period}})",
             f"Vin chain_in 0 pulse(0 {VDD} {{half + lead}} {{ramp}} {{ramp}} {{half - ramp}} {{period}})"]
    for chain in chains:
        lines += chain.lines()

    # Measure the second cycle, as the chain bench does
    lines += [".control", "run"]
    for chain in chains:
        lines += chain.measures()
    lines += [".endc",
              f".tran {step:g}p {2 * PERIOD + PERIOD / 2:g}n 0 {5 * step:g}p",
              ".end"]
    return "\n".join(lines) + "\n"


def read_chains(log, chains):
    """Cycle of every chain in ps; a missing, unreadable or impossible figure fails with the chain's widths."""
    found = ngspice.labelled(log, "chain")
    names = ["evaluate"] + [f"settled{stage}" for stage in range(1, STAGES + 1)]
    cycles = {}
    for chain in chains:
        values = found.get(chain.name, {})
        missing = [name for name in names if name not in values]
        if missing:
            raise SizingError(f"chain {chain.label}: no {', '.join(missing)} in the results")
        times = {name: 1e12 * values[name] for name in names}
        wrong = [name for name, value in times.items()
                 if not (math.isfinite(value) and 0 < value < 1000 * PERIOD / 2)]
        if wrong:
            raise SizingError(f"chain {chain.label}: "
                              f"{', '.join(f'{name} {times[name]:g} ps' for name in wrong)} out of range")
        cycles[chain.widths] = Cycle(max(times[name] for name in names[1:]), times["evaluate"] / STAGES)
    return cycles


def run_chains(title, chains, folder, step=TIME_STEP):
    report(f"chains: {title}")
    start = time.monotonic()
    try:
        log = ngspice.simulate(chain_deck(title, chains, step), folder, f"sizing {title}")
    except ngspice.SpiceError as error:
        raise SizingError(f"{error} (chains {chains[0].label} to {chains[-1].label})") from None
    cycles = read_chains(log, chains)
    report(f"chains: {title} done in {time.monotonic() - start:.0f} s")
    return cycles


def pick_pair(cycles):
    """The widths of the least cycle; on a tie the narrower total, then the narrower NAND2 device."""
    if not cycles:
        raise SizingError("no chain to pick from")
    least = min(cycles.values())
    tied = [widths for widths, cycle in cycles.items() if cycle - least < RESOLUTION]
    return min(tied, key=lambda widths: (round(sum(widths), 3), widths[0]))


def precharge_grid():
    count = round(FINGERS * WIDEST_FINGER / PRECHARGE_STEP)
    return [round(PRECHARGE_STEP * index, 2) for index in range(1, count + 1)]


@dataclass
class Search:
    cycles: dict
    chosen: tuple
    drawn: Cycle
    drawn_widths: tuple

    @property
    def best(self):
        return self.cycles[self.chosen]


def precharge_search(second, work, jobs=JOBS):
    """Every pair of precharge widths on the grid in fixed slices, and the drawn _2 cells beside them."""
    widths = precharge_grid()
    chains = [search_chain(second, (nand, inverter)) for nand in widths for inverter in widths]
    slices = [chains[start:start + CHAINS] for start in range(0, len(chains), CHAINS)]
    drawn = drawn_chain()
    runs = [(f"slice {index + 1} of {len(slices)}, NAND2/INV precharge {pair(part[0].widths)} to "
             f"{pair(part[-1].widths)} um", part, work / "chains" / f"slice_{index}")
            for index, part in enumerate(slices)]
    runs.append(("drawn _2 cells", [drawn], work / "chains" / "drawn"))

    # Run the slices side by side, one thread each
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda job: run_chains(*job), runs))
    cycles = {}
    for part in found[:-1]:
        cycles.update(part)
    chosen = pick_pair({widths: cycle.total for widths, cycle in cycles.items()})
    report(f"chains: least cycle {cycles[chosen].total:.1f} ps at {describe(chosen)}")
    return Search(cycles, chosen, found[-1][drawn.widths], drawn.widths)


# Study
@dataclass
class Study:
    function: Function
    kit: float
    drawn: dict
    sweep: list
    curves: dict
    margins: dict
    best: float
    factor: float
    second: dict
    dml: dict
    plots: dict
    precharge: float = None

    @property
    def best_margin(self):
        return self.margins[self.best]

    @property
    def drawn_width(self):
        return self.drawn[self.function.opposite]

    @property
    def drawn_margin(self):
        return self.margins[self.drawn_width]

    @property
    def shortfall(self):
        return self.best_margin - self.drawn_margin

    def failure(self):
        return shortfall_failure(self.function.cell, self.drawn_width, self.drawn_margin, self.best,
                                 self.best_margin)


def study(function, work, jobs=JOBS):
    name = function.name
    drawn = drawn_widths(function)
    kit = kit_width(function)
    widths = sorted(set(grid()) | {drawn[function.opposite]})

    # Sweep the CMOS gate in fixed slices of the grid, and the drawn DML cell
    cmos = {width: cmos_gate(function, label(width), {function.beside: NARROWEST, function.opposite: width})
            for width in widths}
    first = drawn_gate(function)
    slices = [widths[start:start + SLICE] for start in range(0, len(widths), SLICE)]
    runs = [(f"{name} CMOS gate, {function.opposite.upper()}MOS {part[0]:.2f} to {part[-1]:.2f} um",
             [cmos[width] for width in part], work / name / f"sweep_{index}")
            for index, part in enumerate(slices)]
    runs.append((f"{name} drawn cell {first.name}", [first], work / name / "drawn"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        swept = list(pool.map(lambda job: run(*job, name), runs))
    outputs = {node: curve for _, part in swept for node, curve in part.items()}
    sweep = swept[0][0]

    swept_curves = {width: gate_curves(gate, sweep, outputs, name) for width, gate in cmos.items()}
    found = {width: smaller(curves) for width, curves in swept_curves.items()}
    best = pick({width: found[width] for width in grid()})
    report(f"{name}: best {function.opposite.upper()}MOS {best:.2f} um, "
           f"smaller margin {1000 * found[best]:.1f} mV")

    # Scale the best CMOS gate to the second drive
    second, factor = second_drive(function, best, kit)
    dml = {"_1": gate_curves(first, sweep, outputs, name)}
    plots = {"CMOS": {pin: outputs[cmos[best].node(pin)] for pin in function.inputs},
             "DML _1": {pin: outputs[first.node(pin)] for pin in function.inputs}}
    return Study(function, kit, drawn, sweep, swept_curves, found, best, factor, second, dml, plots)


def second_sweep(result, precharge, work):
    """Sweep the _2 DML gate with the chosen precharge width, and its CMOS gate."""
    function, second = result.function, result.second
    last = dml_gate(function, function.wide_cell, second, precharge, second[function.opposite])
    scaled = cmos_gate(function, "cmos2", second)
    sweep, outputs = run(f"{function.name} at the second drive, {last.name} and its CMOS gate", [last, scaled],
                         work / function.name / "second", function.name)
    result.precharge = precharge
    result.dml["_2"] = gate_curves(last, sweep, outputs, function.name)
    result.dml["cmos_2"] = gate_curves(scaled, sweep, outputs, function.name)
    result.plots["DML _2"] = {pin: outputs[last.node(pin)] for pin in function.inputs}


# Document
def mv(value):
    return f"{1000 * value:.1f}"


def near(found, best, drawn):
    widths = sorted(found)
    index = widths.index(best)
    shown = set(widths[max(index - NEAR, 0):index + NEAR + 1]) | {drawn}
    return sorted(shown)


def network(kind):
    return f"{kind.upper()}MOS"


def gate_section(result):
    function = result.function
    beside, opposite = network(function.beside), network(function.opposite)
    held = "high" if function.clock_hold == "vdd" else "low"
    lines = [f"## {function.name.upper()} (`{function.cell}`)", "",
             f"`{function.cell}` is a type {function.kind} gate, so its {beside} network sits beside the "
             f"precharge device and is held at {NARROWEST:.2f} um while the {opposite} network is swept. "
             f"Its nearest kit cell is `{function.neighbour}`.", "",
             f"| {opposite} width (um) | NML (mV) | NMH (mV) | Smaller margin (mV) | Note |",
             "|---|---|---|---|---|"]
    for width in near(result.margins, result.best, result.drawn_width):
        curves = result.curves[width]
        notes = [note for note, match in (("best", width == result.best),
                                          ("drawn `_1`", width == result.drawn_width)) if match]
        lines.append(f"| {width:.2f} | {mv(min(curve.nml for curve in curves.values()))} "
                     f"| {mv(min(curve.nmh for curve in curves.values()))} | {mv(result.margins[width])} "
                     f"| {', '.join(notes)} |")

    second = result.second
    lines += ["", "| Item | Value |", "|---|---|",
              f"| Best {opposite} width | {result.best:.2f} um, smaller margin {mv(result.best_margin)} mV |",
              f"| Drawn `_1` {opposite} width | {result.drawn_width:.2f} um, smaller margin "
              f"{mv(result.drawn_margin)} mV, {mv(result.shortfall)} mV below the best |",
              f"| {opposite} width of `{function.neighbour}` | {result.kit:.2f} um |",
              f"| Scale factor to `_2` | {result.factor:.3f} |",
              f"| `_2` {opposite} width (opposite) | {second[function.opposite]:.2f} um |",
              f"| `_2` {beside} width (beside) | {second[function.beside]:.2f} um |",
              f"| `_2` precharge {beside} width | {fingers(result.precharge)} |", ""]

    lines += [f"With CLK held {held}, the DML gate's own curves give these margins. The CMOS gate at the "
              f"`_2` widths is listed below them.", "",
              "| Gate | Input | VIL (mV) | VIH (mV) | NML (mV) | NMH (mV) |", "|---|---|---|---|---|---|"]
    for key, gate in (("_1", function.cell), ("_2", function.wide_cell), ("cmos_2", "CMOS gate at `_2`")):
        shown = gate if key == "cmos_2" else f"`{gate}`"
        for pin, curve in result.dml[key].items():
            lines.append(f"| {shown} | {pin} | {mv(curve.vil)} | {mv(curve.vih)} | {mv(curve.nml)} "
                         f"| {mv(curve.nmh)} |")
    lines += ["", f"![Transfer curves of the {function.name.upper()}](sizing/{function.name}.png)", ""]
    return lines


def fingers(width):
    parts = precharge_fingers(width)
    if len(parts) == 1:
        return f"{width:.2f} um"
    return f"{width:.2f} um, {len(parts)} fingers of {parts[0]:g} um"


def near_pairs(cycles, chosen):
    """The chosen widths and their neighbours on the grid, one step either way in each width."""
    widths = precharge_grid()
    steps = [[widths[index] for index in range(max(widths.index(width) - 1, 0),
                                                  min(widths.index(width) + 2, len(widths)))]
             for width in chosen]
    return [(nand, inverter) for nand in steps[0] for inverter in steps[1] if (nand, inverter) in cycles]


def search_section(search):
    nand, inverter = search.chosen
    best = search.best
    lines = ["## Precharge search", "",
             "All gates of a dynamic path precharge at once and then evaluate in series, so the `_2` precharge "
             "devices are sized for the shortest cycle of an eight-stage chain, T_pre + 8 T_eval. The chain is "
             "the second-drive chain of the chain bench (`benches/chain.sp`) in dynamic mode: eight stages that "
             "alternate `fa_dml_nand2_af_2` and `fa_dml_inv_bu_2`, with B of every NAND2 tied high, and a ninth "
             "NAND2 stage as the load. Each stage is the `_2` DML gate of this study, built from schematic "
             "devices with the kit's pre-layout junction defaults. Every stage output carries a fixed wire "
             f"capacitance of {WIRE:.1f} fF, which lies between the kit chain's extracted wire of 0.93 and "
             "1.16 fF a node. The search runs on schematics with that wire load and no other parasitics, so "
             "its cycle is shorter than the chain bench's on the extracted cells.", "",
             "| Setting | Value |", "|---|---|",
             f"| Supply, process, temperature | {VDD} V, {PROCESS}, {TEMP} C |",
             f"| Clock period | {PERIOD:g} ns, the chain input rising {LEAD:g} ns into evaluate |",
             f"| Clock and input slew | {1000 * SLEW:.1f} ps from 20 % to 80 % |",
             f"| Time step | {TIME_STEP:g} ps, at most {5 * TIME_STEP:g} ps |",
             f"| Wire on every stage output | {WIRE:.1f} fF to VSS |",
             f"| Precharge widths of both gates | {PRECHARGE_STEP:.2f} um to {FINGERS * WIDEST_FINGER:.2f} um "
             f"in steps of {PRECHARGE_STEP:.2f} um, every pair |",
             f"| Chains per ngspice run | {CHAINS} |",
             f"| Tie | Cycles less than {RESOLUTION:g} ps above the least |", "",
             "T_eval is the delay from the chain input rising through 50 %, with the clock already in "
             "evaluate, to stage 8 rising through 50 %, divided by eight. T_pre is the time of the slowest "
             "stage from the clock's falling edge at 50 % until its output is within 10 % of VDD of its "
             "precharge rail. Both are taken in the second clock cycle, after the first evaluate has set "
             "every stack node, as the chain bench takes them. The chosen pair has the least cycle, "
             "and on a tie the narrower total width, then the narrower NAND2 device. A width wider than one "
             f"finger ({WIDEST_FINGER:.2f} um) is simulated as two devices of half the width. A width off the "
             f"grid or wider than two fingers is refused with an error that names it.", "",
             f"The chosen widths are {nand:.2f} um for the NAND2 precharge PMOS and {inverter:.2f} um for the "
             f"INV precharge NMOS, with T_pre {best.precharge:.1f} ps, T_eval {best.evaluate:.1f} ps and a "
             f"cycle of {best.total:.1f} ps. The table gives the chosen pair, its neighbours on the grid, the "
             "pair with the next least cycle and the chain of the `_2` cells as `fileadder/cells.py` draws them, "
             "on the same schematic bench.", "",
             "| NAND2 precharge PMOS (um) | INV precharge NMOS (um) | T_pre (ps) | T_eval (ps) | Cycle (ps) "
             "| Note |",
             "|---|---|---|---|---|---|"]
    shown = near_pairs(search.cycles, search.chosen)
    runner = min((widths for widths in search.cycles if widths != search.chosen),
                 key=lambda widths: (search.cycles[widths].total, widths))
    notes = {search.chosen: "chosen", runner: "next least cycle"}
    rows = [(widths, search.cycles[widths], notes.get(widths, "")) for widths in sorted(set(shown) | {runner})]
    rows.append((search.drawn_widths, search.drawn, "drawn `_2` cells"))
    for (nand, inverter), cycle, note in rows:
        lines.append(f"| {nand:.2f} | {inverter:.2f} | {cycle.precharge:.1f} | {cycle.evaluate:.2f} "
                     f"| {cycle.total:.1f} | {note} |")
    lines.append("")
    return lines


def markdown(results, search, out_name="sizing"):
    lines = ["<!-- written by make sizing (python3 -m fileadder.sizing) from the kit's models and "
             "fileadder/cells.py; do not edit -->",
             "# Sizing study", "",
             "A DML gate is a CMOS gate with a precharge device beside one of its networks. The devices "
             "beside the precharge device are drawn at the kit's minimum width, and the opposite network is "
             "sized like the CMOS gate of the same function, as in the thesis \"Design of 32-bit Carry "
             "Look-Ahead adders in DML and DMPL\" (sections Dual Mode Logic and Sizing). The CMOS gate's "
             "transfer curve is centred, and the DML gate's own curve with CLK held then sits off centre. "
             "The sign-off's noise-margin rows judge the DML gate's own curve.", "",
             "## Method", "",
             "You run the study with `make sizing`, which rewrites this page and its plots. It sweeps the "
             "schematic of each function's CMOS gate with the kit's models at these fixed settings:", "",
             "| Setting | Value |", "|---|---|",
             f"| Supply, process, temperature | {VDD} V, {PROCESS}, {TEMP} C |",
             f"| Input sweep step | {1000 * STEP:g} mV |",
             f"| Network beside the precharge device | {NARROWEST:.2f} um |",
             f"| Opposite network | {NARROWEST:.2f} um to {WIDEST:.2f} um in steps of {GRID:.2f} um |",
             f"| Tolerance of a drawn `_1` width | {1000 * TOLERANCE:g} mV below the best |",
             f"| Widest single finger | {WIDEST_FINGER:.2f} um |", "",
             "Each input is swept from 0 V to VDD with the other inputs at their non-controlling level. VIL "
             "and VIH are the first and the last input voltage at which the curve's slope is -1. VOL and VOH "
             "are the outputs with the input at VDD and at 0 V, so NML = VIL - VOL and NMH = VOH - VIH. The "
             "smaller margin of a width is the least of NML and NMH over every input, and the best width has "
             "the largest smaller margin (the narrower one on a tie). Near the best width the margin changes "
             "by less than a few mV, and the pick moves with the sweep step, so the step and the grid are "
             "fixed in `fileadder/sizing.py`.", "",
             "A drawn `_1` width passes when its CMOS gate's smaller margin is within the tolerance of the "
             "best. Otherwise `make sizing` exits with an error that names the cell, its width, its margin "
             "and the best. `make check` runs `make sizing-check`, which writes this page under build/doc "
             "and fails where it differs from the committed one.", "",
             "In the `_2` drive the opposite network of the best CMOS gate is scaled by one factor per "
             "function, so that it reaches the width of the kit's `_1` cell of that function, capped at the "
             "widest single finger. The beside network is not scaled. It stays at "
             f"{NARROWEST:.2f} um, as the thesis sizes every device beside the precharge device. In the `_2` "
             "DML gate the footer is as wide as the opposite network, and the precharge device has the width "
             "that the precharge search below chooses. A precharge device wider than one finger is drawn as "
             "two devices of half the width. The precharge device is off while CLK is held, so its width "
             "barely moves these curves.", "",
             f"`make sizing` also fails, naming the cell, when a drawn `_2` cell's beside network is not "
             f"{NARROWEST:.2f} um or its precharge device, summed over its fingers, differs from the chosen "
             "width.", "",
             "## Results", "",
             "| Gate | DML cell | Best CMOS width (um) | Drawn `_1` width (um) | Shortfall (mV) "
             "| `_2` opposite (um) | `_2` beside (um) | `_2` precharge (um) |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        function = result.function
        lines.append(f"| {function.name.upper()} | `{function.cell}` | {network(function.opposite)} "
                     f"{result.best:.2f} | {result.drawn_width:.2f} | {mv(result.shortfall)} "
                     f"| {network(function.opposite)} {result.second[function.opposite]:.2f} "
                     f"| {network(function.beside)} {result.second[function.beside]:.2f} "
                     f"| {network(function.beside)} {result.precharge:.2f} |")
    lines.append("")
    for result in results:
        lines += gate_section(result)
    lines += search_section(search)
    return "\n".join(lines).replace("](sizing/", f"]({out_name}/")


def draw(results, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    folder.mkdir(parents=True, exist_ok=True)
    colours = {"CMOS": "#4a78c0", "DML _1": "#c05a4a", "DML _2": "#4a9c5a"}
    styles = ("-", "--", ":", "-.")
    for result in results:
        function = result.function
        figure, axes = plot.subplots(figsize=(6, 4), dpi=100)
        for drive, curves in result.plots.items():
            width = result.best if drive == "CMOS" else (
                result.drawn_width if drive == "DML _1" else result.second[function.opposite])
            for style, (pin, outputs) in zip(styles, curves.items()):
                # Draw the CMOS curve wide, because the drawn _1 curve lies almost on it
                axes.plot(result.sweep, outputs, linestyle=style, color=colours[drive],
                          linewidth=3 if drive == "CMOS" else 1.5,
                          label=f"{drive}, {network(function.opposite)} {width:.2f} um, input {pin}")
        axes.set_xlabel("input (V)")
        axes.set_ylabel("output (V)")
        axes.set_title(f"{function.name.upper()} transfer curves, {PROCESS}, {VDD} V, {TEMP} C", fontsize=10)
        axes.legend(fontsize=8)
        axes.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(folder / f"{function.name}.png", metadata={"Software": None})
        plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.sizing")
    parser.add_argument("--out", default=str(ROOT / OUT), help="the markdown file; plots go beside it")
    parser.add_argument("--work", default=str(ROOT / WORK), help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    out = Path(args.out)
    start = time.monotonic()

    # Run every function's study, then the precharge search and the _2 sweeps at its widths
    work = Path(args.work)
    try:
        results = [study(function, work, args.jobs) for function in FUNCTIONS]
        searched = time.monotonic()
        search = precharge_search({result.function.name: result.second for result in results}, work, args.jobs)
        report(f"chains: searched {len(search.cycles)} pairs in {time.monotonic() - searched:.0f} s")
        chosen = dict(zip(("nand2", "inv"), search.chosen))
        for result in results:
            second_sweep(result, chosen[result.function.name], work)
    except (SizingError, cell_table.CellError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    # Write the page and its plots
    out.parent.mkdir(parents=True, exist_ok=True)
    draw(results, out.parent / out.stem)
    out.write_text(markdown(results, search, out.stem))
    for result in results:
        function = result.function
        report(f"{function.cell}: best {network(function.opposite)} {result.best:.2f} um "
               f"({mv(result.best_margin)} mV), drawn {result.drawn_width:.2f} um ({mv(result.drawn_margin)} mV), "
               f"_2 {network(function.opposite)} {result.second[function.opposite]:.2f} um "
               f"{network(function.beside)} {result.second[function.beside]:.2f} um, "
               f"precharge {fingers(result.precharge)}")
    report(f"wrote {out} and its plots in {out.parent / out.stem} in {time.monotonic() - start:.0f} s")

    # Fail on a drawn _1 width short of the best, or a drawn _2 cell that differs from the search
    failures = [message for message in (result.failure() for result in results) if message]
    failures += [message for result in results for message in second_failures(result.function, result.precharge)]
    for message in failures:
        print(f"sizing: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
