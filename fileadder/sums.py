"""Sums bench of the block"""

import argparse
import bisect
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fileadder import block
from fileadder import ngspice
from fileadder import reference

WAVES = "sums.txt"
EDGE = 50e-12
STEP = 4e-9
PRECHARGE = 2e-9
WRITE_OPEN = 0.5e-9
WRITE_CLOSE = 1.0e-9
IDLE = 20e-9
IDLE_AVERAGE = 5e-9
SAMPLE = 0.1e-9
OUTPUTS = ("s0", "s1", "s2", "s3", "cout", "gout", "pout")
DIODE_CARDS = "libs.tech/ngspice/models/diodes.lib"
DIODE = re.compile(r"^([XD]\S*) (\S+) (\S+) dantenna\b(.*)$", re.M | re.I)


class SumsError(Exception):
    pass


@dataclass
class Segment:
    mode: str
    kind: str
    start: float
    end: float
    step: object = None


def timeline(steps):
    """Static mode over every step, a rest after the first group of writes, then dynamic mode."""
    segments, time = [], 0.0
    first_read = next(index for index, step in enumerate(steps) if not step.write)
    for mode in ("static", "dynamic"):
        for index, step in enumerate(steps):
            if mode == "static" and index == first_read:
                segments.append(Segment(mode, "idle", time, time + IDLE, steps[index - 1]))
                time += IDLE
            segments.append(Segment(mode, "write" if step.write else "read", time, time + STEP, step))
            time += STEP
    return segments


def levels(segments):
    """{wire: [(time, 0 or 1)]} of every input, starting at time 0."""
    changes = {}

    def set_level(wire, time, level):
        history = changes.setdefault(wire, [(time, level)])
        if history[-1][1] != level:
            history.append((time, level))

    for segment in segments:
        step, start = segment.step, segment.start
        for name, value, width in (("WBL", step.WBL, reference.BITS), ("RWLA", step.RWLA, reference.WORDS),
                                   ("RWLB", step.RWLB, reference.WORDS)):
            for bit in range(width):
                set_level(f"{name}[{bit}]", start, value >> bit & 1)
                complement = reference.COMPLEMENTS.get(name)
                if complement:
                    set_level(f"{complement}[{bit}]", start, 1 - (value >> bit & 1))
        set_level("CIN", start, step.CIN)

        # Write wordlines open after the data and close before the next step
        for word in range(reference.WORDS):
            opened = segment.kind == "write" and step.WWL >> word & 1
            set_level(f"WWL[{word}]", start, 0)
            set_level(f"WWLB[{word}]", start, 1)
            if opened:
                set_level(f"WWL[{word}]", start + WRITE_OPEN, 1)
                set_level(f"WWLB[{word}]", start + WRITE_OPEN, 0)
                set_level(f"WWL[{word}]", segment.end - WRITE_CLOSE, 0)
                set_level(f"WWLB[{word}]", segment.end - WRITE_CLOSE, 1)

        # Clocks: held in static mode, precharging except in a read's second half in dynamic mode
        evaluate = segment.mode == "dynamic" and segment.kind == "read"
        set_level("CLK", start, int(segment.mode == "static"))
        set_level("CLKB", start, int(segment.mode == "dynamic"))
        if evaluate:
            set_level("CLK", start + PRECHARGE, 1)
            set_level("CLKB", start + PRECHARGE, 0)
    return changes


def pwl(history):
    points = []
    for time, level in history:
        if points:
            points.append(f"{time:.5e} {points[-1].split()[1]}")
        points.append(f"{time + (EDGE if time > 0 else 0):.5e} {'{vdd}' if level else '0'}")
    return " ".join(points)


# Antenna diodes
def diode_cards():
    """Text of the kit's diode model cards."""
    try:
        return (ngspice.kit_root() / DIODE_CARDS).read_text()
    except (ngspice.SpiceError, OSError) as error:
        raise SumsError(f"the kit's diode cards can't be read ({error})") from None


def junction_capacitance(width, length, cards):
    """Zero-bias junction capacitance in F of a dantenna of w and l in um, from the kit's darea and dperim cards."""
    found = {}
    for model, name in (("darea", "cj0"), ("dperim", "cj")):
        card = re.search(rf"^\.model\s+{model}\s+d\s*\((.*?)\)", cards, re.M | re.I | re.S)
        value = card and re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", card.group(1))
        if not value:
            raise SumsError(f"the kit's diode cards give no {name} for {model}")
        found[model] = float(value.group(1))

    # Area in um2 and perimeter in units of 0.5 um, as the kit's dantenna subcircuit scales them
    return found["darea"] * width * length + found["dperim"] * (width + length) / 0.5


