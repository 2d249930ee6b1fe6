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

# A disabled driver gives at most this share of its on current
OFF_CURRENT = 0.1

OPPOSITE = {"positive": "negative", "negative": "positive"}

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
    """One ngspice run of one cell at one corner.

    kind is arc, enable, disable (three-state arcs), held (a biased pin's capacitance),
    off (a three-state output's capacitance) or leakage. partner is the pin that switches
    as the complement of pin; level is the enabled output level of a three-state arc."""

    cell: str
    corner: Corner
    kind: str
    pin: str = ""
    side: tuple = ()
    partner: str = ""
    level: int = 0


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


def legals(config):
    default = config.get("library", {}).get("legal", "")
    found = {}
    for entry in config.get("cell", []):
        legal = entry.get("legal", default)
        if legal:
            found[entry["name"]] = legal
    return found


PAIR = re.compile(r"\(?\s*([A-Za-z]\w*)\s*\^\s*([A-Za-z]\w*)\s*\)?")


def pairs(legal):
    """(leader, follower) for each complementary pair of a legal expression such as (A ^ AN) & (B ^ BN)."""
    if not legal.strip():
        return []
    terms = [term.strip() for term in legal.split("&")]
    found = []
    for term in terms:
        match = PAIR.fullmatch(term)
        if not match:
            raise CharacteriseError(f"legal {legal!r}: {term!r} is not a pair such as (A ^ AN)")
        found.append(match.groups())
    names = [name for pair in found for name in pair]
    if len(names) != len(set(names)):
        raise CharacteriseError(f"legal {legal!r}: a pin is in two pairs")
    return found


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


def complete(values, followers):
    """Levels with every follower set to the complement of its leader."""
    return {**values, **{follower: 1 - values[leader] for follower, leader in followers.items() if leader in values}}


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def output_level(expression, off, values):
    """1 or 0, or None while a three-state output is off."""
    if off and evaluate(off, values):
        return None
    return int(evaluate(expression, values))


def classify(expression, pin, others, held, off="", followers=None):
    """Side states in which the output follows pin, with its sense, and side states in which pin
    turns a three-state output on, as (side, enabling level, driven level)."""
    followers = followers or {}
    follows, switches = [], []
    for state in states(others):
        values = {**held, **state}
        low = output_level(expression, off, complete({**values, pin: 0}, followers))
        high = output_level(expression, off, complete({**values, pin: 1}, followers))
        side = tuple(complete(state, followers).items())
        if low == high:
            continue
        if low is None or high is None:
            switches.append((side, 1, high) if low is None else (side, 0, low))
        else:
            follows.append((side, "negative" if low else "positive"))
    senses = {sense for _, sense in follows}
    if len(senses) > 1:
        raise CharacteriseError(f"{pin} is not unate in {expression}")
    if follows and switches:
        raise CharacteriseError(f"{pin} both drives and enables the output; such a cell is not handled")
    if not follows and not switches:
        raise CharacteriseError(f"no side state makes the output follow {pin} in {expression}")
    return [side for side, _ in follows], (senses.pop() if senses else ""), switches


def side_states(expression, pin, others, held):
    """Levels of the other signal pins for which the output follows pin, with its sense."""
    sides, sense, _ = classify(expression, pin, others, held)
    if not sides:
        raise CharacteriseError(f"no side state makes the output follow {pin} in {expression}")
    return sides, sense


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


def ramp_points(ramp, window, vdd, inverted=False):
    """PWL pairs of a rising ramp at RAMP_START and a falling one a window later, or the reverse."""
    points = [(0.0, 0.0)]
    points += [(RAMP_START + ramp * k / RAMP_STEPS, vdd * k / RAMP_STEPS) for k in range(RAMP_STEPS + 1)]
    points += [(RAMP_START + window + ramp * k / RAMP_STEPS, vdd * (1 - k / RAMP_STEPS))
               for k in range(RAMP_STEPS + 1)]
    if inverted:
        points = [(time, vdd - level) for time, level in points]
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def input_edges(session, sense):
    """The switching pin's two edges; a three-state arc starts with the edge that turns the output on."""
    if session.kind in ("enable", "disable") and sense == "negative":
        return ("fall", "rise")
    return ("rise", "fall")


