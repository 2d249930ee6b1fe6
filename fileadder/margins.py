"""Noise and read margins"""

import bisect
import math
import os
import sys
from pathlib import Path

CURVES = "margins_curves.txt"
COLUMNS = ("v-sweep", "v(y_nand_a)", "v(y_nand_b)", "v(y_inv)", "v(loop)", "v(qn_zero)", "v(q_one)",
           "v(y_nand2_a)", "v(y_nand2_b)", "v(y_inv2)")
CORE_COLUMNS = ("v-sweep", "v(x_buf_1)", "v(x_buf_4)")
LEAST_POINTS = 20
ROOT_2 = math.sqrt(2)


class MarginError(Exception):
    pass


# Curve file
def read_curves(path, expected=COLUMNS):
    """Columns of the bench's wrdata file, by vector name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: cannot read the curves ({error.strerror})") from None
    if not lines or tuple(lines[0].split()) != expected:
        raise MarginError(f"{path}: the header is not {' '.join(expected)}")

    columns = {name: [] for name in expected}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(expected) or not all(math.isfinite(value) for value in values):
            raise MarginError(f"{path}:{number}: not {len(expected)} numbers: {line.strip()!r}")
        for name, value in zip(expected, values):
            columns[name].append(value)

    sweep = columns[expected[0]]
    if len(sweep) < LEAST_POINTS:
        raise MarginError(f"{path}: {len(sweep)} points, fewer than {LEAST_POINTS}")
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise MarginError(f"{path}: the sweep does not rise at every point")
    return columns


# Gate transfer curves
def unity_gain_points(inputs, outputs, gain=-1):
    """VIL and VIH, the first and the last input at which the slope passes gain, -1 or +1."""
    middles = [(a + b) / 2 for a, b in zip(inputs, inputs[1:])]
    slopes = [(d - c) / (b - a) for a, b, c, d in zip(inputs, inputs[1:], outputs, outputs[1:])]
    steep = [index for index, slope in enumerate(slopes) if slope * gain >= 1]
    if not steep:
        raise MarginError(f"the transfer curve is nowhere as steep as {gain:+d}")
    first, last = steep[0], steep[-1]
    if first == 0 or last == len(slopes) - 1:
        raise MarginError(f"the transfer curve is steeper than {gain:+d} at a rail")

    def crossing(flat, sharp):
        share = (gain - slopes[flat]) / (slopes[sharp] - slopes[flat])
        return middles[flat] + share * (middles[sharp] - middles[flat])

    return crossing(first - 1, first), crossing(last + 1, last)


def noise_margins(inputs, outputs):
    """(NML, NMH) of an inverting transfer curve swept from rail to rail."""
    # NML = VIL - VOL and NMH = VOH - VIH, with VOH and VOL the outputs at the input's rails
    low_input, high_input = unity_gain_points(inputs, outputs)
    return low_input - outputs[-1], outputs[0] - high_input


def buffer_margins(inputs, outputs):
    """(NML, NMH) of a non-inverting transfer curve, whose VOL is at the low input and VOH at the high one."""
    low_input, high_input = unity_gain_points(inputs, outputs, gain=1)
    return low_input - outputs[0], outputs[-1] - high_input


def gate_margin(inputs, *curves):
    """Least noise margin over the transfer curves of every input of one gate."""
    return min(margin for outputs in curves for margin in noise_margins(inputs, outputs))


def buffer_margin(inputs, outputs):
    return min(buffer_margins(inputs, outputs))


# Butterfly
def turned(points, name, forced):
    """(u, v) of a curve in axes turned by 45 degrees, in order of rising u.

    forced is 0 where x is the forced node and 1 where y is. Along its forced node, the
    curve's u rises with x and falls with y wherever its slope against that node is below 1.
    """
    ordered = sorted(points, key=lambda point: point[forced])
    curve = [((x - y) / ROOT_2, (x + y) / ROOT_2) for x, y in ordered]
    if forced:
        curve.reverse()
    if any(later[0] <= earlier[0] for earlier, later in zip(curve, curve[1:])):
        raise MarginError(f"the {name} curve rises with a slope of 1 or more against its forced node")
    return curve


def height(curve, u):
    index = min(max(bisect.bisect_left(curve, (u,)), 1), len(curve) - 1)
    (u0, v0), (u1, v1) = curve[index - 1], curve[index]
    return v0 + (u - u0) * (v1 - v0) / (u1 - u0)


def lobe_squares(forward, backward):
    """Sides of the largest squares in both lobes of a butterfly, Q low lobe first.

    forward holds (Q, QN) points of QN against a forced Q, backward those of Q against a forced QN.
    """
    # Turn both curves, so that a square's diagonal is the gap between them at one u
    first, second = turned(forward, "forward", 0), turned(backward, "backward", 1)
    low = max(first[0][0], second[0][0])
    high = min(first[-1][0], second[-1][0])
    if low >= high:
        raise MarginError("the curves share no span to compare, so they form no lobes")
    grid = sorted({u for u, _ in first + second if low <= u <= high} | {low, high})

    # Group the gaps into runs of one sign, keeping the widest of each
    runs = []
    for u in grid:
        gap = height(first, u) - height(second, u)
        if gap == 0:
            continue
        if runs and (gap > 0) == runs[-1][0]:
            runs[-1][1] = max(runs[-1][1], abs(gap))
        else:
            runs.append([gap > 0, abs(gap)])

    # Check for a butterfly: two stable crossings and the metastable one between
    crossings = max(len(runs) - 1, 0)
    if crossings != 3:
        times = "once" if crossings == 1 else f"{crossings} times"
        raise MarginError(f"the curves cross {times}, not 3 times, so they do not form two lobes")
    return runs[1][1] / ROOT_2, runs[2][1] / ROOT_2


def read_margin(forward, backward):
    return min(lobe_squares(forward, backward))


# Figures of one bench run
def core_figures(folder):
    curves = read_curves(Path(folder) / CURVES, CORE_COLUMNS)
    sweep = curves["v-sweep"]
    values = {}
    for name, column in (("buf_1_nm_v", "v(x_buf_1)"), ("buf_4_nm_v", "v(x_buf_4)")):
        try:
            values[name] = buffer_margin(sweep, curves[column])
        except MarginError as error:
            raise MarginError(f"{name}: {error}") from None
    return values


def figures(folder):
    curves = read_curves(Path(folder) / CURVES)
    sweep = curves["v-sweep"]
    forward = list(zip(curves["v(loop)"], curves["v(qn_zero)"]))
    backward = list(zip(curves["v(q_one)"], curves["v(loop)"]))
    measures = (
        ("nand2_af_nm_v", gate_margin, (sweep, curves["v(y_nand_a)"], curves["v(y_nand_b)"])),
        ("inv_bu_nm_v", gate_margin, (sweep, curves["v(y_inv)"])),
        ("nand2_af_2_nm_v", gate_margin, (sweep, curves["v(y_nand2_a)"], curves["v(y_nand2_b)"])),
        ("inv_bu_2_nm_v", gate_margin, (sweep, curves["v(y_inv2)"])),
        ("latch_read_v", read_margin, (forward, backward)),
    )
    values = {}
    for name, measure, arguments in measures:
        try:
            values[name] = measure(*arguments)
        except MarginError as error:
            raise MarginError(f"{name}: {error}") from None
    return values


BENCHES = {"central": figures, "core": core_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "central"
    if bench not in BENCHES or len(argv) > 1:
        print(f"margins: usage: python3 -m fileadder.margins [{'|'.join(BENCHES)}]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("margins: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    print(f"margins: reading the {bench} curves in {Path(folder) / CURVES}", file=sys.stderr)
    try:
        values = BENCHES[bench](folder)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
