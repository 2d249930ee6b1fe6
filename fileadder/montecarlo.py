"""Mismatch report from a sign-off run"""

import argparse
import csv
import json
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT
from fileadder import config as cfg

CONFIG = "signoff/central.toml"
RUN = ROOT / "build" / "signoff" / "central"
GENERATOR = "fileadder.montecarlo"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class MonteCarloError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    bound: str
    limit: float
    corner: str
    status: str
    nominal: float
    samples: dict

    @property
    def values(self):
        return list(self.samples.values())

    @property
    def worst(self):
        """Sample number of the worst value; the lowest number among equals."""
        sign = 1 if self.bound == "max" else -1
        return max(sorted(self.samples), key=lambda number: sign * self.samples[number])

    @property
    def past(self):
        if self.bound == "max":
            return sum(value > self.limit for value in self.values)
        return sum(value < self.limit for value in self.values)


# Inputs
def read_report(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        return report, {item["name"]: item["status"] for item in items}
    except OSError as error:
        raise MonteCarloError(f"{path}: cannot read the report ({error.strerror})") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MonteCarloError(f"{path}: not a sign-off report with spec items ({error})") from None


def read_values(run):
    """{row: {where: value}} from the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    values = {}
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            for record in reader:
                try:
                    values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
                except (KeyError, TypeError, ValueError):
                    raise MonteCarloError(f"{path}: line {reader.line_num} is not row,where,value") from None
    except OSError as error:
        raise MonteCarloError(f"{path}: cannot read the values ({error.strerror})") from None
    return values


def rows(config, run):
    """Every sampled row of the configuration with its samples, nominal value and verdict."""
    report, status = read_report(run)
    values = read_values(run)
    limits = config.get("spec", [])
    found = []
    for row in limits:
        if not row.get("samples"):
            continue
        name = row["name"]
        if name not in status:
            raise MonteCarloError(f"{name}: not in the report's spec items")
        samples, corners = {}, set()
        for where, value in values.get(name, {}).items():
            match = SAMPLE.match(where)
            if match:
                corners.add(match.group(1))
                samples[int(match.group(2))] = value
        if not samples:
            raise MonteCarloError(f"{name}: the run holds no samples of it")
        if len(corners) != 1:
            raise MonteCarloError(f"{name}: samples at {len(corners)} corners, one expected")
        corner = corners.pop()
        nominal = [values.get(other["name"], {}).get(corner) for other in limits
                   if other.get("figure") == row["figure"] and not other.get("samples")]
        nominal = [value for value in nominal if value is not None]
        if not nominal:
            raise MonteCarloError(f"{name}: no unsampled row of {row['figure']} at {corner}")
        bound = "max" if "max" in row else "min"
        found.append(Row(name, row["figure"], row.get("unit", ""), bound, float(row[bound]), corner,
                         status[name], nominal[0], samples))
    if not found:
        raise MonteCarloError("the configuration has no sampled row")
    return report, found


def seed(run, row, number):
    """The seed that the run gave one sample, read from its deck."""
    bench = row.figure.partition(".")[0]
    deck = Path(run) / "spec" / bench / f"{row.corner}_sample_{number}" / "run.sp"
    try:
        match = re.search(r"^\.option\s+seed\s*=\s*(\d+)", deck.read_text(), re.M)
    except OSError:
        raise MonteCarloError(f"{row.name}: no deck of sample {number} at {deck}") from None
    if not match:
        raise MonteCarloError(f"{deck}: no seed option")
    return int(match.group(1))


# Report
def number(value):
    return f"{value:.4g}"


def markdown(report, found, run):
    try:
        source = Path(run).resolve().relative_to(ROOT)
    except ValueError:
        source = Path(run)
    lines = [f"<!-- written by {GENERATOR} from {source}/report.json and spec/values.csv -->",
             "# Mismatch samples", "",
             f"These figures come from `signoff run {CONFIG}` (signoff {report.get('version', '?')}, verdict "
             f"{report.get('verdict', '?')}). Each sampled row was simulated once for every sample on the extracted "
             "cells, with the kit's mismatch sections at the typical corner and one fixed seed a sample. The nominal "
             "value is the unsampled row of the same figure at that corner.", "",
             "| Row | Figure | Limit | Nominal | Mean | Standard deviation | Worst | Seed of the worst | "
             "Past the limit |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in found:
        worst = row.worst
        limit = f"{'at most' if row.bound == 'max' else 'at least'} {number(row.limit)} {row.unit}".strip()
        lines.append(f"| `{row.name}` | `{row.figure}` | {limit} | {number(row.nominal)} | "
                     f"{number(statistics.mean(row.values))} | {number(statistics.stdev(row.values))} | "
                     f"{number(row.samples[worst])} | {seed(run, row, worst)} | "
                     f"{row.past} of {len(row.values)} |")
    lines += ["", "The standard deviation is that of the samples (divided by n - 1). A histogram of each row is in "
              "`doc/montecarlo/`.", ""]
    lines += [f"![{row.name}](montecarlo/{row.name}.png)" for row in found]
    lines.append("")
    return "\n".join(lines)


def histograms(found, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    folder.mkdir(parents=True, exist_ok=True)
    for row in found:
        figure, axes = plot.subplots(figsize=(5, 3), dpi=100)
        axes.hist(row.values, bins=20, color="#4a78c0")
        axes.axvline(row.nominal, color="black", linestyle="--", label="nominal")
        axes.set_xlabel(f"{row.figure} ({row.unit})" if row.unit else row.figure)
        axes.set_ylabel("samples")
        axes.set_title(f"{row.name}, {len(row.values)} samples at {row.corner}")
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / f"{row.name}.png")
        plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.montecarlo")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        report, found = rows(cfg.load_config(args.config), args.run)
        text = markdown(report, found, args.run)
        histograms(found, Path(args.out) / "montecarlo")
    except (MonteCarloError, cfg.ConfigError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    (Path(args.out) / "montecarlo.md").write_text(text)
    print(f"montecarlo: {len(found)} rows written to {Path(args.out) / 'montecarlo.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