def output_edges(session, sense):
    """Output edge after each input edge (None where the output stays); none for a capacitance run."""
    if session.kind == "arc":
        return ("fall", "rise") if sense == "negative" else ("rise", "fall")
    if session.kind == "enable":
        return ("rise" if session.level else "fall", None)
    if session.kind == "disable":
        return (None, None)
    return ()


def point_lines(session, output, slew, load, label, outputs, edges=("rise", "fall")):
    """Control lines for one point: both input edges, each output edge, energy and input charge."""
    vdd = session.corner.vdd
    pin = session.pin.lower()
    partner = session.partner.lower()
    inverted = edges[0] == "fall"
    ramp, window, step = edge_times(slew, load)
    lines = [f"alter @v{pin}[pwl] = [ {ramp_points(ramp, window, vdd, inverted)} ]"]
    if partner:
        lines.append(f"alter @v{partner}[pwl] = [ {ramp_points(ramp, window, vdd, not inverted)} ]")
    if session.kind in ("arc", "enable"):
        lines.append(f"alter cload = {load * 1e-12:.6e}")
    lines.append(f"tran {step / 5:.4e} {RAMP_START + 2.01 * window:.6e} 0 {step:.4e}")
    names = []
    for edge, begin in enumerate((RAMP_START, RAMP_START + window)):
        in_dir = edges[edge]
        end = begin + window
        tail = end - 0.05 * window
        lines += [
            f"meas tran q{edge} integ i(vvdd) from={begin:.6e} to={end:.6e}",
            f"meas tran l{edge} avg i(vvdd) from={tail:.6e} to={end:.6e}",
            f"meas tran c{edge} integ i(v{pin}) from={begin:.6e} to={end:.6e}",
            f"meas tran v{edge} find v({output}) at={end:.6e}",
        ]
        names += [f"q{edge}", f"l{edge}", f"c{edge}", f"v{edge}"]
        if partner:
            lines.append(f"meas tran k{edge} integ i(v{partner}) from={begin:.6e} to={end:.6e}")
            names.append(f"k{edge}")
        out_dir = outputs[edge] if outputs else None
        if out_dir:
            first, second = (SLEW_LOW, SLEW_HIGH) if out_dir == "rise" else (SLEW_HIGH, SLEW_LOW)
            lines += [
                f"meas tran d{edge} trig v({pin}) val={DELAY_LEVEL * vdd:.6g} {in_dir}=1 "
                f"targ v({output}) val={DELAY_LEVEL * vdd:.6g} {out_dir}=1",
                f"meas tran s{edge} trig v({output}) val={first * vdd:.6g} {out_dir}=1 "
                f"targ v({output}) val={second * vdd:.6g} {out_dir}=1",
            ]
            names += [f"d{edge}", f"s{edge}"]

    # Disable: the driver has let go when the clamp current is down to a tenth of its on value
    if session.kind == "disable":
        start = RAMP_START + window
        lines += [
            f"meas tran on find i(vclamp) at={start - 0.05 * window:.6e}",
            f"let upper = {1 - OFF_CURRENT:g} * on",
            f"let lower = {OFF_CURRENT:g} * on",
            f"meas tran x1 trig v({pin}) val={DELAY_LEVEL * vdd:.6g} {edges[1]}=1 "
            f"targ i(vclamp) val=$&lower cross=1 from={start:.6e}",
            f"meas tran y1 trig i(vclamp) val=$&upper cross=1 from={start:.6e} "
            f"targ i(vclamp) val=$&lower cross=1 from={start:.6e}",
        ]
        names += ["on", "x1", "y1"]
    lines.append(f"echo \"point {label} {' '.join(f'{name}=$&{name}' for name in names)}\"")
    lines.append("destroy all")
    return lines, names


