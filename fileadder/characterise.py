"""Static-mode characterisation"""

import argparse
import itertools
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT
from fileadder import cells as cell_table
from fileadder import liberty
from fileadder import template as tpl

CONFIG = "signoff/central.toml"

# Kit index values, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
TABLE = {f"{i}.{j}": (slew, load) for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Held-pin capacitance point: second slew, first load
HELD_POINT = (1, 0)

# Breakpoints along each input ramp, so that the solver steps through the edge
RAMP_STEPS = 40

# Output within 1 % of its rail when a window ends
SETTLED = 0.01

MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Session:
    """One ngspice run: one arc table, one held-pin capacitance or the leakage states of a cell."""

    cell: str
    corner: Corner
    kind: str
    pin: str = ""
    side: tuple = ()


# Configuration
def project_path(name):
    path = Path(name)
    return path if path.is_absolute() else ROOT / path


def load_config(path):
    path = project_path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such configuration")
    with path.open("rb") as stream:
        config = tomllib.load(stream)
    included = config.get("include")
    if included:
        with project_path(included).open("rb") as stream:
            limits = tomllib.load(stream)
        merged = {}
        for entry in limits.get("corner", []) + config.get("corner", []):
            merged.setdefault(entry["name"], {}).update(entry)
        config["corner"] = list(merged.values())
    return config


def corners(config):
    found = []
    for entry in config.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise CharacteriseError(f"corner {entry.get('name', '?')} has no {missing}") from None
    if not found:
        raise CharacteriseError("the configuration has no corner")
    return found


def biases(config):
    return {entry["name"]: entry.get("bias", {}) for entry in config.get("cell", [])}


def bias_level(value, vdd):
    if value == "vdd":
        return vdd
    try:
        return float(value)
    except ValueError:
        raise CharacteriseError(f"bias {value!r} is neither vdd nor a number") from None


# Logic
def evaluate(expression, values):
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    python = re.sub(r"\b([A-Z]\w*)\b", lambda match: f"values[{match.group(1)!r}]", python)
    return bool(eval(python, {"values": values}))


def states(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def side_states(expression, pin, others, held):
    """Levels of the other signal pins for which the output follows pin, with its sense."""
    found = []
    for state in states(others):
        values = {**held, **state}
        low = evaluate(expression, {**values, pin: 0})
        high = evaluate(expression, {**values, pin: 1})
        if low != high:
            found.append((tuple(state.items()), "negative" if low else "positive"))
    if not found:
        raise CharacteriseError(f"no side state makes the output follow {pin} in {expression}")
    senses = {sense for _, sense in found}
    if len(senses) > 1:
        raise CharacteriseError(f"{pin} is not unate in {expression}")
    return [side for side, _ in found], senses.pop()


def slowest(by_side):
    """Per table point, the figures of the side state with the largest delay."""
    sides = list(by_side)
    points = by_side[sides[0]]
    chosen = {}
    for point in points:
        worst = max(sides, key=lambda side: (by_side[side][point]["delay"], side))
        chosen[point] = by_side[worst][point]
    return chosen


# Netlist
def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no extracted netlist; run signoff extract {CONFIG} {cell.name}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{cell.name}\s+(.*)$", text, re.M | re.I)
    if not match or not re.search(rf"^\.ends\b", text[match.end():], re.M | re.I):
        raise CharacteriseError(f"{path}: no complete .subckt {cell.name}")
    ports = match.group(1).split()
    if sorted(ports) != sorted(cell.ports):
        raise CharacteriseError(f"{path}: ports {' '.join(ports)} differ from {' '.join(cell.ports)}")
    if not re.search(r"^X\S*\s.*\bsg13_lv_[np]mos\b", text[match.end():], re.M | re.I):
        raise CharacteriseError(f"{path}: {cell.name} holds no transistor")
    return ports


# Decks
def header(session, netlist):
    corner = session.corner
    return [
        f"* {session.cell} {session.kind} {session.pin} at {corner.name}",
        f".lib {kit_root() / MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
    ]


def instance(cell, ports, levels):
    lines = [f"xdut {' '.join(port.lower() for port in ports)} {cell.name}", "vvss vss 0 0"]
    for pin, level in levels.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {level:g}")
    return lines


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def edge_times(slew, load):
    """Input ramp, window per edge and largest time step, in seconds, for one table point."""
    # The window lets a minimum-width PMOS settle at 0.3 pF; the step follows the fastest output edge
    ramp = slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    window = 2 * ramp + 1e-9 + 250e-9 * load
    step = (ramp + 20e-12 + 10e-9 * load) / 25
    return ramp, window, step


RAMP_START = 0.1e-9


def ramp_points(ramp, window, vdd):
    """PWL pairs of a rising ramp at RAMP_START and a falling one a window later."""
    points = [(0.0, 0.0)]
    points += [(RAMP_START + ramp * k / RAMP_STEPS, vdd * k / RAMP_STEPS) for k in range(RAMP_STEPS + 1)]
    points += [(RAMP_START + window + ramp * k / RAMP_STEPS, vdd * (1 - k / RAMP_STEPS))
               for k in range(RAMP_STEPS + 1)]
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def output_edges(session, sense):
    """Output edge after the input's rise and after its fall; none for a held pin."""
    if session.kind != "arc":
        return ()
    return ("fall", "rise") if sense == "negative" else ("rise", "fall")


def point_lines(session, output, slew, load, label, outputs):
    """Control lines for one point: both input edges, each output edge, energy and input charge."""
    vdd = session.corner.vdd
    pin = session.pin.lower()
    ramp, window, step = edge_times(slew, load)
    lines = [f"alter @v{pin}[pwl] = [ {ramp_points(ramp, window, vdd)} ]", f"alter cload = {load * 1e-12:.6e}",
             f"tran {step / 5:.4e} {RAMP_START + 2.01 * window:.6e} 0 {step:.4e}"]
    names = []
    for edge, (in_dir, begin) in enumerate((("rise", RAMP_START), ("fall", RAMP_START + window))):
        end = begin + window
        tail = end - 0.05 * window
        lines += [
            f"meas tran q{edge} integ i(vvdd) from={begin:.6e} to={end:.6e}",
            f"meas tran l{edge} avg i(vvdd) from={tail:.6e} to={end:.6e}",
            f"meas tran c{edge} integ i(v{pin}) from={begin:.6e} to={end:.6e}",
            f"meas tran v{edge} find v({output}) at={end:.6e}",
        ]
        names += [f"q{edge}", f"l{edge}", f"c{edge}", f"v{edge}"]
        if outputs:
            out_dir = outputs[edge]
            first, second = (SLEW_LOW, SLEW_HIGH) if out_dir == "rise" else (SLEW_HIGH, SLEW_LOW)
            lines += [
                f"meas tran d{edge} trig v({pin}) val={DELAY_LEVEL * vdd:.6g} {in_dir}=1 "
                f"targ v({output}) val={DELAY_LEVEL * vdd:.6g} {out_dir}=1",
                f"meas tran s{edge} trig v({output}) val={first * vdd:.6g} {out_dir}=1 "
                f"targ v({output}) val={second * vdd:.6g} {out_dir}=1",
            ]
            names += [f"d{edge}", f"s{edge}"]
    lines.append(f"echo \"point {label} {' '.join(f'{name}=$&{name}' for name in names)}\"")
    lines.append("destroy all")
    return lines, names


def arc_deck(session, cell, ports, netlist, held, sense, points):
    vdd = session.corner.vdd
    pin, output = session.pin.lower(), cell.outputs[0].lower()
    levels = {"VDD": vdd, **held, **{side: vdd * level for side, level in session.side}}
    # Each point alters this source, which must start with as many PWL pairs
    first_ramp, first_window, _ = edge_times(*next(iter(points.values())))
    lines = header(session, netlist) + instance(cell, ports, levels)
    lines += [f"v{pin} {pin} 0 pwl({ramp_points(first_ramp, first_window, vdd)})", f"cload {output} 0 1f", ".control"]
    names = []
    for label, (slew, load) in points.items():
        block, names = point_lines(session, output, slew, load, label, output_edges(session, sense))
        lines += block
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def leakage_deck(session, cell, ports, netlist, held, signal_pins):
    """Static power from every source, the inputs' too, because gate leakage flows through them."""
    vdd = session.corner.vdd
    lines = header(session, netlist)
    lines += instance(cell, ports, {"VDD": vdd, **held, **{pin: 0.0 for pin in signal_pins}})
    sources = " + ".join(f"v({node})*i(v{node})" for node in ["vdd"] + [pin.lower() for pin in [*held, *signal_pins]])
    lines.append(".control")
    for state in states(signal_pins):
        for pin, level in state.items():
            lines.append(f"alter v{pin.lower()} dc = {vdd * level:g}")
        lines += ["op", f"let power = -({sources})", f"echo \"state {when(state) or '-'} power $&power\"",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Runs
def spiceinit(folder):
    kit = kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise CharacteriseError(f"{kit / name}: the kit's compiled model is missing")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unknown model type|could not find", re.I)

# A failed measure is left to the parser, which names it
MEASURE_ERRORS = re.compile(r"^\s*error: (measure\s|&\w+: no such variable)", re.I)


def first_error(log):
    for line in log.splitlines():
        if ERRORS.search(line) and not MEASURE_ERRORS.match(line):
            return line.strip()
    return None


def simulate(deck, folder, label):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    problem = first_error(log)
    if result.returncode != 0 or problem:
        reason = problem or f"exit status {result.returncode}"
        raise CharacteriseError(f"{label}: ngspice failed ({reason}); see {folder / 'ngspice.log'}")
    return log


def parse_points(log, names, labels, label):
    """Every named figure of every point; a missing or empty one fails with its name."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "point":
            continue
        values = found.setdefault(words[1], {})
        for word in words[2:]:
            name, _, value = word.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                pass
    for point in labels:
        missing = [name for name in names if name not in found.get(point, {})]
        if missing:
            raise CharacteriseError(f"{label}, point {point}: {', '.join(missing)} did not cross its level")
    return found


def parse_states(log, count, label):
    leakage = {}
    for match in re.finditer(r"^state (\S+) power (\S*)$", log, re.M):
        try:
            leakage[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{label}: state {match.group(1)} has no static power") from None
    if len(leakage) != count:
        raise CharacteriseError(f"{label}: {len(leakage)} of {count} leakage states were measured")
    return leakage


# Figures
def point_figures(values, vdd, load, window, outputs):
    """Per input edge: input charge over swing (pF), energy (pJ), and the output's delay and slew (ns)."""
    figures = {}
    for edge, input_edge in enumerate(("rise", "fall")):
        output = outputs[edge] if outputs else None
        settled = values[f"v{edge}"] / vdd
        if output and abs(settled - (output == "rise")) > SETTLED:
            raise CharacteriseError(f"the output is at {settled:.3f} of VDD when the window ends")

        # Subtract the settled leakage and, on a rising output, the load's CV2
        supply = -values[f"q{edge}"] * vdd
        leak = -values[f"l{edge}"] * vdd * window
        internal = supply - leak - (load * 1e-12 * vdd ** 2 if output == "rise" else 0.0)
        charge = -values[f"c{edge}"] if input_edge == "rise" else values[f"c{edge}"]

        entry = {"capacitance": charge / vdd * 1e12, "energy": internal * 1e12}
        if output:
            entry.update(output=output, delay=values[f"d{edge}"] * 1e9, slew=values[f"s{edge}"] * 1e9)
        figures[input_edge] = entry
    return figures


def sessions(cell, corner, bias):
    """Every run of one cell at one corner: an arc table per pin and side state, held pins, leakage."""
    held = {pin: bias_level(value, corner.vdd) for pin, value in bias.items()}
    held_logic = {pin: int(level > corner.vdd / 2) for pin, level in held.items()}
    signal_pins = [pin for pin in cell.inputs if pin not in held]
    if len(cell.outputs) != 1:
        raise CharacteriseError(f"{cell.name} has outputs {', '.join(cell.outputs)}; only one output is handled")
    expression = cell.function[cell.outputs[0]]
    runs = []

    # Arc tables
    for pin in signal_pins:
        others = [other for other in signal_pins if other != pin]
        sides, sense = side_states(expression, pin, others, held_logic)
        for side in sides:
            runs.append((Session(cell.name, corner, "arc", pin, side), held, sense, TABLE))

    # Held pins, at a state where the output does not move
    for pin in held:
        i, j = HELD_POINT
        for state in states(signal_pins):
            values = {**held_logic, **state}
            if evaluate(expression, {**values, pin: 0}) == evaluate(expression, {**values, pin: 1}):
                others = {p: level for p, level in held.items() if p != pin}
                runs.append((Session(cell.name, corner, "held", pin, tuple(state.items())), others, "",
                             {f"{i}.{j}": (SLEWS[i], LOADS[j])}))
    return held, signal_pins, runs


def run_folder(out, session):
    tag = "_".join([session.kind, session.pin] + [f"{pin}{level}" for pin, level in session.side]).strip("_")
    return Path(out) / "characterise" / session.corner.name / session.cell / tag


def run_session(session, cell, ports, netlist, held, sense, points, out):
    label = f"{cell.name} at {session.corner.name}, {session.kind} {session.pin}".rstrip()
    deck, names = arc_deck(session, cell, ports, netlist, held, sense, points)
    measured = parse_points(simulate(deck, run_folder(out, session), label), names, list(points), label)
    outputs = output_edges(session, sense)
    figures = {}
    for point, (slew, load) in points.items():
        try:
            figures[point] = point_figures(measured[point], session.corner.vdd, load,
                                           edge_times(slew, load)[1], outputs)
        except CharacteriseError as error:
            raise CharacteriseError(f"{label}, point {point}: {error}") from None
    return figures


def run_leakage(session, cell, ports, netlist, held, signal_pins, out):
    label = f"{cell.name} at {session.corner.name}, leakage"
    deck = leakage_deck(session, cell, ports, netlist, held, signal_pins)
    power = parse_states(simulate(deck, run_folder(out, session), label), 2 ** len(signal_pins), label)
    return {state: watts * 1e12 for state, watts in power.items()}


def gather(cell, corner, done, leakage):
    """Liberty figures of one cell at one corner from its finished runs."""
    tables, capacitance = {}, {}
    for (session, sense), figures in done:
        points = list(figures)
        charge = {edge: statistics.median(figures[point][edge]["capacitance"] for point in points)
                  for edge in ("rise", "fall")}
        previous = capacitance.get(session.pin)
        capacitance[session.pin] = charge if previous is None else \
            {edge: max(previous[edge], charge[edge]) for edge in charge}
        if session.kind != "arc":
            continue
        entry = tables.setdefault(session.pin, {"sense": sense, "sides": {}})
        by_output = {}
        for point in points:
            for input_edge in ("rise", "fall"):
                figure = figures[point][input_edge]
                by_output.setdefault(figure["output"], {})[point] = figure
        entry["sides"][session.side] = by_output

    for pin, entry in tables.items():
        sides = entry.pop("sides")
        entry["edges"] = {edge: slowest({side: sides[side][edge] for side in sides}) for edge in ("rise", "fall")}
    return {"cell": cell.name, "corner": corner.name, "tables": tables, "capacitance": capacitance,
            "leakage": leakage}


def area(cell):
    return cell.sites * tpl.SITE_WIDTH * tpl.HEIGHT / 1e6


def characterise(names, config, out, jobs, corner_names=None):
    chosen = [corner for corner in corners(config) if not corner_names or corner.name in corner_names]
    if corner_names and len(chosen) != len(set(corner_names)):
        raise CharacteriseError(f"unknown corner among {', '.join(corner_names)}")
    bias = biases(config)
    logic = [cell_table.get(name) for name in names]
    logic = [cell for cell in logic if cell.kind == "logic"]
    results = {corner.name: {} for corner in chosen}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # Start every run
        started = []
        for corner in chosen:
            for cell in logic:
                netlist = (Path(out) / "extracted" / f"{cell.name}.spice").resolve()
                ports = read_netlist(netlist, cell)
                held, signal_pins, runs = sessions(cell, corner, bias.get(cell.name, {}))
                arcs = [((session, sense), pool.submit(run_session, session, cell, ports, netlist, others, sense,
                                                       points, out))
                        for session, others, sense, points in runs]
                leak = pool.submit(run_leakage, Session(cell.name, corner, "leakage"), cell, ports, netlist, held,
                                   signal_pins, out)
                started.append((cell, corner, arcs, leak))
                print(f"characterise: {cell.name} at {corner.name}, {len(runs) + 1} runs started")

        # Collect them in order
        for cell, corner, arcs, leak in started:
            done = [(key, future.result()) for key, future in arcs]
            results[corner.name][cell.name] = gather(cell, corner, done, leak.result())
            print(f"characterise: {cell.name} at {corner.name} done")
    return chosen, results


# Liberty
def liberty_text(name, corner, cells, source):
    """Liberty text of one corner. cells: (cell, area, figures or None) in library order."""
    delay_template, power_template = "delay_7x7", "energy_7x7"
    lines = [
        f"/* {name}: written by fileadder.characterise from {source} */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.001;",
        "  default_input_pin_cap : 0.001;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {SLEWS[-1]:g};",
        f"  input_threshold_pct_fall : {DELAY_LEVEL * 100:g};",
        f"  input_threshold_pct_rise : {DELAY_LEVEL * 100:g};",
        f"  output_threshold_pct_fall : {DELAY_LEVEL * 100:g};",
        f"  output_threshold_pct_rise : {DELAY_LEVEL * 100:g};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({delay_template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{liberty.format_list(SLEWS)}");',
        f'    index_2 ("{liberty.format_list(LOADS)}");',
        "  }",
        f"  power_lut_template ({power_template}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{liberty.format_list(SLEWS)}");',
        f'    index_2 ("{liberty.format_list(LOADS)}");',
        "  }",
    ]
    for cell, area, figures in cells:
        lines += [f"  cell ({cell.name}) {{", f"    area : {area:.6g};"]
        if figures is None:
            lines += [f"    cell_footprint : {cell.kind};", "    dont_touch : true;", "    dont_use : true;"]
            if cell.kind == "fill":
                lines.append("    is_filler_cell : true;")
            lines.append("  }")
            continue
        leakage = figures["leakage"]
        lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.6g};")
        for state, power in leakage.items():
            lines += ["    leakage_power () {", f"      value : {power:.6g};", f'      when : "{state}";', "    }"]
        for output in cell.outputs:
            lines += [f"    pin ({output}) {{", '      direction : "output";',
                      f'      function : "{liberty.expression(cell.function[output])}";',
                      f"      max_capacitance : {LOADS[-1]:g};"]
            for pin, arc_table in figures["tables"].items():
                lines += ["      timing () {", f'        related_pin : "{pin}";',
                          f"        timing_sense : {arc_table['sense']}_unate;",
                          "        timing_type : combinational;"]
                for edge in ("rise", "fall"):
                    points = arc_table["edges"][edge]
                    for kind, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                        rows = [[points[f"{i}.{j}"][key] for j in range(len(LOADS))] for i in range(len(SLEWS))]
                        lines += liberty.lookup(kind, delay_template, rows, SLEWS, LOADS, 8)
                lines.append("      }")
            for pin, arc_table in figures["tables"].items():
                lines += ["      internal_power () {", f'        related_pin : "{pin}";']
                for edge in ("rise", "fall"):
                    points = arc_table["edges"][edge]
                    rows = [[points[f"{i}.{j}"]["energy"] for j in range(len(LOADS))] for i in range(len(SLEWS))]
                    lines += liberty.lookup(f"{edge}_power", power_template, rows, SLEWS, LOADS, 8)
                lines.append("      }")
            lines.append("    }")
        for pin in cell.inputs:
            charge = figures["capacitance"][pin]
            lines += [f"    pin ({pin}) {{", '      direction : "input";',
                      f"      max_transition : {SLEWS[-1]:g};",
                      f"      capacitance : {(charge['rise'] + charge['fall']) / 2:.6g};",
                      f"      rise_capacitance : {charge['rise']:.6g};",
                      f"      fall_capacitance : {charge['fall']:.6g};", "    }"]
        lines.append("  }")
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.characterise")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the configuration)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        config = load_config(args.config)
        names = args.cells or config.get("library", {}).get("cells", [])
        chosen, results = characterise(names, config, args.out, args.jobs, args.corner)
        (Path(args.out) / "lib").mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            name = f"fileadder_{corner.name}"
            entries = [(cell, area(cell), results[corner.name].get(cell.name)) for cell in
                       map(cell_table.get, names)]
            path = Path(args.out) / "lib" / f"{name}.lib"
            path.write_text(liberty_text(name, corner, entries, "build/extracted/*.spice"))
            print(f"characterise: wrote {path}")
    except (CharacteriseError, cell_table.CellError, liberty.LibertyError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
