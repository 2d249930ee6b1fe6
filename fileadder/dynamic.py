"""Dynamic-mode table"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT, block, liberty, neighbours, ngspice, wiring
from fileadder import cells as cell_table
from fileadder import characterise as ch
from fileadder import config as cfg

CONFIG = "signoff/central.toml"

# One slew for every edge, the library's second index value
SLEW = 0.0966
RAMP = SLEW / (ch.SLEW_HIGH - ch.SLEW_LOW) * 1e-9
FIRST_LOAD = 0.001
TABLE_LOAD = 0.0234
FANOUT = 4

# Each phase settles the weakest precharge device at the largest load and the slow corner
PHASE = 4e-9
RAIL_BAND = 0.1

# At 2 ps, ngspice stalled at a clock edge in the deck of six two-finger NAND2 instances (timestep too
# small), although each instance runs alone
STEP = 1e-12

# Clock phases: precharge, evaluate (warm-up), precharge, evaluate (timed), precharge (timed)
PHASES = 5


class DynamicError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """One instance of a cell in one input pattern.

    kind is clock (the output flips on the clock edge into evaluate), hold (it stays at its precharge
    level) or data (pin flips it during the timed evaluate phase). steady holds the data levels of the
    evaluate phase; pins listed in moving take their precharge level during precharge."""

    kind: str
    steady: tuple
    moving: tuple = ()
    pin: str = ""

    @property
    def name(self):
        words = [self.kind] + ([self.pin] if self.pin else []) + [f"{pin}{level}" for pin, level in self.steady]
        return "_".join(words).lower()


def dml_cells(names):
    """The DML cells among names, with their type: precharge level 1 for type A, 0 for type B."""
    found = []
    for name in names:
        cell = cell_table.get(name)
        if cell.kind == "logic" and cell.clock_hold:
            found.append((cell, 1 if cell.clock_hold == "vdd" else 0))
    return found


def evaluate_level(cell, precharged, values):
    """The output level in evaluate with these data levels."""
    clock = {"CLK": 1 if precharged else 0}
    return int(cfg.evaluate(cell.function[cell.outputs[0]], {**values, **clock}))


def required_levels(levels):
    """The level each data pin must hold during precharge: 1, 0, or None for any."""
    return {pin: {"high": 1, "low": 0}.get(level) for pin, level in levels.get("inputs", {}).items()}


def runs(cell, precharged, levels):
    """Every input pattern: each flipping state, each holding state, and each pin edge that flips."""
    data = [pin for pin in cell.inputs if pin != "CLK"]
    required = required_levels(levels)
    found = []
    for state in cfg.states(data):
        steady = tuple(state.items())
        moving = tuple(pin for pin in data if required.get(pin) is not None and required[pin] != state[pin])
        flips = evaluate_level(cell, precharged, state) != precharged
        found.append(Run("clock" if flips else "hold", steady, moving))

        # A pin whose edge flips a held output
        if flips:
            continue
        for pin in data:
            if pin in moving:
                continue
            if evaluate_level(cell, precharged, {**state, pin: 1 - state[pin]}) != precharged:
                found.append(Run("data", steady, moving, pin))
    return found


def load_points(cell, corner, library):
    """First table load, the table load and the cell's own fanout-of-4 load, in pF."""
    pin = library.find("cell", cell.name)
    if pin is None:
        raise DynamicError(f"{cell.name} is not in the Liberty file of {corner.name}")
    first = [data for data in cell.inputs if data != "CLK"][0]
    found = pin.find("pin", first)
    if found is None or "capacitance" not in found.attributes:
        raise DynamicError(f"{cell.name} pin {first} has no capacitance at {corner.name}")
    return (FIRST_LOAD, TABLE_LOAD, FANOUT * float(found.attributes["capacitance"]))


def clock_times(precharged, vdd):
    """PWL pairs of CLK: precharge first, every edge a straight ramp of SLEW."""
    precharge = 0.0 if precharged else vdd
    pairs = [(0.0, precharge)]
    for phase in range(1, PHASES):
        start = phase * PHASE
        before = precharge if phase % 2 else vdd - precharge
        pairs += [(start, before), (start + RAMP, vdd - before)]
    return pairs


def pin_times(run, pin, precharged, required, vdd):
    """PWL pairs of one data pin: its precharge level where required, its run level in evaluate, and
    for the edge pin a flip halfway through the timed evaluate phase and back at the next precharge."""
    level = dict(run.steady)[pin] * vdd
    pairs = [(0.0, (required * vdd) if pin in run.moving else level)]
    for phase in range(1, PHASES):
        start = phase * PHASE
        evaluating = phase % 2 == 1
        if pin in run.moving:
            to = level if evaluating else required * vdd
            pairs += [(start, pairs[-1][1]), (start + RAMP, to)]
        if pin == run.pin and phase == 3:
            flip = start + PHASE / 2
            pairs += [(flip, level), (flip + RAMP, vdd - level)]
        if pin == run.pin and phase == 4:
            pairs += [(start, vdd - level), (start + RAMP, level)]
    return pairs