def arc_deck(session, cell, ports, netlist, held, sense, points):
    vdd = session.corner.vdd
    pin, output = session.pin.lower(), cell.outputs[0].lower()
    partner = session.partner.lower()
    edges = input_edges(session, sense)
    levels = {"VDD": vdd, **held, **{side: vdd * level for side, level in session.side}}
    lines = header(session, netlist) + instance(cell, ports, levels)

    # Each point alters these sources, which must start with as many PWL pairs
    first_ramp, first_window, _ = edge_times(*next(iter(points.values())))
    inverted = edges[0] == "fall"
    lines.append(f"v{pin} {pin} 0 pwl({ramp_points(first_ramp, first_window, vdd, inverted)})")
    if partner:
        lines.append(f"v{partner} {partner} 0 pwl({ramp_points(first_ramp, first_window, vdd, not inverted)})")

    # Output: a load, the other rail before an enable, or a clamp one tenth of the swing off the driven level
    if session.kind in ("arc", "enable"):
        lines.append(f"cload {output} 0 1f")
    if session.kind == "enable":
        lines.append(f".ic v({output})={vdd * (1 - session.level):g}")
    if session.kind == "disable":
        lines.append(f"vclamp {output} 0 {vdd * (0.9 if session.level else 0.1):g}")
    lines.append(".control")
    names = []
    outputs = output_edges(session, sense)
    for label, (slew, load) in points.items():
        block, names = point_lines(session, output, slew, load, label, outputs, edges)
        lines += block
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def leakage_deck(session, cell, ports, netlist, held, signal_pins, followers=None):
    """Static power from every source, the inputs' too, because gate leakage flows through them."""
    followers = followers or {}
    vdd = session.corner.vdd
    leaders = [pin for pin in signal_pins if pin not in followers]
    lines = header(session, netlist)
    lines += instance(cell, ports, {"VDD": vdd, **held, **{pin: 0.0 for pin in signal_pins}})
    sources = " + ".join(f"v({node})*i(v{node})" for node in ["vdd"] + [pin.lower() for pin in [*held, *signal_pins]])
    lines.append(".control")
    for state in states(leaders):
        state = complete(state, followers)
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
def point_figures(values, vdd, load, window, outputs, edges=("rise", "fall")):
    """Per input edge: input charge over swing (pF), energy (pJ), and the output's delay and slew (ns).

    A partner's charge is given as partner_capacitance, and a disable run's delay under the second edge."""
    figures = {}
    for edge, input_edge in enumerate(edges):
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
        if f"k{edge}" in values:
            partner_charge = values[f"k{edge}"] if input_edge == "rise" else -values[f"k{edge}"]
            entry["partner_capacitance"] = partner_charge / vdd * 1e12
        if output:
            entry.update(output=output, delay=values[f"d{edge}"] * 1e9, slew=values[f"s{edge}"] * 1e9)
        if edge == 1 and "x1" in values:
            if abs(values["on"]) < 1e-9:
                raise CharacteriseError(f"the clamp carries {values['on']:.3g} A while the driver is on")
            entry.update(delay=values["x1"] * 1e9, slew=values["y1"] * 1e9)
        figures[input_edge] = entry
    return figures


# Disable runs clamp the output, so only the input slew matters
DISABLE_POINTS = {f"{i}.0": (slew, LOADS[0]) for i, slew in enumerate(SLEWS)}


def sessions(cell, corner, bias, legal=""):
    """Every run of one cell at one corner: arc tables per pin and side state, held pins, off outputs."""
    held = {pin: bias_level(value, corner.vdd) for pin, value in bias.items()}
    held_logic = {pin: int(level > corner.vdd / 2) for pin, level in held.items()}
    signal_pins = [pin for pin in cell.inputs if pin not in held]
    if len(cell.outputs) != 1:
        raise CharacteriseError(f"{cell.name} has outputs {', '.join(cell.outputs)}; only one output is handled")
    output = cell.outputs[0]
    expression = cell.function[output]
    off = cell.three_state.get(output, "")
    followers = {}
    for leader, follower in pairs(legal):
        if leader not in signal_pins or follower not in signal_pins:
            raise CharacteriseError(f"{cell.name}: legal pair {leader} ^ {follower} is not two signal inputs")
        followers[follower] = leader
    partner_of = {leader: follower for follower, leader in followers.items()}
    leaders = [pin for pin in signal_pins if pin not in followers]
    runs = []

    # Arc tables, and enable and disable tables of a three-state output
    for pin in leaders:
        others = [other for other in leaders if other != pin]
        sides, sense, switches = classify(expression, pin, others, held_logic, off, followers)
        partner = partner_of.get(pin, "")
        for side in sides:
            runs.append((Session(cell.name, corner, "arc", pin, side, partner), held, sense, TABLE))
        for side, enabling, level in switches:
            enable_sense = "positive" if enabling else "negative"
            runs.append((Session(cell.name, corner, "enable", pin, side, partner, level), held, enable_sense, TABLE))
            runs.append((Session(cell.name, corner, "disable", pin, side, partner, level), held, enable_sense,
                         DISABLE_POINTS))

    # Held pins, at a state where the output does not move
    i, j = HELD_POINT
    for pin in held:
        for state in states(leaders):
            values = complete({**held_logic, **state}, followers)
            if output_level(expression, off, {**values, pin: 0}) == output_level(expression, off, {**values, pin: 1}):
                others = {p: level for p, level in held.items() if p != pin}
                side = tuple(complete(state, followers).items())
                runs.append((Session(cell.name, corner, "held", pin, side), others, "",
                             {f"{i}.{j}": (SLEWS[i], LOADS[j])}))

    # A three-state output driven from outside while it is off
    if off:
        for state in states(leaders):
            values = complete({**held_logic, **state}, followers)
            if output_level(expression, off, values) is None:
                side = tuple(complete(state, followers).items())
                runs.append((Session(cell.name, corner, "off", output, side), held, "",
                             {f"{i}.{j}": (SLEWS[i], LOADS[j])}))
    return held, signal_pins, followers, runs


