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
WIDEST_FINGER = 0.90
NEAR = 4

# Slices keep each deck small, so that the sweeps run in parallel at one thread each
SLICE = 20
JOBS = 4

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


def on_grid(width):
    """The nearest grid width, halves up; round() would take 0.555 um down through binary error."""
    return round(math.floor(width / GRID + 0.5 + 1e-9) * GRID, 2)


def label(width):
    return f"w{round(width * 1000)}"


def cmos_gate(function, name, widths):
    devices = [("p", *device, widths["p"]) for device in function.pull_up]
    devices += [("n", *device, widths["n"]) for device in function.pull_down]
    return Gate(name, function.inputs + ("Y", "VDD", "VSS"), tuple(devices), function.inputs, function.idle)


def dml_gate(function, name, widths, precharge, clocked):
    """The DML gate drawn from the function table, for drives that have no cell yet."""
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
    precharger = (function.beside, "Y", "CLK", rail, precharge)
    devices = pull_up + pull_down + [precharger]
    return Gate(name, function.inputs + ("CLK", "Y", "VDD", "VSS"), tuple(devices), function.inputs,
                function.idle, (("CLK", function.clock_hold),))


def drawn_gate(function):
    """The release-1 cell exactly as fileadder.cells draws it."""
    cell = cell_table.get(function.cell)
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
    """Widths of the _2 drive: the study's CMOS gate scaled until its opposite network reaches kit."""
    opposite = min(kit, WIDEST_FINGER)
    factor = opposite / best
    beside = min(on_grid(NARROWEST * factor), WIDEST_FINGER)
    return {function.opposite: opposite, function.beside: beside}, factor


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
    precharge = second[function.beside]
    last = dml_gate(function, function.cell[:-1] + "2", second, precharge, second[function.opposite])
    scaled = cmos_gate(function, "cmos2", second)
    later_sweep, later = run(f"{name} at the second drive, {last.name} and its CMOS gate", [last, scaled],
                             work / name / "second", name)

    dml = {"_1": gate_curves(first, sweep, outputs, name), "_2": gate_curves(last, later_sweep, later, name),
           "cmos_2": gate_curves(scaled, later_sweep, later, name)}
    plots = {"CMOS": {pin: outputs[cmos[best].node(pin)] for pin in function.inputs},
             "DML _1": {pin: outputs[first.node(pin)] for pin in function.inputs},
             "DML _2": {pin: later[last.node(pin)] for pin in function.inputs}}
    return Study(function, kit, drawn, sweep, swept_curves, found, best, factor, second, dml, plots)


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
              f"| `_2` {beside} width (beside) | {second[function.beside]:.2f} um |", ""]

    lines += [f"With CLK held {held}, the DML gate's own curves give these margins. The CMOS gate at the "
              f"`_2` widths is listed below them.", "",
              "| Gate | Input | VIL (mV) | VIH (mV) | NML (mV) | NMH (mV) |", "|---|---|---|---|---|---|"]
    for key, gate in (("_1", function.cell), ("_2", function.cell[:-1] + "2"), ("cmos_2", "CMOS gate at `_2`")):
        shown = gate if key == "cmos_2" else f"`{gate}`"
        for pin, curve in result.dml[key].items():
            lines.append(f"| {shown} | {pin} | {mv(curve.vil)} | {mv(curve.vih)} | {mv(curve.nml)} "
                         f"| {mv(curve.nmh)} |")
    lines += ["", f"![Transfer curves of the {function.name.upper()}](sizing/{function.name}.png)", ""]
    return lines


def markdown(results, out_name="sizing"):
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
             "The `_2` drive is the best CMOS gate scaled by one factor per function, so that the opposite "
             "network reaches the width of the kit's `_1` cell of that function, capped at the widest single "
             "finger. The beside network is scaled by the same factor, rounded to the grid with halves up and "
             "capped the same way. In the `_2` DML gate the footer is as wide as the opposite network and the "
             "precharge device as wide as the beside network. The precharge device is off while CLK is held, "
             "so its width barely moves these curves, and its final size is set by the dynamic-mode "
             "benches.", "",
             "## Results", "",
             "| Gate | DML cell | Best CMOS width (um) | Drawn `_1` width (um) | Shortfall (mV) "
             "| `_2` opposite (um) | `_2` beside (um) |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        function = result.function
        lines.append(f"| {function.name.upper()} | `{function.cell}` | {network(function.opposite)} "
                     f"{result.best:.2f} | {result.drawn_width:.2f} | {mv(result.shortfall)} "
                     f"| {network(function.opposite)} {result.second[function.opposite]:.2f} "
                     f"| {network(function.beside)} {result.second[function.beside]:.2f} |")
    lines.append("")
    for result in results:
        lines += gate_section(result)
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

    # Run every function's study
    try:
        results = [study(function, Path(args.work), args.jobs) for function in FUNCTIONS]
    except (SizingError, cell_table.CellError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    # Write the page and its plots
    out.parent.mkdir(parents=True, exist_ok=True)
    draw(results, out.parent / out.stem)
    out.write_text(markdown(results, out.stem))
    for result in results:
        function = result.function
        report(f"{function.cell}: best {network(function.opposite)} {result.best:.2f} um "
               f"({mv(result.best_margin)} mV), drawn {result.drawn_width:.2f} um ({mv(result.drawn_margin)} mV), "
               f"_2 {network(function.opposite)} {result.second[function.opposite]:.2f} um "
               f"{network(function.beside)} {result.second[function.beside]:.2f} um")
    report(f"wrote {out} and its plots in {out.parent / out.stem} in {time.monotonic() - start:.0f} s")

    # Fail on a drawn width short of the best
    failures = [message for message in (result.failure() for result in results) if message]
    for message in failures:
        print(f"sizing: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
