"""Sums bench of the block"""

import argparse
import bisect
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path
from time import monotonic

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
COUNTS = ("static_operations", "static_errors", "dynamic_operations", "dynamic_errors")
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


def timeline(steps, rest=True):
    """Static mode over every step, with a rest after the first group of writes when asked, then dynamic mode."""
    segments, time = [], 0.0
    first_read = next(index for index, step in enumerate(steps) if not step.write)
    for mode in ("static", "dynamic"):
        for index, step in enumerate(steps):
            if rest and mode == "static" and index == first_read:
                segments.append(Segment(mode, "idle", time, time + IDLE, steps[index - 1]))
                time += IDLE
            segments.append(Segment(mode, "write" if step.write else "read", time, time + STEP, step))
            time += STEP
    return segments


# Slices
def carried(slices):
    """Steps of every slice, run on its own, after the writes that leave its words as the file has them.

    Each word that a slice reads before writing it is first written by the file's last write of
    that word ahead of the slice, and these writes keep their file order."""
    runs, writes = [], []
    for part in slices:
        label = f"slice {part.number} ({part.where})"
        if all(step.write for step in part.steps):
            raise SumsError(f"{label} holds no read")

        # Find the words read before the slice writes them
        latest = {reference.ones(step.WWL)[0]: step for step in writes}
        needed, written = set(), set()
        for step in part.steps:
            if step.write:
                written.add(reference.ones(step.WWL)[0])
                continue
            for port in ("RWLA", "RWLB"):
                word = reference.ones(getattr(step, port))[0]
                if word in written:
                    continue
                if word not in latest:
                    raise SumsError(f"{label} reads word {word} on {port} at {step.where}, "
                                    "which neither the slice nor a step before it writes")
                needed.add(word)

        # Carry their last writes in
        ahead = [step for step in writes if any(step is latest[word] for word in needed)]
        runs.append(replace(part, steps=ahead + part.steps))
        writes += [step for step in part.steps if step.write]
    return runs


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
def deck(steps, rest=True, label="sums"):
    netlist = block.rf4x4_cla4()
    segments = timeline(steps, rest)
    node = {name: name.lower().replace("[", "").replace("]", "") for name in netlist.inputs + netlist.outputs}
    lines = [f"* {label}: rf4x4_cla4 over the committed operations, written by fileadder.sums",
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
        if not all(math.isfinite(value) for value in values):
            raise SumsError(f"{path}:{number}: a value is not a finite number")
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


def figures(steps, columns, vdd, expected=None, rest=True):
    """The figures of one run; expected replaces the reference outputs of each read, in order."""
    reads = expected or [read.expected for read in reference.expected_reads(steps)]
    found = dict.fromkeys(COUNTS, 0)
    precharge = []
    for mode in ("static", "dynamic"):
        wanted = iter(reads)
        for segment in timeline(steps, rest):
            if segment.mode != mode:
                continue
            if segment.kind == "idle":
                times = [segment.end - IDLE_AVERAGE * k / 10 for k in range(11)]
                found["idle_na"] = -sum(at(columns, "supply", time) for time in times) / len(times) * 1e9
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
    if not precharge:
        raise SumsError("no dynamic read, so no precharge current")
    found["precharge_ua"] = max(precharge)
    return found


def together(found):
    """The bench's figures from those of every slice, by slice number; the first slice holds the rest."""
    first = min(found)
    totals = {name: sum(figures[name] for figures in found.values()) for name in COUNTS}
    totals["precharge_ua"] = max(figures["precharge_ua"] for figures in found.values())
    if "idle_na" not in found[first]:
        raise SumsError(f"slice {first} gave no idle current")
    totals["idle_na"] = found[first]["idle_na"]
    return totals


# Runs
def simulate_slice(part, rest, folder, header, block_spice, vdd):
    """Figures of one slice, simulated in its own folder."""
    label = f"sums slice {part.number}"
    title, body = deck(part.steps, rest, label).split("\n", 1)
    text = "\n".join([title, f".include {header}", f".include {block_spice}", body])
    (folder / WAVES).unlink(missing_ok=True)
    try:
        ngspice.simulate(text, folder, label)
        return figures(part.steps, read_waves(folder / WAVES), vdd, rest=rest)
    except (ngspice.SpiceError, SumsError) as error:
        raise SumsError(f"slice {part.number}: {error}") from None


def run(slices):
    """Simulate the extracted block that signoff hands over, one process a slice, and return the figures."""
    runs = carried(slices)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SumsError(f"{' and '.join(missing)} not set; signoff runs this as the sums command")
    folder, header, netlist = (Path(os.environ[name]) for name in names[:3])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for path in (header, netlist):
        if not path.is_file():
            raise SumsError(f"{path}: no such file")

    # Write the block with its diodes as capacitors
    block_spice = folder / "block.spice"
    block_spice.write_text(without_diodes(netlist.read_text(), diode_cards()))

    # Start every slice at once
    started = monotonic()
    found, failed = {}, []
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        pending = {}
        for index, part in enumerate(runs):
            rest = index == 0
            reads = sum(not step.write for step in part.steps)
            print(f"sums: slice {part.number} from {part.where}, {len(part.steps)} steps with "
                  f"{len(part.steps) - len(slices[index].steps)} carried writes, {reads} reads, "
                  f"{timeline(part.steps, rest)[-1].end * 1e9:.0f} ns", flush=True)
            pending[pool.submit(simulate_slice, part, rest, folder / f"slice{part.number}", header,
                                block_spice, vdd)] = part

        # Collect them as they finish
        for future in as_completed(pending):
            part, minutes = pending[future], (monotonic() - started) / 60
            try:
                found[part.number] = future.result()
            except SumsError as error:
                print(f"sums: {error}", file=sys.stderr, flush=True)
                failed.append(part.number)
                continue
            got = found[part.number]
            print(f"sums: slice {part.number} done after {minutes:.1f} min, {got['static_operations']} static "
                  f"and {got['dynamic_operations']} dynamic reads with {got['static_errors']} and "
                  f"{got['dynamic_errors']} errors, precharge {got['precharge_ua']:.3f} uA", flush=True)
    if failed:
        listed = " and ".join(f"slice {number}" for number in sorted(failed))
        raise SumsError(f"{listed} failed, so the bench gives no figures")
    return together(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.sums")
    parser.add_argument("--operations", default=str(reference.OPERATIONS))
    args = parser.parse_args(argv)
    try:
        values = run(reference.read_slices(args.operations))
    except (SumsError, reference.OperationsError) as error:
        print(f"sums: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