def pwl(pairs):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in pairs)


def deck(cell, precharged, levels, corner, netlist, load):
    """One transient of every run of one cell at one load, each instance on its own sources."""
    vdd = corner.vdd
    ports = ch.read_netlist(netlist, cell)
    required = required_levels(levels)
    clock = clock_times(precharged, vdd)
    lines = ch.header(ch.Session(cell.name, corner, "dynamic"), netlist)
    lines.append("vvss vss 0 0")
    patterns = runs(cell, precharged, levels)
    for index, run in enumerate(patterns):
        nodes = {port: "vss" if port == "VSS" else f"{port.lower()}_{index}" for port in ports}
        lines.append(f"x{index} {' '.join(nodes[port] for port in ports)} {cell.name}")
        lines.append(f"vvdd_{index} {nodes['VDD']} 0 {vdd:g}")
        lines.append(f"vclk_{index} {nodes['CLK']} 0 pwl({pwl(clock)})")
        for pin, _ in run.steady:
            lines.append(f"v{pin.lower()}_{index} {nodes[pin]} 0 pwl({pwl(pin_times(run, pin, precharged, required.get(pin), vdd))})")
        lines.append(f"cload_{index} {nodes[cell.outputs[0]]} 0 {load * 1e-12:.6e}")

    # Timed phases: evaluate from the third clock edge, precharge from the fourth
    evaluate, precharge = 3 * PHASE, 4 * PHASE
    cycle = (2 * PHASE, 4 * PHASE)
    output_fall = "fall" if precharged else "rise"
    output_rise = "rise" if precharged else "fall"
    rail = vdd * (1 - RAIL_BAND) if precharged else vdd * RAIL_BAND
    half = vdd / 2
    lines += [".control", f"tran {STEP / 5:.3e} {PHASES * PHASE:.6e} 0 {STEP:.3e}"]
    names = {}
    for index, run in enumerate(patterns):
        output = f"{cell.outputs[0].lower()}_{index}"
        measures = [f"meas tran energy_{index} integ i(vvdd_{index}) from={cycle[0]:.6e} to={cycle[1]:.6e}",
                    f"let clock_power_{index} = v(clk_{index}) * i(vclk_{index})",
                    f"meas tran clock_{index} integ clock_power_{index} from={cycle[0]:.6e} to={cycle[1]:.6e}"]
        figures = ["energy", "clock"]
        if run.kind == "clock":
            measures += [
                f"meas tran evaluate_{index} trig at={evaluate + RAMP / 2:.6e} "
                f"targ v({output}) val={half:g} td={evaluate:.6e} {output_fall}=1",
                f"meas tran precharge_{index} trig at={precharge + RAMP / 2:.6e} "
                f"targ v({output}) val={rail:g} td={precharge:.6e} {output_rise}=1",
            ]
            figures += ["evaluate", "precharge"]
        if run.kind == "data":
            flip = evaluate + PHASE / 2
            measures.append(f"meas tran data_{index} trig at={flip + RAMP / 2:.6e} "
                            f"targ v({output}) val={half:g} td={flip:.6e} {output_fall}=1")
            figures.append("data")

        # Every output must sit at its level at the end of each timed phase
        measures += [f"meas tran end_evaluate_{index} find v({output}) at={precharge - 1e-12:.6e}",
                     f"meas tran end_precharge_{index} find v({output}) at={PHASES * PHASE - 1e-12:.6e}"]
        figures += ["end_evaluate", "end_precharge"]
        lines += measures
        lines.append(f'echo "run {run.name} ' + " ".join(f"{name}=$&{name}_{index}" for name in figures) + '"')
        names[run.name] = (run, figures)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def parse(log, names, label):
    """Figures of every run; a missing one means an edge that never came."""
    found = ngspice.labelled(log, "run")
    for name, (run, figures) in names.items():
        missing = [figure for figure in figures if figure not in found.get(name, {})]
        if missing:
            raise DynamicError(f"{label}, {name}: {', '.join(missing)} never reached its level")
    return found


def check_levels(values, run, precharged, vdd, label):
    """The output ends the timed evaluate at its evaluated rail and the next precharge at its precharge rail."""
    flipped = run.kind in ("clock", "data")
    evaluated = (1 - precharged) if flipped else precharged
    for figure, level in (("end_evaluate", evaluated), ("end_precharge", precharged)):
        if abs(values[figure] - level * vdd) > RAIL_BAND * vdd:
            where = "evaluate" if figure == "end_evaluate" else "precharge"
            raise DynamicError(f"{label}, {run.name}: the output ends {where} at {values[figure]:.3g} V, "
                               f"not within {RAIL_BAND:.0%} of {level * vdd:g} V")