def run_folder(out, session):
    tag = "_".join([session.kind, session.pin] + [f"{pin}{level}" for pin, level in session.side]).strip("_")
    return Path(out) / "characterise" / session.corner.name / session.cell / tag


def run_session(session, cell, ports, netlist, held, sense, points, out):
    label = f"{cell.name} at {session.corner.name}, {session.kind} {session.pin}".rstrip()
    deck, names = arc_deck(session, cell, ports, netlist, held, sense, points)
    measured = parse_points(simulate(deck, run_folder(out, session), label), names, list(points), label)
    outputs = output_edges(session, sense)
    edges = input_edges(session, sense)
    figures = {}
    for point, (slew, load) in points.items():
        try:
            figures[point] = point_figures(measured[point], session.corner.vdd, load,
                                           edge_times(slew, load)[1], outputs, edges)
        except CharacteriseError as error:
            raise CharacteriseError(f"{label}, point {point}: {error}") from None
    return figures


def run_leakage(session, cell, ports, netlist, held, signal_pins, followers, out):
    label = f"{cell.name} at {session.corner.name}, leakage"
    deck = leakage_deck(session, cell, ports, netlist, held, signal_pins, followers)
    count = 2 ** (len(signal_pins) - len(followers))
    power = parse_states(simulate(deck, run_folder(out, session), label), count, label)
    return {state: watts * 1e12 for state, watts in power.items()}


def largest(capacitance, pin, charge):
    previous = capacitance.get(pin)
    capacitance[pin] = charge if previous is None else {edge: max(previous[edge], charge[edge]) for edge in charge}


def gather(cell, corner, done, leakage):
    """Liberty figures of one cell at one corner from its finished runs.

    tables is keyed by (related pin, timing type); each holds the sense, the partner and the
    slowest side state's figures per output edge."""
    tables, capacitance = {}, {}
    for (session, sense), figures in done:
        points = list(figures)
        first = next(iter(figures.values()))
        charge = {edge: statistics.median(figures[point][edge]["capacitance"] for point in points)
                  for edge in ("rise", "fall")}
        largest(capacitance, session.pin, charge)
        if "partner_capacitance" in first["rise"]:
            # The partner's edges are the opposite of the pin's
            charge = {edge: statistics.median(figures[point][other]["partner_capacitance"] for point in points)
                      for edge, other in (("rise", "fall"), ("fall", "rise"))}
            largest(capacitance, session.partner, charge)
        if session.kind not in ("arc", "enable", "disable"):
            continue

        kind = {"arc": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}[session.kind]
        second = input_edges(session, sense)[1]
        if session.kind == "disable":
            # The disabling edge is the opposite of the enabling one
            sense = OPPOSITE[sense]
        entry = tables.setdefault((session.pin, kind), {"sense": sense, "partner": session.partner, "sides": {}})
        by_output = {}
        for point in points:
            if session.kind == "disable":
                # Going off from high is the fall entry, from low the rise entry
                by_output.setdefault("fall" if session.level else "rise", {})[point] = figures[point][second]
                continue
            for input_edge in ("rise", "fall"):
                figure = figures[point][input_edge]
                if "output" in figure:
                    by_output.setdefault(figure["output"], {})[point] = figure
        for edge, chosen in by_output.items():
            entry["sides"].setdefault(edge, {})[session.side] = chosen

    for entry in tables.values():
        sides = entry.pop("sides")
        entry["edges"] = {edge: slowest(sides[edge]) for edge in ("rise", "fall") if edge in sides}
    return {"cell": cell.name, "corner": corner.name, "tables": tables, "capacitance": capacitance,
            "leakage": leakage}


