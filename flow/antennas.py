"""Antenna report check"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NET = re.compile(r"Net: (\S+)$")
PIN = re.compile(r"Pin: +(\S+) \((\S+)\)$")
LAYER = re.compile(r"Layer: (\S+)$")
RATIO = re.compile(r"(Partial|Cumulative) (area|side area) ratio: +(-?[0-9.]+)$")
REQUIRED = re.compile(r"Required ratio: +(-?[0-9.]+) \(([A-Za-z ]+)\)( \(VIOLATED\))?$")


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Ratio:
    net: str
    pin: str
    layer: str
    rule: str
    actual: float
    required: float
    flagged: bool

    @property
    def share(self):
        return self.actual / self.required

    @property
    def violated(self):
        return self.actual > self.required


def read(path):
    """Every ratio of a verbose check_antennas report that has a limit."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no antenna report")
    net = pin = layer = None
    actual = None
    ratios = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        where = f"{path}:{number}"
        if not text:
            continue
        if match := NET.match(text):
            net, pin, layer = match.group(1), None, None
        elif match := PIN.match(text):
            pin, layer = match.group(1), None
        elif match := LAYER.match(text):
            layer = match.group(1)
        elif match := RATIO.match(text):
            actual = float(match.group(3))
        elif match := REQUIRED.match(text):
            if None in (net, pin, layer, actual):
                raise ReportError(f"{where}: a required ratio outside a net, pin, layer and ratio")
            required, rule, flagged = float(match.group(1)), match.group(2), bool(match.group(3))
            actual, measured = None, actual
            if required <= 0:
                if flagged:
                    raise ReportError(f"{where}: a violation flagged against no limit")
                continue
            ratio = Ratio(net, pin, layer, rule, measured, required, flagged)

            # Trust neither the flag nor the figures alone
            if ratio.violated and not flagged:
                raise ReportError(f"{where}: {measured} against {required} is a violation that is not flagged")
            if flagged and not ratio.violated:
                raise ReportError(f"{where}: {measured} against {required} is flagged but within its limit")
            ratios.append(ratio)
        else:
            raise ReportError(f"{where}: unparsed line {text!r}")
    if not ratios:
        raise ReportError(f"{path}: no ratio with a limit; the report must come from check_antennas -verbose")
    return ratios


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 flow/antennas.py")
    parser.add_argument("report", help="report of check_antennas -verbose")
    args = parser.parse_args(argv)
    try:
        ratios = read(args.report)
    except ReportError as error:
        print(f"antennas: {error}", file=sys.stderr)
        return 1

    # Summarise, then fail on any violation
    nets = {ratio.net for ratio in ratios}
    pins = {(ratio.net, ratio.pin) for ratio in ratios}
    worst = max(ratios, key=lambda ratio: ratio.share)
    print(f"antennas: {len(nets)} nets, {len(pins)} gate pins, {len(ratios)} ratios with a limit")
    print(f"antennas: worst {worst.rule} ratio {worst.actual:.2f} against {worst.required:.2f} "
          f"({100 * worst.share:.0f} %) on {worst.layer} at {worst.pin} of net {worst.net}")
    violations = [ratio for ratio in ratios if ratio.violated]
    for ratio in violations:
        print(f"antennas: violation on net {ratio.net} at {ratio.pin}, {ratio.layer} {ratio.rule} ratio "
              f"{ratio.actual:.2f} against {ratio.required:.2f}", file=sys.stderr)
    print(f"antennas: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