def figures(cell, precharged, corner, found, names, label):
    """Worst precharge and evaluate times in ns, and energies per cycle in fJ."""
    vdd = corner.vdd
    timed = {"precharge": {}, "evaluate": {}, "data": {}, "flip": {}, "hold": {}, "clock": {}}
    for name, (run, _) in names.items():
        values = found[name]
        check_levels(values, run, precharged, vdd, label)
        energy = -values["energy"] * vdd * 1e15
        clock = values["clock"] * -1e15
        if run.kind == "clock":
            timed["precharge"][name] = values["precharge"] * 1e9
            timed["evaluate"][name] = values["evaluate"] * 1e9
            timed["flip"][name] = energy
            timed["clock"][name] = clock
        elif run.kind == "data":
            timed["data"][name] = values["data"] * 1e9
        else:
            timed["hold"][name] = energy
    return {kind: neighbours.largest(values) for kind, values in timed.items() if values}


def simulate(cell, precharged, levels, corner, netlist, load, out):
    label = f"{cell.name} at {corner.name}, {load:g} pF"
    text, names = deck(cell, precharged, levels, corner, netlist, load)
    folder = Path(out) / "dynamic" / corner.name / cell.name / f"load_{load * 1e3:.4g}ff"
    try:
        log = ngspice.simulate(text, folder, label)
    except ngspice.SpiceError as error:
        raise DynamicError(str(error)) from None
    return figures(cell, precharged, corner, parse(log, names, label), names, label)


# Static-mode figures of the same kind
def static_figures(library, cell_name, pin, output, precharged, load, vdd, where):
    """Delay of the evaluating and the precharging edge in ns, and energy per up-and-down cycle in fJ."""
    timing = liberty.arc(library, cell_name, output, pin)
    falling, rising = ("cell_fall", "cell_rise") if precharged else ("cell_rise", "cell_fall")
    found = {}
    for name, kind in (("evaluate", falling), ("precharge", rising)):
        group = timing.find(kind)
        if group is None:
            raise DynamicError(f"{where}: {cell_name} arc {pin} to {output} has no {kind}")
        found[name] = neighbours.lookup(group, SLEW, load, f"{where} {cell_name} {kind}")
    power = [group for group in library.find("cell", cell_name).find("pin", output).all("internal_power")
             if group.attributes.get("related_pin") == pin]
    if not power:
        raise DynamicError(f"{where}: {cell_name} has no internal power from {pin} to {output}")
    internal = sum(neighbours.lookup(power[0].find(kind), SLEW, load, f"{where} {cell_name} {kind}")
                   for kind in ("rise_power", "fall_power"))
    found["flip"] = (internal + load * vdd ** 2) * 1e3
    return found


def table(names, config, out, jobs, levels_path=block.LEVELS):
    """Every DML cell at every corner and load: dynamic figures beside the static ones."""
    levels = block.load_levels(levels_path)
    chosen = cfg.corners(config)
    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        started = []
        for corner in chosen:
            ours = liberty.read(ROOT / f"build/lib/fileadder_{corner.name}.lib")
            kit = liberty.read(ROOT / f"build/lib/neighbours_{corner.name}.lib")
            for cell, precharged in dml_cells(names):
                netlist = Path(out) / "extracted" / f"{cell.name}.spice"
                if cell.name not in levels:
                    raise DynamicError(f"{cell.name} has no precharge levels in {levels_path}")
                for load in load_points(cell, corner, ours):
                    future = pool.submit(simulate, cell, precharged, levels[cell.name], corner, netlist, load, out)
                    started.append((corner, cell, precharged, load, ours, kit, future))
        for corner, cell, precharged, load, ours, kit, future in started:
            where = f"{corner.name}, {load:g} pF"
            pin = [data for data in cell.inputs if data != "CLK"][0]
            output = cell.outputs[0]
            rows.append({
                "corner": corner.name, "cell": cell.name, "load": load, "dynamic": future.result(),
                "ours": static_figures(ours, cell.name, pin, output, precharged, load, corner.vdd, where),
                "kit": static_figures(kit, cell.neighbour, pin, output, precharged, load, corner.vdd, where),
            })
            print(f"dynamic: {cell.name} at {corner.name}, {load:g} pF done")
    return rows


# Report
def number(value, digits=3):
    """Three significant figures, with no negative zero."""
    if abs(value) < 5e-4:
        return "0"
    return f"{float(f'{value:.{digits}g}') + 0.0:g}"


def pair(first, second):
    return f"{number(first)} / {number(second)}"