def area(cell):
    return cell.sites * tpl.SITE_WIDTH * tpl.HEIGHT / 1e6


def characterise(names, config, out, jobs, corner_names=None):
    chosen = [corner for corner in corners(config) if not corner_names or corner.name in corner_names]
    if corner_names and len(chosen) != len(set(corner_names)):
        raise CharacteriseError(f"unknown corner among {', '.join(corner_names)}")
    bias = biases(config)
    legal = legals(config)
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
                held, signal_pins, followers, runs = sessions(cell, corner, bias.get(cell.name, {}),
                                                              legal.get(cell.name, ""))
                arcs = [((session, sense), pool.submit(run_session, session, cell, ports, netlist, others, sense,
                                                       points, out))
                        for session, others, sense, points in runs]
                leak = pool.submit(run_leakage, Session(cell.name, corner, "leakage"), cell, ports, netlist, held,
                                   signal_pins, followers, out)
                started.append((cell, corner, arcs, leak))
                print(f"characterise: {cell.name} at {corner.name}, {len(runs) + 1} runs started")

        # Collect them in order
        for cell, corner, arcs, leak in started:
            done = [(key, future.result()) for key, future in arcs]
            results[corner.name][cell.name] = gather(cell, corner, done, leak.result())
            print(f"characterise: {cell.name} at {corner.name} done")
    return chosen, results


# Liberty
def capacitance_lines(charge):
    return [f"      capacitance : {(charge['rise'] + charge['fall']) / 2:.6g};",
            f"      rise_capacitance : {charge['rise']:.6g};",
            f"      fall_capacitance : {charge['fall']:.6g};"]


def timing_entries(tables):
    """(related pin, timing type, sense, table) of every arc; a pair's partner gets the same tables
    with the opposite sense, because both wires switch at once."""
    for (pin, kind), entry in tables.items():
        yield pin, kind, entry["sense"], entry
        if entry.get("partner"):
            yield entry["partner"], kind, OPPOSITE[entry["sense"]], entry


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
                      f'      function : "{liberty.expression(cell.function[output])}";']
            off = cell.three_state.get(output)
            if off:
                lines.append(f'      three_state : "{liberty.expression(off)}";')
                lines += capacitance_lines(figures["capacitance"][output])
            lines.append(f"      max_capacitance : {LOADS[-1]:g};")
            for related, kind, sense, arc_table in timing_entries(figures["tables"]):
                lines += ["      timing () {", f'        related_pin : "{related}";',
                          f"        timing_sense : {sense}_unate;", f"        timing_type : {kind};"]
                for edge in ("rise", "fall"):
                    points = arc_table["edges"].get(edge)
                    if points is None:
                        continue
                    for table_kind, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                        rows = [[points.get(f"{i}.{j}", points.get(f"{i}.0"))[key] for j in range(len(LOADS))]
                                for i in range(len(SLEWS))]
                        lines += liberty.lookup(table_kind, delay_template, rows, SLEWS, LOADS, 8)
                lines.append("      }")

            # Energy under the pin that leads a pair only, so that one event is counted once
            for (pin, kind), arc_table in figures["tables"].items():
                if kind == "three_state_disable":
                    continue
                lines += ["      internal_power () {", f'        related_pin : "{pin}";']
                for edge in ("rise", "fall"):
                    points = arc_table["edges"].get(edge)
                    if points is None:
                        continue
                    rows = [[points[f"{i}.{j}"]["energy"] for j in range(len(LOADS))] for i in range(len(SLEWS))]
                    lines += liberty.lookup(f"{edge}_power", power_template, rows, SLEWS, LOADS, 8)
                lines.append("      }")
            lines.append("    }")
        for pin in cell.inputs:
            lines += [f"    pin ({pin}) {{", '      direction : "input";', f"      max_transition : {SLEWS[-1]:g};"]
            lines += capacitance_lines(figures["capacitance"][pin])
            lines.append("    }")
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
