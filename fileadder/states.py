"""Static-mode views against the extracted DML cells"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT
from fileadder import config as cfg
from fileadder import liberty
from fileadder import ngspice
from fileadder.cells import CELLS, CellError
from fileadder.characterise import MODELS, read_netlist
from fileadder.kit import expression as plain_expression

CONFIG = "signoff/central.toml"
CLOCK = "CLK"

# A level further than this from the view's rail, as a fraction of VDD, is a miss
BAND = 0.1

# Levels that a view gives as 0 or 1: Liberty's as numbers, Verilog's as printed
DECIDED = (0, 1, "0", "1")

LEVELS = re.compile(r"^(\w+)_(\d+) = (\S+)$", re.M)
PRINTED = re.compile(r"^state (\S+) (\S+)$", re.M)


class StatesError(Exception):
    pass


@dataclass(frozen=True)
class Miss:
    cell: str
    view: str
    corner: str
    state: tuple
    output: str
    expected: int
    volts: float

    def __str__(self):
        state = " ".join(f"{pin}={level}" for pin, level in self.state)
        return (f"{self.cell} {self.view} at {self.corner}, {state}: the view gives {self.output} = {self.expected}, "
                f"the extracted cell {self.volts:.3f} V")


def dml_cells():
    """The central cells with a held clock."""
    return [cell for cell in CELLS.values() if cell.clock_hold and not cell.part]


def static_level(cell):
    """CLK's level in static mode: high for a type A gate, low for a type B gate."""
    return 1 if cell.clock_hold == "vdd" else 0


def ordered(cell, values):
    return tuple((pin, values[pin]) for pin in cell.inputs)


def bits(state):
    return "".join(str(level) for level in state.values())


# Views
def liberty_levels(path, cell):
    """(output, state) to 0 or 1 for every state of the pins in the function, CLK held where it is left out."""
    try:
        group = liberty.read(path).find("cell", cell.name)
    except liberty.LibertyError as error:
        raise StatesError(str(error)) from None
    if group is None:
        raise StatesError(f"{path}: no cell {cell.name}")
    levels = {}
    for output in cell.outputs:
        pin = group.find("pin", output)
        text = pin.attributes.get("function", "") if pin else ""
        if not text:
            raise StatesError(f"{path}: {cell.name} pin {output} has no function")
        try:
            expression = plain_expression(text, f"{path}: {cell.name} pin {output}")
        except CellError as error:
            raise StatesError(str(error)) from None
        used = set(re.findall(r"\b[A-Za-z]\w*\b", expression))
        where = f"{path}: {cell.name} pin {output} function {text}"
        strangers = sorted(used - set(cell.inputs))
        if strangers:
            raise StatesError(f"{where} names {', '.join(strangers)}, which is not an input")
        left_out = [pin for pin in cell.inputs if pin not in used]
        data = [pin for pin in left_out if pin != CLOCK]
        if data:
            raise StatesError(f"{where} leaves out the data input {', '.join(data)}")
        held = {CLOCK: static_level(cell)} if left_out else {}
        for state in cfg.states([pin for pin in cell.inputs if pin in used]):
            values = {**state, **held}
            levels[output, ordered(cell, values)] = int(cfg.evaluate(expression, values))
    return levels