def markdown(rows, corners, wires):
    lines = [
        "<!-- Written by make dynamic (python3 -m fileadder.dynamic) from the extracted cells and the "
        "Liberty files of both libraries; do not edit -->",
        "# Dynamic mode",
        "",
        "A DML gate runs dynamically when its clock toggles. The output is precharged to its rail while CLK is "
        "in precharge (low for a type A gate, high for a type B gate) and evaluates when CLK changes. This page "
        "gives what one cycle costs in time and energy, and beside each figure the static-mode figure of the "
        "same kind, from our Liberty file and from the kit neighbour's (ours / kit).",
        "",
        "Every edge, on CLK and on the data pins, is a straight ramp with a 20 to 80 % slew of "
        f"{SLEW:g} ns, and each clock phase lasts {PHASE * 1e9:g} ns. The loads are the first load of the "
        f"Liberty tables ({FIRST_LOAD:g} pF), {TABLE_LOAD:g} pF and the cell's own fanout-of-{FANOUT} load (four times the "
        "capacitance of its first data pin at that corner). The netlists are those of `signoff extract`.",
        "",
        "| Figure | Definition | Static figure beside it |",
        "|---|---|---|",
        "| Precharge | CLK at 50 % into precharge, to the output within 10 % of its precharge rail | "
        "Delay of the same output edge |",
        "| Evaluate from CLK | CLK at 50 % into evaluate, to the output at 50 %, with the inputs set so that "
        "the output flips | Delay of the same output edge |",
        "| Evaluate from data | A data pin at 50 %, with CLK already in evaluate, to the output at 50 % | "
        "Delay of the same output edge |",
        "| Energy, flipping | From VDD over one precharge and one evaluate phase, the output flipping | "
        "Rise plus fall internal energy plus the load's C V^2 |",
        "| Energy, holding | The same, with the output held at its precharge level | |",
        "| CLK energy | Drawn from the CLK source over the same cycle | |",
        "",
        "Each figure is the worst over the input states that give it. Where an unheaded type B gate's input "
        "must be high during precharge, that input switches together with CLK.",
    ]
    for corner in corners:
        lines += ["", f"## {corner.name}"]
        for cell in dict.fromkeys(row["cell"] for row in rows if row["corner"] == corner.name):
            chosen = sorted((row for row in rows if row["corner"] == corner.name and row["cell"] == cell),
                            key=lambda row: row["load"])
            neighbour = cell_table.get(cell).neighbour
            lines += ["", f"### {cell} (kit neighbour {neighbour})", "",
                      "| Load (pF) | Precharge (ns) | Static | Evaluate from CLK (ns) | Evaluate from data (ns) | "
                      "Static | Energy, flipping (fJ) | Static | Energy, holding (fJ) | CLK energy (fJ) |",
                      "|---|---|---|---|---|---|---|---|---|---|"]
            for row in chosen:
                dynamic, ours, kit = row["dynamic"], row["ours"], row["kit"]
                lines.append(
                    f"| {number(row['load'])} | {number(dynamic['precharge'][1])} | "
                    f"{pair(ours['precharge'], kit['precharge'])} | {number(dynamic['evaluate'][1])} | "
                    f"{number(dynamic['data'][1])} | {pair(ours['evaluate'], kit['evaluate'])} | "
                    f"{number(dynamic['flip'][1])} | {pair(ours['flip'], kit['flip'])} | "
                    f"{number(dynamic['hold'][1])} | {number(dynamic['clock'][1])} |")
    lines += ["", wiring_section(wires)]
    return "\n".join(lines)


def wiring_section(wires):
    return "\n".join([
        "## Output wiring",
        "",
        "The wire on an output is the sum of every capacitor that `signoff extract` puts on its net, coupling to "
        "other nets included. It is given for every output of every logic cell, beside the kit neighbour's wire "
        "on the pin of the same name. A dash marks a pin that the neighbour does not have. You can print the same "
        "table after `make extract` with `python3 -m fileadder.wiring`.",
        "",
        wiring.markdown(wires),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.dynamic")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=str(ROOT / "build"), help="folder holding extracted/, runs go to dynamic/")
    parser.add_argument("--doc", default=str(ROOT / "doc/dynamic.md"))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        config = cfg.load_config(args.config)
        names = config.get("library", {}).get("cells", [])
        wires = wiring.outputs(Path(args.out) / "extracted")
        rows = table(names, config, args.out, args.jobs)
        Path(args.doc).parent.mkdir(parents=True, exist_ok=True)
        Path(args.doc).write_text(markdown(rows, cfg.corners(config), wires))
        print(f"dynamic: wrote {args.doc}")
    except (DynamicError, ch.CharacteriseError, cfg.ConfigError, cell_table.CellError, liberty.LibertyError,
            block.BlockError, neighbours.NeighboursError, wiring.WiringError, OSError) as error:
        print(f"dynamic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
