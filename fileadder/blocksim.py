"""Block schematic simulation over the committed operations"""

import argparse
import sys
from pathlib import Path

from fileadder import ROOT
from fileadder import block
from fileadder import characterise as ch
from fileadder import reference

VDD = 1.2
EDGE = 50e-12
STEP = 4e-9
WRITE_OPEN = 0.5e-9
WRITE_CLOSE = 1.0e-9
SAMPLE = 0.1e-9
CELLS = (block.LATCH, block.DRIVER, block.NAND, block.INVERTER)


def levels_to_pwl(levels, step=STEP, edge=EDGE):
    """PWL pairs of a wire that takes levels[k] from k * step on, with straight edges."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * step
            points += [(start, levels[index - 1]), (start + edge, levels[index])]
    return " ".join(f"{time:.4e} {level:g}" for time, level in points)


def waveforms(steps):
    """Levels in volts, one a step, of every input port that changes only between steps."""
    ports = {}
    for word in range(reference.WORDS):
        for port, complement, field in (("RWLA", "RWLAB", "RWLA"), ("RWLB", "RWLBB", "RWLB")):
            select = [VDD * (getattr(step, field) >> word & 1) for step in steps]
            ports[f"{port}[{word}]"] = select
            ports[f"{complement}[{word}]"] = [VDD - level for level in select]
    for bit in range(reference.BITS):
        ports[f"WBL[{bit}]"] = [VDD * (step.WBL >> bit & 1) for step in steps]
    ports["CIN"] = [VDD * step.CIN for step in steps]
    return ports


def write_pulses(steps, word):
    """PWL pairs of one write wordline: high inside each of its write steps, after the data has settled."""
    points = [(0.0, 0.0)]
    for index, step in enumerate(steps):
        if step.WWL >> word & 1:
            start = index * STEP
            points += [(start + WRITE_OPEN, 0.0), (start + WRITE_OPEN + EDGE, VDD),
                       (start + STEP - WRITE_CLOSE, VDD), (start + STEP - WRITE_CLOSE + EDGE, 0.0)]
    return points


def clock_points(steps, mode):
    """CLK in volts: high throughout in static mode; in dynamic mode low for the first half of every
    step (precharge) and high for the second half of each read (evaluate)."""
    if mode == "static":
        return [(0.0, VDD)]
    points = [(0.0, 0.0)]
    for index, step in enumerate(steps):
        if not step.write:
            middle = index * STEP + STEP / 2
            end = (index + 1) * STEP
            points += [(middle, 0.0), (middle + EDGE, VDD), (end - EDGE, VDD), (end, 0.0)]
    return points


def pwl(points):
    return " ".join(f"{time:.4e} {level:g}" for time, level in points)


def deck(steps, mode, netlist_path):
    netlist = block.rf4x4_cla4()
    ports = waveforms(steps)
    lines = [f"* rf4x4_cla4 schematic, {mode} mode, written by fileadder.blocksim",
             f".lib {ch.kit_root() / ch.MODELS} mos_tt", ".temp 25"]
    lines += [f".include {ROOT / 'spice' / f'{cell}.spice'}" for cell in CELLS]
    lines += [f".include {netlist_path}", f"vvdd vdd 0 {VDD}", "vvss vss 0 0"]

    # Sources, with node names free of brackets
    node = {name: name.lower().replace("[", "").replace("]", "") for name in netlist.inputs + netlist.outputs}
    for name, levels in ports.items():
        lines.append(f"v{node[name]} {node[name]} 0 pwl({levels_to_pwl(levels)})")
    for word in range(reference.WORDS):
        pulses = write_pulses(steps, word)
        lines.append(f"v{node[f'WWL[{word}]']} {node[f'WWL[{word}]']} 0 pwl({pwl(pulses)})")
        lines.append(f"v{node[f'WWLB[{word}]']} {node[f'WWLB[{word}]']} 0 "
                     f"pwl({pwl([(time, VDD - level) for time, level in pulses])})")
    clock = clock_points(steps, mode)
    lines.append(f"vclk clk 0 pwl({pwl(clock)})")
    lines.append(f"vclkb clkb 0 pwl({pwl([(time, VDD - level) for time, level in clock])})")
    lines.append(f"xblock {' '.join(node[name] for name in netlist.inputs + netlist.outputs)} vdd vss rf4x4_cla4")

    # Outputs and supply
    outputs = [node[name] for name in netlist.outputs]
    lines += [".control", f"tran 10p {len(steps) * STEP:.4e}",
              f"wrdata outputs.txt {' '.join(f'v({name})' for name in outputs)} i(vvdd)",
              ".endc", ".end", ""]
    return "\n".join(lines), outputs


def read_columns(path, names):
    """Time and one column a name from a wrdata file of single-scale vectors."""
    columns = {name: [] for name in ["time", *names]}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        values = [float(words[0])] + [float(word) for word in words[1::2]]
        for name, value in zip(columns, values):
            columns[name].append(value)
    return columns


def sample(columns, name, time):
    times = columns["time"]
    index = min(range(len(times)), key=lambda k: abs(times[k] - time))
    return columns[name][index]


def simulate(steps, mode, folder):
    """(reads compared, mismatches, largest supply current at the end of a read's precharge in uA)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_path = block.ROOT / "build" / "block" / "rf4x4_cla4.spice"
    block.build("rf4x4_cla4", block.ROOT / "build")
    text, outputs = deck(steps, mode, spice_path)
    ch.simulate(text, folder, f"rf4x4_cla4 {mode}")
    columns = read_columns(folder / "outputs.txt", outputs + ["supply"])

    # Compare each read at the end of its step
    reads = iter(reference.expected_reads(steps))
    compared = mismatches = 0
    largest = 0.0
    for index, step in enumerate(steps):
        if step.write:
            continue
        if mode == "dynamic":
            precharged = index * STEP + STEP / 2 - SAMPLE
            largest = max(largest, -sample(columns, "supply", precharged) * 1e6)
        read = next(reads)
        time = (index + 1) * STEP - SAMPLE
        got = {name: int(sample(columns, name, time) > VDD / 2) for name in outputs}
        total = sum(got[f"s{bit}"] << bit for bit in range(reference.BITS))
        result = {"S": total, "COUT": got["cout"], "GOUT": got["gout"], "POUT": got["pout"]}
        compared += 1
        if result != read.expected:
            mismatches += 1
            print(f"blocksim: {mode} {read.where}: got {result}, expected {read.expected}")
    return compared, mismatches, largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.blocksim")
    parser.add_argument("--reads", type=int, default=6, help="reads to simulate after the first writes")
    parser.add_argument("--out", default=str(ROOT / "build" / "blocksim"))
    args = parser.parse_args(argv)
    try:
        steps = reference.read_operations()
        chosen, reads = [], 0
        for step in steps:
            if not step.write:
                if reads == args.reads:
                    break
                reads += 1
            chosen.append(step)
        for mode in ("static", "dynamic"):
            compared, mismatches, largest = simulate(chosen, mode, Path(args.out) / mode)
            extra = f", largest supply current after precharge {largest:.3f} uA" if mode == "dynamic" else ""
            print(f"blocksim: {mode} mode, {compared} reads compared, {mismatches} mismatches{extra}")
    except (reference.OperationsError, block.BlockError, ch.CharacteriseError) as error:
        print(f"blocksim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
