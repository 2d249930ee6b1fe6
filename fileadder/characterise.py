"""Static-mode characterisation"""

import argparse
import itertools
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT
from fileadder import cells as cell_table
from fileadder import config as cfg
from fileadder import kit
from fileadder import liberty
from fileadder import refine
from fileadder import template as tpl
from fileadder.liberty import OPPOSITE
from fileadder.ngspice import SpiceError as CharacteriseError
from fileadder.ngspice import kit_root, parse_points, parse_states, printed_nets, simulate

CONFIG = "signoff/central.toml"

# Kit index values, ns and pF, which every table starts from before refinement
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Points of one ngspice run of a table; a longer list is split
POINTS_PER_RUN = len(SLEWS) * len(LOADS)

# Tables refining at once
REFINING = 64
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

# Latch constraints: the kit's constraint index, in ns
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
CONSTRAINT_TABLE = {f"{i}.{j}": (data, clock) for i, data in enumerate(CONSTRAINT_SLEWS)
                    for j, clock in enumerate(CONSTRAINT_SLEWS)}
PULSE_TABLE = {f"{i}": (slew,) for i, slew in enumerate(CONSTRAINT_SLEWS)}
CONSTRAINTS = ("setup", "hold", "pulse")

# Bisection: 1 ps, at most 10 simulations a point
RESOLUTION = 1e-12
MOST_STEPS = 10

# A trial passes when every output sits within 10 % of its rail for the last quarter of the settling
# time, and, where the outputs must hold, neither of them has crossed half the swing on the way
SETTLE = 1e-9
HELD_BAND = 0.1
GLITCH = 0.5

# Largest gap tried, beyond half of both ramps
REACH = 0.5e-9

# Breakpoints along each constraint edge; the step limit then follows the slower ramp
EDGE_BREAKS = 8

# Setup and hold points are bracketed 512 ps either way, so that ten halvings reach 1 ps: the first
# around zero, the first step along each axis around its neighbour, because a constraint moves by at
# most half the change of a ramp (415 ps between the first two index values) and a delay, and the rest
# around a guess extrapolated from their neighbours. The latch's hold bends sharply between the
# middle slews, where an extrapolated guess missed by 200 ps. These brackets are halved without
# checking their ends, and a bound outside one fails the run. Pulse widths are smoother, so their
# later points take a narrow bracket whose ends are checked first.
FIRST_GUESS = 0.0
WIDE_SPAN = 512e-12
NEAR_SPAN = 64e-12

# Sessions with a load on every output
LOADED = ("arc", "enable", "edge")

MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
DIODE_MODELS = "libs.tech/ngspice/models/cornerDIO.lib"

# The kit's dantenna model steps its current where its breakdown term starts near 0 V, and at a
# relative tolerance under 5e-3 ngspice takes millions of steps through one rising edge (ten minutes
# and more a corner). Diode decks are solved at 1e-2, which gave the charges of 1e-4 within 0.2 %.
DIODE_RELTOL = "1e-2"


@dataclass(frozen=True)
class Session:
    """One ngspice run of one cell at one corner.

    kind is arc, enable, disable (three-state arcs), edge (a latch opening), held (a biased pin's
    capacitance), off (a three-state output's capacitance), diode (the pin capacitance of a cell with
    no output), setup, hold, pulse (latch constraint tables) or leakage. partner is the pin that
    switches as the complement of pin. level is the enabled output level of a three-state arc, the
    level that a latch opening writes, or the data edge of a constraint (1 rising). output is the
    output measured, empty for a cell's only one."""

    cell: str
    corner: cfg.Corner
    kind: str
    pin: str = ""
    side: tuple = ()
    partner: str = ""
    level: int = 0
    output: str = ""
    related: str = ""


def classify(expression, pin, others, held, off="", followers=None):
    """Side states in which the output follows pin, with its sense, and side states in which pin
    turns a three-state output on, as (side, enabling level, driven level)."""
    followers = followers or {}
    follows, switches = [], []
    for state in cfg.states(others):
        values = {**held, **state}
        low = cfg.output_level(expression, off, cfg.complete({**values, pin: 0}, followers))
        high = cfg.output_level(expression, off, cfg.complete({**values, pin: 1}, followers))
        side = tuple(cfg.complete(state, followers).items())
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
def read_netlist(path, cell, device=r"sg13_lv_[np]mos"):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no extracted netlist; run signoff extract with {cell.name}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{cell.name}\s+(.*)$", text, re.M | re.I)
    if not match or not re.search(rf"^\.ends\b", text[match.end():], re.M | re.I):
        raise CharacteriseError(f"{path}: no complete .subckt {cell.name}")
    ports = match.group(1).split()
    if sorted(ports) != sorted(cell.ports):
        raise CharacteriseError(f"{path}: ports {' '.join(ports)} differ from {' '.join(cell.ports)}")
    if not re.search(rf"^X\S*\s.*\b{device}\b", text[match.end():], re.M | re.I):
        kind = "transistor" if device.startswith("sg13_lv") else device
        raise CharacteriseError(f"{path}: {cell.name} holds no {kind}")
    return ports


# Decks
def header(session, netlist, reltol="1e-4"):
    corner = session.corner
    return [
        f"* {session.cell} {session.kind} {session.pin} at {corner.name}",
        f".lib {kit_root() / MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        # A fine charge tolerance keeps the step inside a 15 ps output edge during a slow input ramp
        f".option method=gear reltol={reltol} chgtol=1e-16",
    ]


def instance(cell, ports, levels):
    lines = [f"xdut {' '.join(port.lower() for port in ports)} {cell.name}", "vvss vss 0 0"]
    for pin, level in levels.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {level:g}")
    return lines


def edge_times(slew, load):
    """Input ramp, window per edge and largest time step, in seconds, for one table point."""
    # The window lets a minimum-width PMOS settle at 0.3 pF; the step follows the fastest output edge
    ramp = slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    window = 2 * ramp + 1e-9 + 250e-9 * load
    step = (ramp + 20e-12 + 10e-9 * load) / 25
    return ramp, window, step


RAMP_START = 0.1e-9

# Enable runs hold the output at the other rail as the arcs check of signoff does, because an output
# released from an initial condition 0.1 ns before the edge gave sg13g2_ebufn_2 a 6 % slower enable.
# The output floats at the operating point, a conductance to the other rail ramps on and off at
# PULL_SHARES of HOLD, and the enabling edge starts half its ramp after HOLD. The conductance gives a
# time constant of PULL_TAU times HOLD on the load plus PULL_OWN. signoff lengthens HOLD at large loads
# (the kit buffer's from about 30 fF), which moved that buffer's enable delay by less than 0.2 %.
HOLD = 2e-9
PULL_SHARES = (0.2156, 0.2312, 0.9644, 0.98)
PULL_TAU = 0.065
PULL_OWN = 20e-15


def edge_start(session, ramp):
    """Time at which the first input edge starts."""
    return HOLD + ramp / 2 if session.kind == "enable" else RAMP_START