def without_diodes(netlist, cards):
    """The netlist with every dantenna as its zero-bias junction capacitance.

    In ngspice the kit's dantenna card takes femtosecond steps after every edge on its cathode, so
    a clocked block with one can't be simulated. The diode carries no current from VDD and only
    its junction loads the net."""
    def capacitor(match):
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", match.group(4)))
        if set(sizes) != {"w", "l"}:
            raise SumsError(f"diode {match.group(1)} has no w and l in um: {match.group(0).strip()}")
        value = junction_capacitance(float(sizes["w"]), float(sizes["l"]), cards)
        print(f"sums: diode {match.group(1)} from {match.group(2)} to {match.group(3)} taken as "
              f"{value * 1e15:.3f} fF")
        return f"C{match.group(1)} {match.group(2)} {match.group(3)} {value:.4e}"
    return DIODE.sub(capacitor, netlist)


# Deck
def deck(steps):
    netlist = block.rf4x4_cla4()
    segments = timeline(steps)
    node = {name: name.lower().replace("[", "").replace("]", "") for name in netlist.inputs + netlist.outputs}
    lines = ["* sums: rf4x4_cla4 over the committed operations, written by fileadder.sums",
             # The default tolerances stopped with a time step too small at 130 ns on the extracted
             # block, so the bench takes the looser ones that signoff's own logic runs use
             ".option klu method=gear reltol=1e-3 abstol=4e-10 chgtol=1e-16 trtol=0.5",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for wire, history in levels(segments).items():
        lines.append(f"v{node[wire]} {node[wire]} 0 pwl({pwl(history)})")
    lines.append(f"xblock {' '.join(node[name] for name in netlist.inputs + netlist.outputs)} vdd vss rf4x4_cla4")
    lines += [".control", f"tran 10p {segments[-1].end:.5e} 0 20p",
              f"wrdata {WAVES} {' '.join(f'v({name})' for name in OUTPUTS)} i(vvdd)", ".endc", ".end", ""]
    return "\n".join(lines)


# Figures
def read_waves(path):
    """Time, the outputs and the supply current from the bench's wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SumsError(f"{path}: cannot read the waveforms ({error.strerror})") from None
    names = ["time", *OUTPUTS, "supply"]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            values = [float(words[0])] + [float(word) for word in words[1::2]]
        except (ValueError, IndexError):
            values = []
        if len(values) != len(names) or len(words) != 2 * (len(names) - 1):
            raise SumsError(f"{path}:{number}: not time and {len(names) - 1} value pairs")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise SumsError(f"{path}: no waveform")
    return columns


def at(columns, name, time):
    times = columns["time"]
    if not times[0] <= time <= times[-1]:
        raise SumsError(f"no sample of {name} at {time * 1e9:.3f} ns")
    low = bisect.bisect_right(times, time) - 1
    high = min(low + 1, len(times) - 1)
    if high == low:
        return columns[name][low]
    share = (time - times[low]) / (times[high] - times[low])
    return columns[name][low] + share * (columns[name][high] - columns[name][low])


def figures(steps, columns, vdd, expected=None):
    """The bench's figures; expected replaces the reference outputs of each read, in order."""
    reads = expected or [read.expected for read in reference.expected_reads(steps)]
    found = {"static_operations": 0, "static_errors": 0, "dynamic_operations": 0, "dynamic_errors": 0}
    precharge = []
    idle = None
    for mode in ("static", "dynamic"):
        wanted = iter(reads)
        for segment in timeline(steps):
            if segment.mode != mode:
                continue
            if segment.kind == "idle":
                times = [segment.end - IDLE_AVERAGE * k / 10 for k in range(11)]
                idle = -sum(at(columns, "supply", time) for time in times) / len(times) * 1e9
                continue
            if segment.kind != "read":
                continue
            if mode == "dynamic":
                precharge.append(-at(columns, "supply", segment.start + PRECHARGE - SAMPLE) * 1e6)
            bits = {name: int(at(columns, name, segment.end - SAMPLE) > vdd / 2) for name in OUTPUTS}
            got = {"S": sum(bits[f"s{bit}"] << bit for bit in range(reference.BITS)), "COUT": bits["cout"],
                   "GOUT": bits["gout"], "POUT": bits["pout"]}
            found[f"{mode}_operations"] += 1
            found[f"{mode}_errors"] += got != next(wanted)
    found["precharge_ua"] = max(precharge)
    found["idle_na"] = idle
    return found


def run(steps):
    """Simulate the extracted block that signoff hands over and return the figures."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SumsError(f"{' and '.join(missing)} not set; signoff runs this as the sums command")
    folder, header, netlist = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise SumsError(f"{path}: no such file")

    # Write the block with its diodes as capacitors, then the deck around it
    (folder / "block.spice").write_text(without_diodes(netlist.read_text(), diode_cards()))
    title, body = deck(steps).split("\n", 1)
    text = "\n".join([title, f".include {header}", f".include {folder / 'block.spice'}", body])
    (folder / WAVES).unlink(missing_ok=True)
    try:
        ngspice.simulate(text, folder, "sums")
    except ngspice.SpiceError as error:
        raise SumsError(str(error)) from None
    return figures(steps, read_waves(folder / WAVES), float(os.environ["SIGNOFF_VDD"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.sums")
    parser.add_argument("--operations", default=str(reference.OPERATIONS))
    args = parser.parse_args(argv)
    try:
        values = run(reference.read_operations(args.operations))
    except (SumsError, reference.OperationsError) as error:
        print(f"sums: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