def testbench(cell):
    inputs, outputs = cell.inputs, cell.outputs
    connections = ", ".join(f".{pin}({pin})" for pin in inputs + outputs)
    lines = ["`timescale 1ns / 1ps", "module states;", f"  reg {', '.join(inputs)};",
             f"  wire {', '.join(outputs)};", f"  {cell.name} dut ({connections});", "  initial begin"]
    for state in cfg.states(inputs):
        lines.append("    " + " ".join(f"{pin} = 1'b{level};" for pin, level in state.items()) + " #1;")
        lines.append(f'    $display("state {bits(state)} {"%b" * len(outputs)}", {", ".join(outputs)});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def verilog_levels(path, cell, folder):
    """(output, state) to '0', '1', 'x' or 'z' for every input state, from iverilog."""
    path = Path(path)
    if not path.is_file():
        raise StatesError(f"{path}: no such Verilog model")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "states.v"
    bench.write_text(testbench(cell))
    try:
        compiled = subprocess.run(["iverilog", "-g2005", "-o", str(folder / "states.vvp"), str(bench), str(path)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise StatesError(f"{path}: iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
        run = subprocess.run(["vvp", "-n", str(folder / "states.vvp")], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise StatesError(f"{error.filename} is not on PATH") from None
    if run.returncode != 0:
        raise StatesError(f"{path}: vvp failed: {(run.stdout + run.stderr).strip()}")

    printed = dict(PRINTED.findall(run.stdout))
    levels = {}
    for state in cfg.states(cell.inputs):
        values = printed.get(bits(state), "")
        if len(values) != len(cell.outputs) or not set(values) <= set("01xz"):
            raise StatesError(f"{path}: the model printed {values or 'nothing'} for {cell.name} in state "
                              f"{bits(state)}")
        for output, value in zip(cell.outputs, values):
            levels[output, ordered(cell, state)] = value
    return levels


# Extracted cell
def operating_points(netlist, cell, corner, folder):
    """(output, state) to the DC level of every input state, each state a copy of the cell with no load."""
    try:
        ports = read_netlist(netlist, cell)
    except ngspice.SpiceError as error:
        raise StatesError(str(error)) from None
    states = list(cfg.states(cell.inputs))
    lines = [f"* {cell.name} operating points at {corner.name}",
             f".lib {ngspice.kit_root() / MODELS} mos_{corner.process}", f".temp {corner.temp:g}",
             f".include {Path(netlist).resolve()}", f"vvdd vdd 0 {corner.vdd:g}"]
    for index, state in enumerate(states):
        nets = {"VDD": "vdd", "VSS": "0", **{pin: f"{pin.lower()}_{index}" for pin in cell.inputs + cell.outputs}}
        lines.append(f"x{index} {' '.join(nets[port] for port in ports)} {cell.name}")
        lines += [f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 {corner.vdd * level:g}"
                  for pin, level in state.items()]
    lines += [".control", "op"]
    lines += [f'echo "{output.lower()}_{index} = $&{output.lower()}_{index}"'
              for index in range(len(states)) for output in cell.outputs]
    lines += [".endc", ".end", ""]
    try:
        log = ngspice.simulate("\n".join(lines), folder, f"{cell.name} at {corner.name}")
    except ngspice.SpiceError as error:
        raise StatesError(str(error)) from None

    found = {}
    for name, index, value in LEVELS.findall(log):
        try:
            found[name, int(index)] = float(value)
        except ValueError:
            raise StatesError(f"{cell.name} at {corner.name}: {name}_{index} has no level ({value})") from None
    points = {}
    for index, state in enumerate(states):
        for output in cell.outputs:
            if (output.lower(), index) not in found:
                raise StatesError(f"{cell.name} at {corner.name}: ngspice printed no level of {output} "
                                  f"in state {index}")
            points[output, ordered(cell, state)] = found[output.lower(), index]
    return points


# Comparison
def misses(cell, view, corner, levels, points):
    """Every state in which the view gives 0 or 1 and the DC level lies outside the band of that rail."""
    found = []
    for (output, state), level in levels.items():
        if level not in DECIDED:
            continue
        expected = int(level)
        volts = points[output, state]
        if abs(volts - expected * corner.vdd) > BAND * corner.vdd:
            found.append(Miss(cell.name, view, corner.name, state, output, expected, volts))
    return found


def check(cells, corners, libraries, models, extracted, folder, report=print):
    """Misses of every cell at every corner; libraries by corner name, models by cell name."""
    found = []
    for cell in cells:
        model = verilog_levels(models[cell.name], cell, folder / cell.name / "verilog")
        for corner in corners:
            points = operating_points(Path(extracted) / f"{cell.name}.spice", cell, corner,
                                      folder / cell.name / corner.name)
            views = {"Liberty": liberty_levels(libraries[corner.name], cell), "Verilog": model}
            for view, levels in views.items():
                compared = sum(level in DECIDED for level in levels.values())
                missed = misses(cell, view, corner, levels, points)
                report(f"{cell.name} {view} at {corner.name}: {compared} states compared, {len(missed)} missed")
                found += missed
    return found


def committed(cells, corners, root=ROOT):
    libraries = {corner.name: Path(root) / "lib" / f"fileadder_{corner.name}.lib" for corner in corners}
    models = {cell.name: Path(root) / "verilog" / f"{cell.name}.v" for cell in cells}
    return libraries, models