def pull_points(load):
    """PWL pairs of the holding conductance, in siemens, for one load in pF."""
    conductance = (load * 1e-12 + PULL_OWN) / (PULL_TAU * HOLD)
    on, full, easing, off = (share * HOLD for share in PULL_SHARES)
    points = [(0.0, 0.0), (on, 0.0), (full, conductance), (easing, conductance), (off, 0.0)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def ramp_points(ramp, window, vdd, inverted=False, start=RAMP_START):
    """PWL pairs of a rising ramp at start and a falling one a window later, or the reverse."""
    points = [(0.0, 0.0)]
    points += [(start + ramp * k / RAMP_STEPS, vdd * k / RAMP_STEPS) for k in range(RAMP_STEPS + 1)]
    points += [(start + window + ramp * k / RAMP_STEPS, vdd * (1 - k / RAMP_STEPS))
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
    if session.kind == "edge":
        return ("rise" if session.level == (sense == "positive") else "fall", None)
    if session.kind == "enable":
        return ("rise" if session.level else "fall", None)
    if session.kind == "disable":
        return (None, None)
    return ()


def point_lines(session, output, slew, load, label, outputs, edges=("rise", "fall"), others=(), feed=""):
    """Control lines for one point: both input edges, each output edge, energy and input charge.

    others are the cell's other outputs, loaded alike, whose swing in each window is measured;
    feed is an input whose source can charge an output through a pass gate."""
    vdd = session.corner.vdd
    pin = session.pin.lower()
    partner = session.partner.lower()
    inverted = edges[0] == "fall"
    ramp, window, step = edge_times(slew, load)
    start = edge_start(session, ramp)
    lines = [f"alter @v{pin}[pwl] = [ {ramp_points(ramp, window, vdd, inverted, start)} ]"]
    if partner:
        lines.append(f"alter @v{partner}[pwl] = [ {ramp_points(ramp, window, vdd, not inverted, start)} ]")
    if session.kind in LOADED:
        lines.append(f"alter cload = {load * 1e-12:.6e}")
        lines += [f"alter cload_{other.lower()} = {load * 1e-12:.6e}" for other in others]
    if session.kind == "enable":
        lines.append(f"alter @vpull_{output}[pwl] = [ {pull_points(load)} ]")
    lines.append(f"tran {step / 5:.4e} {start + 2.01 * window:.6e} 0 {step:.4e}")
    names = []
    for edge, begin in enumerate((start, start + window)):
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
        if feed:
            lines.append(f"meas tran p{edge} integ i(v{feed.lower()}) from={begin:.6e} to={end:.6e}")
            names.append(f"p{edge}")
        for k, other in enumerate(others):
            lines += [f"meas tran m{edge}_{k}a find v({other.lower()}) at={begin:.6e}",
                      f"meas tran m{edge}_{k}b find v({other.lower()}) at={end:.6e}",
                      f"let m{edge}_{k} = m{edge}_{k}b - m{edge}_{k}a"]
            names.append(f"m{edge}_{k}")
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
        second = start + window
        lines += [
            f"meas tran on find i(vclamp) at={second - 0.05 * window:.6e}",
            f"let upper = {1 - OFF_CURRENT:g} * on",
            f"let lower = {OFF_CURRENT:g} * on",
            f"meas tran x1 trig v({pin}) val={DELAY_LEVEL * vdd:.6g} {edges[1]}=1 "
            f"targ i(vclamp) val=$&lower cross=1 from={second:.6e}",
            f"meas tran y1 trig i(vclamp) val=$&upper cross=1 from={second:.6e} "
            f"targ i(vclamp) val=$&lower cross=1 from={second:.6e}",
        ]
        names += ["on", "x1", "y1"]
    lines.append(f"echo \"point {label} {' '.join(f'{name}=$&{name}' for name in names)}\"")
    lines.append("destroy all")
    return lines, names


def feed_pin(cell, session):
    """A latch's data input, whose source charges the storage node while the latch is open."""
    return cell.latch.get("data_in", "") if session.kind in ("arc", "edge") else ""


def arc_deck(session, cell, ports, netlist, held, sense, points, written=None):
    vdd = session.corner.vdd
    pin, output = session.pin.lower(), (session.output or cell.outputs[0]).lower()
    others = [other for other in cell.outputs if other.lower() != output] if session.kind in LOADED else []
    partner = session.partner.lower()
    edges = input_edges(session, sense)
    levels = {"VDD": vdd, **held, **{side: vdd * level for side, level in session.side}}
    lines = header(session, netlist) + instance(cell, ports, levels)

    # Each point alters these sources, which must start with as many PWL pairs
    first_slew, first_load = next(iter(points.values()))
    first_ramp, first_window, _ = edge_times(first_slew, first_load)
    start = edge_start(session, first_ramp)
    inverted = edges[0] == "fall"
    lines.append(f"v{pin} {pin} 0 pwl({ramp_points(first_ramp, first_window, vdd, inverted, start)})")
    if partner:
        lines.append(f"v{partner} {partner} 0 pwl({ramp_points(first_ramp, first_window, vdd, not inverted, start)})")

    # Output: a load, a pull to the other rail before an enable, or a clamp one tenth of the swing off
    # the driven level
    if session.kind in LOADED:
        lines.append(f"cload {output} 0 1f")
        lines += [f"cload_{other.lower()} {other.lower()} 0 1f" for other in others]
    if session.kind == "enable":
        lines.append(f"vpull_{output} pull_{output} 0 pwl({pull_points(first_load)})")
        lines.append(f"bpull_{output} {output} 0 i=v(pull_{output})*(v({output})-({vdd * (1 - session.level):g}))")

    # A latch opening starts from the nets of the other stored level
    if session.kind == "edge":
        lines.append(".ic " + " ".join(f"v({name})={volts:g}" for name, volts in written.items()))
    if session.kind == "disable":
        lines.append(f"vclamp {output} 0 {vdd * (0.9 if session.level else 0.1):g}")
    lines.append(".control")
    names = []
    outputs = output_edges(session, sense)
    for label, (slew, load) in points.items():
        block, names = point_lines(session, output, slew, load, label, outputs, edges, others,
                                   feed_pin(cell, session))
        lines += block
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def diode_deck(session, cell, ports, netlist, points):
    """Charge drawn by a pin of a cell with no output over both edges of its own ramp, and the current
    that the pin's source still carries at the end of each window."""
    vdd = session.corner.vdd
    pin = session.pin.lower()
    lines = header(session, netlist, DIODE_RELTOL)
    lines.insert(2, f".lib {kit_root() / DIODE_MODELS} dio_{session.corner.process}")
    lines += instance(cell, ports, {"VDD": vdd})
    first_ramp, first_window, _ = edge_times(*next(iter(points.values())))
    lines.append(f"v{pin} {pin} 0 pwl({ramp_points(first_ramp, first_window, vdd)})")
    lines.append(".control")
    names = [f"{kind}{edge}" for edge in (0, 1) for kind in ("c", "s")]
    for label, (slew, load) in points.items():
        ramp, window, step = edge_times(slew, load)
        lines += [f"alter @v{pin}[pwl] = [ {ramp_points(ramp, window, vdd)} ]",
                  f"tran {step / 5:.4e} {RAMP_START + 2.01 * window:.6e} 0 {step:.4e}"]
        for edge, begin in enumerate((RAMP_START, RAMP_START + window)):
            end = begin + window
            lines += [f"meas tran c{edge} integ i(v{pin}) from={begin:.6e} to={end:.6e}",
                      f"meas tran s{edge} avg i(v{pin}) from={end - 0.05 * window:.6e} to={end:.6e}"]
        lines += [f"echo \"point {label} {' '.join(f'{name}=$&{name}' for name in names)}\"", "destroy all"]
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
    for state in cfg.states(leaders):
        state = cfg.complete(state, followers)
        for pin, level in state.items():
            lines.append(f"alter v{pin.lower()} dc = {vdd * level:g}")
        lines += ["op", f"let power = -({sources})", f"echo \"state {cfg.when(state) or '-'} power $&power\"",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def latch_copies(session, cell, ports, netlist, held, signal_pins, followers, written=None):
    """Two copies of a latch that share no source, so that each copy's power is its own.

    Without written, each copy is open and writes its own level. With it, each copy starts from the
    nets that it had then, because a nodeset on the outputs alone would not reach the storage node of
    a buffered latch."""
    vdd = session.corner.vdd
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    lines = header(session, netlist)
    for copy in (0, 1):
        nodes = {port: "vss" if port == "VSS" else f"{port.lower()}_{copy}" for port in ports}
        lines.append(f"x{copy} {' '.join(nodes[port] for port in ports)} {cell.name}")
        levels = {"VDD": vdd, **held, **{pin: 0.0 for pin in signal_pins}}
        if written is None:
            levels.update({enable: vdd, data: vdd * copy})
            levels.update({pin: vdd - levels[leader] for pin, leader in followers.items()})
        lines += [f"v{nodes[pin]} {nodes[pin]} 0 {level:g}" for pin, level in levels.items()]
        if written:
            lines.append(".nodeset " + " ".join(f"v({node})={volts:g}" for node, volts in written[copy].items()))
    lines.append("vvss vss 0 0")
    return lines


def inner_nets(nets, instance, outputs):
    """The nets of one instance and its outputs, which a nodeset or an initial condition may set."""
    found = {name: volts for name, volts in nets.items() if name.startswith(f"{instance}.") or name in outputs}
    if not any(name.startswith(f"{instance}.") for name in found):
        raise CharacteriseError(f"{instance} has no inner net among the printed ones")
    return found


def latch_written_deck(session, cell, ports, netlist, held, signal_pins, followers):
    lines = latch_copies(session, cell, ports, netlist, held, signal_pins, followers)
    lines += [".control", "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def latch_leakage_deck(session, cell, ports, netlist, held, signal_pins, followers, written):
    """Static power of a latch in every input state and each level that it can store.

    Each copy starts from the nets of an open latch writing its level. An open latch stores its data
    in both, so only the copy that agrees is reported."""
    vdd = session.corner.vdd
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    leaders = [pin for pin in signal_pins if pin not in followers]
    shown = cell.outputs[0]
    lines = latch_copies(session, cell, ports, netlist, held, signal_pins, followers, written)
    lines.append(".control")
    for state in cfg.states(leaders):
        state = cfg.complete(state, followers)
        for copy in (0, 1):
            lines += [f"alter v{pin.lower()}_{copy} dc = {vdd * level:g}" for pin, level in state.items()]
        lines.append("op")
        for copy in (0, 1):
            if state[enable] and copy != state[data]:
                continue
            stored = state[data] if state[enable] else copy
            level = stored if cell.function[shown] == "IQ" else 1 - stored
            name = f"{cfg.when(state)}&{shown if level else '!' + shown}"
            nodes = [f"vdd_{copy}"] + [f"{pin.lower()}_{copy}" for pin in [*held, *signal_pins]]
            sources = " + ".join(f"v({node})*i(v{node})" for node in nodes)
            lines += [f"let power = -({sources})", f'echo "state {name} power $&power"',
                      f'echo "stored {name} {level} $&v({shown.lower()}_{copy})"']
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_stored(log, vdd, label):
    """Every latch copy holds the level that its leakage state names."""
    found = re.findall(r"^stored (\S+) (\d) (\S+)$", log, re.M)
    if not found:
        raise CharacteriseError(f"{label}: no stored level was reported")
    for name, level, volts in found:
        try:
            away = abs(float(volts) - vdd * int(level))
        except ValueError:
            raise CharacteriseError(f"{label}: state {name} has no stored level") from None
        if away > HELD_BAND * vdd:
            raise CharacteriseError(f"{label}: state {name} stores {volts} V, not {vdd * int(level):g} V")


# Constraints
def constraint_times(data_slew, clock_slew):
    """Data ramp, enable ramp and the run's largest step, in seconds."""
    data_ramp = data_slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    clock_ramp = clock_slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    step = (max(data_ramp, clock_ramp) + 20e-12) / 25
    return data_ramp, clock_ramp, step


def edge_pairs(start, ramp, low, high):
    """PWL pairs of one straight edge, with a breakpoint at every EDGE_BREAKS-th of it."""
    return " ".join(f"{start + ramp * k / EDGE_BREAKS:.6e} {low + (high - low) * k / EDGE_BREAKS:.6g}"
                    for k in range(EDGE_BREAKS + 1))


def moving_edge(source, ramp, low, high):
    """Trial lines that move the edge of a source to start at the vector start."""
    lines = [f"let edge{k} = start + {ramp * k / EDGE_BREAKS:.6e}" for k in range(EDGE_BREAKS + 1)]
    pairs = " ".join(f"$&edge{k} {low + (high - low) * k / EDGE_BREAKS:.6g}" for k in range(EDGE_BREAKS + 1))
    return lines + [f"alter @{source}[pwl] = [ 0 {low:g} {pairs} ]"]


def vector(label):
    return "r" + label.replace(".", "_")


def bisection_lines(label, trial, guess, span, reach, verify=True):
    """Control lines that find the smallest gap at which trial sets ok, to RESOLUTION.

    The bracket is guess (a number, or an expression of earlier points' results) less and plus span,
    taken to fail at its lower end and pass at its upper one. The first trial is its middle. With
    verify, the second trial is the end that the first points to, so that a wrong guess shows
    early. Whenever an end proves wrong, the bracket moves past it and doubles. The search stops
    after MOST_STEPS trials or at a gap of reach, and leaves the smallest passing gap in vector(label)."""
    if span <= 0:
        raise CharacteriseError(f"point {label}: the bracket {guess} less and plus {span:g} s is reversed")
    guess = f"{guess:.6e}" if isinstance(guess, float) else f"({guess})"
    return [
        f"let low = {guess} - {span:.6e}",
        f"let high = {guess} + {span:.6e}",
        f"let width = {2 * span:.6e}",
        "let low_seen = 0",
        "let high_seen = 0",
        "let check = 0",
        "let steps = 0",
        "let outside = 0",
        f"while steps lt {MOST_STEPS}",
        "  let gap = (low + high) / 2",
        f"  if check | (high - low lt {RESOLUTION * 1.001:.6e})",
        "    if low_seen & high_seen",
        "      break",
        "    end",
        "    if high_seen",
        "      let gap = low",
        "    else",
        "      let gap = high",
        "    end",
        "  end",
        f"  if abs(gap) ge {reach:.6e}",
        "    let outside = 1",
        "    break",
        "  end",
        "  let steps = steps + 1",
        *(f"  {line}" for line in trial),
        f"  let check = {int(verify)} & (steps eq 1)",
        "  if ok",
        "    if gap le low",
        "      let low = gap - width",
        "      let low_seen = 0",
        "      let width = 2 * width",
        "      let check = 1",
        "    end",
        "    let high = gap",
        "    let high_seen = 1",
        "  else",
        "    if gap ge high",
        "      let high = gap + width",
        "      let high_seen = 0",
        "      let width = 2 * width",
        "      let check = 1",
        "    end",
        "    let low = gap",
        "    let low_seen = 1",
        "  end",
        "  destroy all",
        "end",
        f"let {vector(label)} = high",
        f'echo "bound {label} steps=$&steps failed=$&low_seen passed=$&high_seen outside=$&outside '
        f'pass=$&high fail=$&low"',
    ]


def bisection_vectors(labels):
    """Declarations in the constant plot, so that the search state outlives each run's destroy."""
    names = ["low", "high", "width", "low_seen", "high_seen", "check", "steps", "outside", "gap", "ok", "start"]
    names += [f"edge{k}" for k in range(EDGE_BREAKS + 1)]
    return [f"let {name} = 0" for name in names + [vector(label) for label in labels]]


BOUND = re.compile(r"^bound (\S+) steps=(\S+) failed=(\S+) passed=(\S+) outside=(\S+) pass=(\S+) fail=(\S+)\s*$",
                   re.M)


def parse_bounds(log, labels, label):
    """The smallest passing gap of every point, in seconds; a point left unresolved fails with its bracket."""
    found = {}
    for match in BOUND.finditer(log):
        point, *words = match.groups()
        where = f"{label}, point {point}"
        try:
            steps, failed, passed, outside = (round(float(word)) for word in words[:4])
            pass_at, fail_at = (float(word) for word in words[4:])
        except ValueError:
            raise CharacteriseError(f"{where}: cannot read {match.group(0)!r}") from None
        if outside:
            raise CharacteriseError(f"{where}: the search left the run's reach after {steps} trials")
        if not failed:
            raise CharacteriseError(f"{where}: no trial failed in {steps}, down to {pass_at * 1e12:.1f} ps; "
                                    "the bound lies below the bracket")
        if not passed:
            raise CharacteriseError(f"{where}: no trial passed in {steps}, up to {fail_at * 1e12:.1f} ps; "
                                    "the bound lies above the bracket")
        if pass_at - fail_at > RESOLUTION * 1.001:
            raise CharacteriseError(f"{where}: not resolved to {RESOLUTION * 1e12:g} ps in {steps} trials "
                                    f"(passes at {pass_at * 1e12:.1f} ps, fails at {fail_at * 1e12:.1f} ps)")
        found[point] = pass_at
    missing = [point for point in labels if point not in found]
    if missing:
        raise CharacteriseError(f"{label}: no bound for point {', '.join(missing)}")
    return found


def extrapolated(near, far, factor):
    """A guess straight on from two earlier results."""
    return f"{vector(near)} + ({vector(near)} - {vector(far)}) * {factor:.6g}"


def step_factor(index):
    slews = CONSTRAINT_SLEWS
    return (slews[index] - slews[index - 1]) / (slews[index - 1] - slews[index - 2])


# The first step along each axis, from the point before it
FIRST_STEPS = {"0.1": "0.0", "1.0": "0.0", "1.1": "0.1"}


def table_guesses():
    """(label, guess, span, verify) of a setup or hold table in search order. Every point takes a wide
    bracket, around zero, around the point before it, or around a guess extrapolated from its
    neighbours: along an edge of the table, along its diagonal, or across the square that they close."""
    found = []
    for i, j in itertools.product(range(len(CONSTRAINT_SLEWS)), repeat=2):
        label = f"{i}.{j}"
        if i == j == 0:
            found.append((label, FIRST_GUESS, WIDE_SPAN, False))
        elif label in FIRST_STEPS:
            found.append((label, vector(FIRST_STEPS[label]), WIDE_SPAN, False))
        elif i == 0:
            found.append((label, extrapolated(f"0.{j - 1}", f"0.{j - 2}", step_factor(j)), WIDE_SPAN, False))
        elif j == 0:
            found.append((label, extrapolated(f"{i - 1}.0", f"{i - 2}.0", step_factor(i)), WIDE_SPAN, False))
        elif i == j:
            found.append((label, extrapolated(f"{i - 1}.{j - 1}", f"{i - 2}.{j - 2}", step_factor(i)), WIDE_SPAN,
                          False))
        else:
            guess = f"{vector(f'{i - 1}.{j}')} + {vector(f'{i}.{j - 1}')} - {vector(f'{i - 1}.{j - 1}')}"
            found.append((label, guess, WIDE_SPAN, False))
    return found


def pulse_guesses():
    """(label, guess, span, verify) of the pulse table, labelled by written level and slew. The first two
    slews that write a 0 start from the 1 at the same slew, and each level goes on straight from its
    last two. A pulse shorter than its ramps never reaches the rail, so the first step along the
    slews takes the ramp's change as its guess."""
    found = []
    for i in range(len(CONSTRAINT_SLEWS)):
        if i == 0:
            found.append(("1.0", FIRST_GUESS, WIDE_SPAN, False))
        elif i == 1:
            longer = (CONSTRAINT_SLEWS[1] - CONSTRAINT_SLEWS[0]) / (SLEW_HIGH - SLEW_LOW) * 1e-9
            found.append(("1.1", f"{vector('1.0')} + {longer:.6e}", WIDE_SPAN, False))
        else:
            found.append((f"1.{i}", extrapolated(f"1.{i - 1}", f"1.{i - 2}", step_factor(i)), NEAR_SPAN, True))
        if i < 2:
            found.append((f"0.{i}", vector(f"1.{i}"), NEAR_SPAN, True))
        else:
            found.append((f"0.{i}", extrapolated(f"0.{i - 1}", f"0.{i - 2}", step_factor(i)), NEAR_SPAN, True))
    return found


def judge_lines(cell, vdd, end, stored, standing):
    """Trial lines that set ok when every output settles at the level that stored gives it, and, for a
    hold, when no output has crossed half the swing on the way."""
    lines, terms = [], []
    for k, output in enumerate(cell.outputs):
        level = vdd * (stored if cell.function[output] == "IQ" else 1 - stored)
        farthest = "min" if level else "max"
        lines.append(f"meas tran e{k} {farthest} v({output.lower()}) from={end - SETTLE / 4:.6e} to={end:.6e}")
        terms.append(f"(abs(e{k} - {level:g}) lt {HELD_BAND * vdd:g})")
        if standing:
            lines.append(f"meas tran g{k} {farthest} v({output.lower()}) from=0 to={end:.6e}")
            terms.append(f"(abs(g{k} - {level:g}) lt {GLITCH * vdd:g})")
    lines.append(f"let ok = {' & '.join(terms)}")
    return lines


def constraint_header(session, netlist):
    # Tighten the truncation error, so that a bound stays within a few ps while the step follows the slower ramp
    return header(session, netlist) + [".option trtol=1"]


def constraint_deck(session, cell, ports, netlist, held, points):
    """One run that searches every point of a setup or hold table.

    The enable closes at a fixed time and the data edge moves by the gap, before the closing edge
    for a setup and after it for a hold, both gaps taken between the 50 % crossings."""
    vdd = session.corner.vdd
    data, enable, partner = session.pin.lower(), session.related.lower(), session.partner.lower()
    before, after = (0.0, vdd) if session.level else (vdd, 0.0)
    sign = "-" if session.kind == "setup" else "+"
    lines = constraint_header(session, netlist) + instance(cell, ports, {"VDD": vdd, **held})
    lines += [f"cload_{output.lower()} {output.lower()} 0 {LOADS[0] * 1e-12:.6e}" for output in cell.outputs]

    # Every point alters these sources, so they start with as many PWL pairs
    lines.append(f"v{data} {data} 0 pwl(0 {before:g} {edge_pairs(1e-9, 1e-9, before, after)})")
    lines.append(f"v{enable} {enable} 0 pwl(0 {vdd:g} {edge_pairs(1e-9, 1e-9, vdd, 0)})")
    if partner:
        lines.append(f"v{partner} {partner} 0 pwl(0 0 {edge_pairs(1e-9, 1e-9, 0, vdd)})")
    lines.append(".control")
    lines += bisection_vectors(points)

    for label, guess, span, verify in table_guesses():
        data_ramp, clock_ramp, step = constraint_times(*points[label])
        reach = REACH + (data_ramp + clock_ramp) / 2
        closing = RAMP_START + reach + (data_ramp + clock_ramp) / 2
        end = closing + reach + data_ramp + clock_ramp + SETTLE
        opened, shut = closing - clock_ramp / 2, closing + clock_ramp / 2
        lines.append(f"alter @v{enable}[pwl] = [ 0 {vdd:g} {edge_pairs(opened, clock_ramp, vdd, 0)} ]")
        if partner:
            lines.append(f"alter @v{partner}[pwl] = [ 0 0 {edge_pairs(opened, clock_ramp, 0, vdd)} ]")
        stored = session.level if session.kind == "setup" else 1 - session.level
        trial = [f"let start = {closing - data_ramp / 2:.6e} {sign} gap",
                 *moving_edge(f"v{data}", data_ramp, before, after),
                 f"tran {step / 5:.4e} {end:.6e} 0 {step:.4e}"]
        trial += judge_lines(cell, vdd, end, stored, session.kind == "hold")
        lines += bisection_lines(label, trial, guess, span, reach, verify)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pulse_deck(session, cell, ports, netlist, held, points):
    """One run that searches the shortest enable pulse that writes each level, at every enable slew.

    The latch first stores the other level. The pulse is the sum of a rising and a falling ramp a
    gap apart between their 50 % crossings, so a pulse shorter than its ramps never reaches the rail."""
    vdd = session.corner.vdd
    data, enable, partner = cell.latch["data_in"].lower(), session.related.lower(), session.partner.lower()
    data_ramp = CONSTRAINT_SLEWS[0] / (SLEW_HIGH - SLEW_LOW) * 1e-9
    lines = constraint_header(session, netlist) + instance(cell, ports, {"VDD": vdd, **held})
    lines += [f"cload_{output.lower()} {output.lower()} 0 {LOADS[0] * 1e-12:.6e}" for output in cell.outputs]

    # The closing ramp is a source in series, so that a trial moves one source per wire
    lines.append(f"v{data} {data} 0 pwl(0 0 {edge_pairs(1e-9, 1e-9, 0, vdd)})")
    wires = [(enable, vdd)] + ([(partner, 0.0)] if partner else [])
    for wire, high in wires:
        low = vdd - high
        lines.append(f"v{wire} {wire} {wire}_closing pwl(0 {high:g} {edge_pairs(1e-9, 1e-9, high, low)} "
                     f"{edge_pairs(3e-9, 1e-9, low, high)})")
        lines.append(f"v{wire}_closing {wire}_closing 0 pwl(0 0 {edge_pairs(5e-9, 1e-9, 0, vdd - 2 * high)})")
    guesses = pulse_guesses()
    lines.append(".control")
    lines += bisection_vectors(label for label, *_ in guesses)

    for label, guess, span, verify in guesses:
        level, index = (int(part) for part in label.split("."))
        _, clock_ramp, step = constraint_times(CONSTRAINT_SLEWS[0], *points[str(index)])
        reach = REACH + clock_ramp
        switched = RAMP_START + clock_ramp + 0.1e-9
        opening = switched + data_ramp + reach + 0.2e-9
        end = opening + reach + 2 * clock_ramp + SETTLE
        lines.append(f"alter @v{data}[pwl] = [ 0 {vdd * (1 - level):g} "
                     f"{edge_pairs(switched, data_ramp, vdd * (1 - level), vdd * level)} ]")
        for wire, high in wires:
            low = vdd - high
            lines.append(f"alter @v{wire}[pwl] = [ 0 {high:g} {edge_pairs(RAMP_START, clock_ramp, high, low)} "
                         f"{edge_pairs(opening, clock_ramp, low, high)} ]")
        trial = [f"let start = {opening:.6e} + gap"]
        for wire, high in wires:
            trial += moving_edge(f"v{wire}_closing", clock_ramp, 0.0, vdd - 2 * high)
        trial.append(f"tran {step / 5:.4e} {end:.6e} 0 {step:.4e}")
        trial += judge_lines(cell, vdd, end, level, False)
        lines += bisection_lines(label, trial, guess, span, reach, verify)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Figures
def point_figures(values, vdd, load, window, outputs, edges=("rise", "fall"), others=0, feeds=None):
    """Per input edge: input charge over swing (pF), energy (pJ), and the output's delay and slew (ns).

    A partner's charge is given as partner_capacitance, and a disable run's delay under the second edge.
    others counts the cell's other loaded outputs; feeds gives the level of a latch's data input after
    each edge, at which its source delivers the charge that it passes on."""
    figures = {}
    for edge, input_edge in enumerate(edges):
        output = outputs[edge] if outputs else None
        settled = values[f"v{edge}"] / vdd
        if output and abs(settled - (output == "rise")) > SETTLED:
            raise CharacteriseError(f"the output is at {settled:.3f} of VDD when the window ends")

        # Subtract the settled leakage and the CV2 of every load that rises
        supply = -values[f"q{edge}"] * vdd
        if feeds:
            supply -= feeds[edge] * vdd * values[f"p{edge}"]
        leak = -values[f"l{edge}"] * vdd * window
        rising = (output == "rise") + sum(values[f"m{edge}_{k}"] > vdd / 2 for k in range(others))
        internal = supply - leak - load * 1e-12 * vdd ** 2 * rising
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


def table_of():
    return {f"{i}.{j}": (slew, load) for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}


def output_level(cell, output, values):
    return cfg.output_level(cell.function[output], cell.three_state.get(output, ""), values,
                            cell.contention.get(output, ""))


def sessions(cell, corner, bias, legal=""):
    """Every run of one cell at one corner: arc tables per pin, side state and output, held pins, off outputs."""
    held = {pin: cfg.bias_level(value, corner.vdd) for pin, value in bias.items()}
    held_logic = {pin: int(level > corner.vdd / 2) for pin, level in held.items()}
    signal_pins = [pin for pin in cell.inputs if pin not in held]
    followers = {}
    for leader, follower in cfg.pairs(legal):
        if leader not in signal_pins or follower not in signal_pins:
            raise CharacteriseError(f"{cell.name}: legal pair {leader} ^ {follower} is not two signal inputs")
        followers[follower] = leader
    partner_of = {leader: follower for follower, leader in followers.items()}
    leaders = [pin for pin in signal_pins if pin not in followers]
    if cell.latch:
        return held, signal_pins, followers, latch_runs(cell, corner, held, leaders, partner_of)
    table = table_of()
    runs = []

    # Arc tables, and enable and disable tables of a three-state output
    for output in cell.outputs:
        expression = cell.function[output]
        off = cell.three_state.get(output, "")
        named = output if len(cell.outputs) > 1 else ""
        for pin in leaders:
            others = [other for other in leaders if other != pin]
            sides, sense, switches = classify(expression, pin, others, held_logic, off, followers)
            partner = partner_of.get(pin, "")
            for side in sides:
                runs.append((Session(cell.name, corner, "arc", pin, side, partner, output=named), held, sense, table))
            for side, enabling, level in switches:
                enable_sense = "positive" if enabling else "negative"
                runs.append((Session(cell.name, corner, "enable", pin, side, partner, level, named), held,
                             enable_sense, table))
                runs.append((Session(cell.name, corner, "disable", pin, side, partner, level, named), held,
                             enable_sense, DISABLE_POINTS))

    # Held pins, at a state where no output moves
    i, j = HELD_POINT
    for pin in held:
        for state in cfg.states(leaders):
            values = cfg.complete({**held_logic, **state}, followers)
            if all(output_level(cell, output, {**values, pin: 0}) == output_level(cell, output, {**values, pin: 1})
                   for output in cell.outputs):
                others = {p: level for p, level in held.items() if p != pin}
                side = tuple(cfg.complete(state, followers).items())
                runs.append((Session(cell.name, corner, "held", pin, side), others, "",
                             {f"{i}.{j}": (SLEWS[i], LOADS[j])}))

    # Three-state outputs driven from outside while they are off
    for output, off in cell.three_state.items():
        for state in cfg.states(leaders):
            values = cfg.complete({**held_logic, **state}, followers)
            if cfg.output_level(cell.function[output], off, values) is None:
                side = tuple(cfg.complete(state, followers).items())
                runs.append((Session(cell.name, corner, "off", output, side), held, "",
                             {f"{i}.{j}": (SLEWS[i], LOADS[j])}))
    return held, signal_pins, followers, runs


LATCH_SENSES = {"IQ": "positive", "IQN": "negative"}


def latch_runs(cell, corner, held, leaders, partner_of):
    """Constraint tables first, because they run longest, then the data and opening arcs of each output."""
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    if sorted(leaders) != sorted([enable, data]):
        raise CharacteriseError(f"{cell.name}: a latch takes exactly {data} and {enable} (with its complement), "
                                f"not {', '.join(leaders)}")
    senses = {}
    for output in cell.outputs:
        if cell.function.get(output) not in LATCH_SENSES:
            raise CharacteriseError(f"{cell.name}: {output} is {cell.function.get(output)!r}, neither IQ nor IQN")
        senses[output] = LATCH_SENSES[cell.function[output]]
    partner = partner_of.get(enable, "")
    transparent = ((enable, 1),) + (((partner, 0),) if partner else ())
    table = table_of()
    runs = [(Session(cell.name, corner, kind, data, (), partner, level, related=enable), held, "", CONSTRAINT_TABLE)
            for kind in ("setup", "hold") for level in (1, 0)]
    runs.append((Session(cell.name, corner, "pulse", enable, (), partner, related=enable), held, "", PULSE_TABLE))
    for output, sense in senses.items():
        named = output if len(cell.outputs) > 1 else ""
        runs.append((Session(cell.name, corner, "arc", data, transparent, output=named), held, sense, table))
        for level in (1, 0):
            runs.append((Session(cell.name, corner, "edge", enable, ((data, level),), partner, level, named), held,
                         sense, table))
    return runs


def run_folder(out, session):
    words = [session.kind, session.pin] + [f"{pin}{level}" for pin, level in session.side]
    if session.kind in ("setup", "hold"):
        words.append("rise" if session.level else "fall")
    if session.output:
        words.append(f"to{session.output}")
    tag = "_".join(words).strip("_")
    return Path(out) / "characterise" / session.corner.name / session.cell / tag


def session_label(cell, session):
    label = f"{cell.name} at {session.corner.name}, {session.kind} {session.pin}".rstrip()
    if session.kind in ("setup", "hold"):
        label += " rising" if session.level else " falling"
    return f"{label} to {session.output}" if session.output else label


def opened_deck(session, cell, ports, netlist, held, level):
    """An open latch writing level, whose nets start a closed one."""
    vdd = session.corner.vdd
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    levels = {"VDD": vdd, **held, **{pin: vdd * side for pin, side in session.side}, enable: vdd, data: vdd * level}
    if session.partner:
        levels[session.partner] = 0.0
    lines = header(session, netlist) + instance(cell, ports, levels)
    lines += [".control", "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def written_latch(session, cell, ports, netlist, held, out, label):
    """Nets of the latch storing the other level than the one its opening writes."""
    level = 1 - session.level
    deck = opened_deck(session, cell, ports, netlist, held, level)
    nets = printed_nets(simulate(deck, run_folder(out, session) / "written", label), label)
    written = inner_nets(nets, "xdut", [output.lower() for output in cell.outputs])
    for output in cell.outputs:
        expected = session.corner.vdd * (level if cell.function[output] == "IQ" else 1 - level)
        if abs(written[output.lower()] - expected) > HELD_BAND * session.corner.vdd:
            raise CharacteriseError(f"{label}: the open latch gives {output} {written[output.lower()]:g} V, "
                                    f"not {expected:g} V")
    return written


def run_session(session, cell, ports, netlist, held, sense, points, out, part=""):
    """Figures of one run at every point; part names a later run of the same session."""
    label = session_label(cell, session)
    folder = run_folder(out, session) / part if part else run_folder(out, session)
    written = written_latch(session, cell, ports, netlist, held, out, label) if session.kind == "edge" else None
    deck, names = arc_deck(session, cell, ports, netlist, held, sense, points, written)
    measured = parse_points(simulate(deck, folder, label), names, list(points), label)
    outputs = output_edges(session, sense)
    edges = input_edges(session, sense)
    others = len(cell.outputs) - 1 if session.kind in LOADED else 0
    feeds = None
    if feed_pin(cell, session) == session.pin:
        feeds = tuple(int(edge == "rise") for edge in edges)
    elif feed_pin(cell, session):
        feeds = (dict(session.side)[feed_pin(cell, session)],) * 2
    figures = {}
    for point, (slew, load) in points.items():
        try:
            figures[point] = point_figures(measured[point], session.corner.vdd, load,
                                           edge_times(slew, load)[1], outputs, edges, others, feeds)
        except CharacteriseError as error:
            raise CharacteriseError(f"{label}, point {point}: {error}") from None
    return figures


def run_diode(session, cell, ports, netlist, points, out):
    """Charge over swing per edge, less the standing current of the pin's source over the window."""
    label = session_label(cell, session)
    deck, names = diode_deck(session, cell, ports, netlist, points)
    measured = parse_points(simulate(deck, run_folder(out, session), label), names, list(points), label)
    vdd = session.corner.vdd
    figures = {}
    for point, (slew, load) in points.items():
        window = edge_times(slew, load)[1]
        values = measured[point]
        charges = [values[f"c{edge}"] - values[f"s{edge}"] * window for edge in (0, 1)]
        figures[point] = {"rise": {"capacitance": -charges[0] / vdd * 1e12},
                          "fall": {"capacitance": charges[1] / vdd * 1e12}}
    return figures


def run_constraint(session, cell, ports, netlist, held, points, out):
    """Smallest passing gap per point, in seconds; a pulse table's points are labelled by level and slew."""
    label = session_label(cell, session)
    if session.kind == "pulse":
        deck = pulse_deck(session, cell, ports, netlist, held, points)
        labels = [label for label, *_ in pulse_guesses()]
    else:
        deck = constraint_deck(session, cell, ports, netlist, held, points)
        labels = list(points)
    return parse_bounds(simulate(deck, run_folder(out, session), label), labels, label)


def run_leakage(session, cell, ports, netlist, held, signal_pins, followers, out):
    label = f"{cell.name} at {session.corner.name}, leakage"
    count = 2 ** (len(signal_pins) - len(followers))
    if cell.latch:
        # An open latch has one state per data level, a closed one two
        deck = latch_written_deck(session, cell, ports, netlist, held, signal_pins, followers)
        nets = printed_nets(simulate(deck, run_folder(out, session) / "written", label), label)
        written = {copy: inner_nets(nets, f"x{copy}", [f"{output.lower()}_{copy}" for output in cell.outputs])
                   for copy in (0, 1)}
        deck = latch_leakage_deck(session, cell, ports, netlist, held, signal_pins, followers, written)
        count = count // 2 * 3
    else:
        deck = leakage_deck(session, cell, ports, netlist, held, signal_pins, followers)
    log = simulate(deck, run_folder(out, session), label)
    if cell.latch:
        check_stored(log, session.corner.vdd, label)
    power = parse_states(log, count, label)
    return {state: watts * 1e12 for state, watts in power.items()}


def largest(capacitance, pin, charge):
    previous = capacitance.get(pin)
    capacitance[pin] = charge if previous is None else {edge: max(previous[edge], charge[edge]) for edge in charge}


TIMING_TYPES = {"arc": "combinational", "edge": "rising_edge", "enable": "three_state_enable",
                "disable": "three_state_disable"}


def table_key(cell, session):
    return (session.pin, TIMING_TYPES[session.kind], session.output or cell.outputs[0])


def output_figures(session, sense, figure):
    """Figures of one point of one run, by the output edge that they time."""
    if session.kind == "disable":
        # Going off from high is the fall entry, from low the rise entry
        return {"fall" if session.level else "rise": figure[input_edges(session, sense)[1]]}
    return {entry["output"]: entry for entry in (figure["rise"], figure["fall"]) if "output" in entry}


def merged(runs, found):
    """Per point and output edge, the figures of the slowest side state over the runs of one table."""
    sides = {}
    for (session, sense), figures in zip(runs, found):
        for point, figure in figures.items():
            for edge, entry in output_figures(session, sense, figure).items():
                sides.setdefault(edge, {}).setdefault(session.side, {})[point] = entry
    by_point = {}
    for edge in ("rise", "fall"):
        for point, entry in slowest(sides[edge]).items() if edge in sides else ():
            by_point.setdefault(point, {})[edge] = entry
    return by_point


def run_points(session, cell, ports, netlist, held, sense, points, out, part=""):
    """A run's figures keyed by (slew, load) rather than by label."""
    labels = {f"{slew:g}/{load:g}": (slew, load) for slew, load in points}
    figures = run_session(session, cell, ports, netlist, held, sense, labels, out, part)
    return {labels[label]: figure for label, figure in figures.items()}


def refine_group(pool, cell, ports, netlist, runs, out):
    """Index of one timing group's tables and every run's figures by point. runs holds (session, held
    pins, sense, starting points); a disable group keeps its one load, because its output is clamped."""
    first = runs[0][0]
    where = f"{session_label(cell, first)} tables"
    start = list(runs[0][3].values())
    slews, loads = sorted({slew for slew, _ in start}), sorted({load for _, load in start})
    found = [{} for _ in runs]
    count = itertools.count()

    def measure(points):
        futures = []
        for begin in range(0, len(points), POINTS_PER_RUN):
            part = f"part{next(count)}"
            for figures, (session, held, sense, _) in zip(found, runs):
                futures.append((figures, pool.submit(run_points, session, cell, ports, netlist, held, sense,
                                                     points[begin:begin + POINTS_PER_RUN], out, part)))
        for figures, future in futures:
            figures.update(future.result())
        return merged([(session, sense) for session, _, sense, _ in runs], found)

    index = refine.refine(measure, slews, loads, where, fixed_loads=first.kind == "disable")
    return index, found


def gather(cell, corner, done, leakage, indexes=None):
    """Liberty figures of one cell at one corner from its finished runs.

    done holds each run's figures by (slew, load) point, or a constraint's bounds by label; indexes
    holds the refined index of each timing group. tables is keyed by (related pin, timing type,
    output); each holds the sense, the partner, its slews and loads, and the slowest side state's
    figures per output edge, labelled by index position. constraints is keyed by (constrained pin,
    timing type, related pin); each holds the partner and a table in ns per edge of the constrained pin."""
    indexes = indexes or {}
    grid = set(itertools.product(SLEWS, LOADS))
    tables, capacitance, constraints, misses = {}, {}, {}, []
    for (session, sense), figures in done:
        if session.kind in CONSTRAINTS:
            gather_constraint(constraints, session, figures)
            continue

        # Charges are taken on the kit's grid, so that refinement leaves them as they are; a run of one
        # point (a held pin, a diode) takes that point. A latch's data input charges the output load
        # through the open write gate, so its charge is taken at the held-pin point only, where that
        # load is smallest.
        charged = [point for point in figures if point in grid] or list(figures)
        if session.kind == "arc" and session.pin == cell.latch.get("data_in"):
            i, j = HELD_POINT
            charged = [(SLEWS[i], LOADS[j])]
        first = figures[charged[0]]
        charge = {edge: statistics.median(figures[point][edge]["capacitance"] for point in charged)
                  for edge in ("rise", "fall")}
        largest(capacitance, session.pin, charge)
        if "partner_capacitance" in first["rise"]:
            # The partner's edges are the opposite of the pin's
            charge = {edge: statistics.median(figures[point][other]["partner_capacitance"] for point in charged)
                      for edge, other in (("rise", "fall"), ("fall", "rise"))}
            largest(capacitance, session.partner, charge)
        if session.kind not in TIMING_TYPES:
            continue

        key = table_key(cell, session)
        if key in tables:
            continue
        if session.kind == "disable":
            # The disabling edge is the opposite of the enabling one
            sense = OPPOSITE[sense]
        if session.kind == "edge":
            sense = "non"
        index = indexes.get(key)
        if index is None:
            raise CharacteriseError(f"{cell.name} at {corner.name}: the {key[1]} arc {key[0]} to {key[2]} has "
                                    "no refined index")
        edges = {}
        for edge in ("rise", "fall"):
            if all(edge in index.figures[(slew, load)] for slew in index.slews for load in index.loads):
                edges[edge] = {f"{i}.{j}": index.figures[(slew, load)][edge]
                               for i, slew in enumerate(index.slews) for j, load in enumerate(index.loads)}
        tables[key] = {"sense": sense, "partner": session.partner, "edges": edges, "slews": list(index.slews),
                       "loads": list(LOADS) if session.kind == "disable" else list(index.loads)}
        misses += [(key, miss) for miss in index.misses]
    return {"cell": cell.name, "corner": corner.name, "tables": tables, "capacitance": capacitance,
            "leakage": leakage, "constraints": constraints, "misses": misses}


def gather_constraint(constraints, session, bounds):
    """One constraint table in ns. A setup or hold run covers one data edge; a pulse takes the longer
    of writing either level."""
    size = range(len(CONSTRAINT_SLEWS))
    if session.kind == "pulse":
        key, edge = (session.pin, "min_pulse_width", session.related), "rise"
        rows = [[max(bounds[f"1.{i}"], bounds[f"0.{i}"]) * 1e9 for i in size]]
    else:
        key, edge = (session.pin, f"{session.kind}_falling", session.related), "rise" if session.level else "fall"
        rows = [[bounds[f"{i}.{j}"] * 1e9 for j in size] for i in size]
    constraints.setdefault(key, {"partner": session.partner})[edge] = rows


def describe(name):
    """Our cell from its description, a kit cell from the kit's Liberty file."""
    return kit.cell(name) if kit.is_kit(name) else cell_table.get(name)


def area(cell):
    if cell.area_um2:
        return cell.area_um2
    return cell.sites * tpl.SITE_WIDTH * tpl.HEIGHT / 1e6


def characterise(names, config, out, jobs, corner_names=None):
    chosen = [corner for corner in cfg.corners(config) if not corner_names or corner.name in corner_names]
    if corner_names and len(chosen) != len(set(corner_names)):
        raise CharacteriseError(f"unknown corner among {', '.join(corner_names)}")
    bias = cfg.biases(config)
    legal = cfg.legals(config)
    described = [describe(name) for name in names]
    logic = [cell for cell in described if cell.kind == "logic"]
    diodes = [cell for cell in described if cell.kind == "antenna"]
    results = {corner.name: {} for corner in chosen}

    # Tables refine in rounds, each thread waiting on its own runs in the simulation pool
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=REFINING) as tables:
        # Start every run
        started = []
        for corner in chosen:
            for cell in logic:
                netlist = (Path(out) / "extracted" / f"{cell.name}.spice").resolve()
                ports = read_netlist(netlist, cell)
                held, signal_pins, followers, runs = sessions(cell, corner, bias.get(cell.name, {}),
                                                              legal.get(cell.name, ""))
                arcs, grouped = [], {}
                for session, others, sense, points in runs:
                    if session.kind in CONSTRAINTS:
                        future = pool.submit(run_constraint, session, cell, ports, netlist, others, points, out)
                    elif session.kind in TIMING_TYPES:
                        grouped.setdefault(table_key(cell, session), []).append((session, others, sense, points))
                        continue
                    else:
                        future = pool.submit(run_points, session, cell, ports, netlist, others, sense,
                                             list(points.values()), out)
                    arcs.append(((session, sense), future))
                refined = {key: tables.submit(refine_group, pool, cell, ports, netlist, group, out)
                           for key, group in grouped.items()}
                leak = pool.submit(run_leakage, Session(cell.name, corner, "leakage"), cell, ports, netlist, held,
                                   signal_pins, followers, out)
                started.append((cell, corner, arcs, grouped, refined, leak))
                print(f"characterise: {cell.name} at {corner.name}, {len(runs) + 1} runs started, "
                      f"{len(grouped)} tables to refine")

            # Measure each antenna cell's pin at the held-pin point, because it has no arc
            for cell in diodes:
                netlist = (Path(out) / "extracted" / f"{cell.name}.spice").resolve()
                ports = read_netlist(netlist, cell, cell_table.DIODE)
                i, j = HELD_POINT
                arcs = []
                for pin in cell.inputs:
                    session = Session(cell.name, corner, "diode", pin)
                    future = pool.submit(run_diode, session, cell, ports, netlist,
                                         {f"{i}.{j}": (SLEWS[i], LOADS[j])}, out)
                    arcs.append(((session, ""), future))
                started.append((cell, corner, arcs, {}, {}, None))
                print(f"characterise: {cell.name} at {corner.name}, {len(arcs)} runs started")

        # Collect them in order
        for cell, corner, arcs, grouped, refined, leak in started:
            done = [(key, future.result()) for key, future in arcs]
            indexes = {}
            for key, future in refined.items():
                indexes[key], found = future.result()
                done += [((session, sense), figures) for (session, _, sense, _), figures in zip(grouped[key], found)]
            results[corner.name][cell.name] = gather(cell, corner, done, leak.result() if leak else {}, indexes)
            sizes = sorted({(len(index.slews), len(index.loads)) for index in indexes.values()})
            print(f"characterise: {cell.name} at {corner.name} done, indexes "
                  f"{', '.join(f'{slews}x{loads}' for slews, loads in sizes) or 'none'}")
    return chosen, results


# Liberty
def liberty_text(name, corner, cells, source):
    """Liberty text of one corner at the characteriser's index values and thresholds."""
    return liberty.liberty_text(name, corner, cells, source, SLEWS, LOADS, CONSTRAINT_SLEWS,
                                (DELAY_LEVEL, SLEW_LOW, SLEW_HIGH))


# Tables that still miss at the index cap
PENDING = "signoff/pending"


def miss_row(cell, corner, key):
    related, kind, output = key
    return f"plan:check:index:{cell}/{corner}/{related}-{output}/{kind}"


def unlisted_misses(results, pending):
    """Pending rows, with their worst miss, of every table that still misses at the cap and is not listed."""
    path = cfg.project_path(pending)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no pending list")
    listed = {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}
    rows = []
    for corner, by_cell in results.items():
        for cell, figures in by_cell.items():
            worst = {}
            for key, miss in (figures or {}).get("misses", []):
                if key not in worst or miss.share > worst[key].share:
                    worst[key] = miss
            for key, miss in worst.items():
                row = miss_row(cell, corner, key)
                if row not in listed:
                    rows.append(f"{row} {miss}, more than half the bound after {refine.MOST_INDEX} values an axis")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.characterise")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the configuration)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        config = cfg.load_config(args.config)
        names = args.cells or config.get("library", {}).get("cells", [])
        chosen, results = characterise(names, config, args.out, args.jobs, args.corner)
        for corner in chosen:
            path = Path(args.out) / "lib" / cfg.library_path(config, corner).name
            entries = [(cell, area(cell), results[corner.name].get(cell.name)) for cell in map(describe, names)]
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty_text(path.stem, corner, entries, "build/extracted/*.spice"))
            print(f"characterise: wrote {path}")
        rows = unlisted_misses(results, PENDING)
        if rows:
            raise CharacteriseError("tables miss between points at the index cap and are not in "
                                    f"{PENDING}:\n" + "\n".join(rows))
    except (CharacteriseError, cfg.ConfigError, refine.RefineError, cell_table.CellError, liberty.LibertyError,
            OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
