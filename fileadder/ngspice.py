"""Batch ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi")


class SpiceError(Exception):
    pass


# Kit
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def spiceinit(folder):
    kit = kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise SpiceError(f"{kit / name}: the kit's compiled model is missing")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# Runs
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
        raise SpiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    problem = first_error(log)
    if result.returncode != 0 or problem:
        reason = problem or f"exit status {result.returncode}"
        raise SpiceError(f"{label}: ngspice failed ({reason}); see {folder / 'ngspice.log'}")
    return log


# Printed results
NET = re.compile(r"^([a-z][\w.]*) = (\S+)$", re.M)


def printed_nets(log, label):
    """Every net that print all gave after an op; device-internal nodes are left out."""
    nets = {}
    for name, value in NET.findall(log):
        try:
            nets[name] = float(value)
        except ValueError:
            raise SpiceError(f"{label}: net {name} has no level") from None
    if not nets:
        raise SpiceError(f"{label}: the written latch printed no nets")
    return nets


def labelled(log, keyword):
    """The name=value words of every line that starts with keyword and a label, by label; an empty
    value is left out, so that the caller names it as missing."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != keyword:
            continue
        values = found.setdefault(words[1], {})
        for word in words[2:]:
            name, _, value = word.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                pass
    return found


def parse_points(log, names, labels, label):
    """Every named figure of every point; a missing or empty one fails with its name."""
    found = labelled(log, "point")
    for point in labels:
        missing = [name for name in names if name not in found.get(point, {})]
        if missing:
            raise SpiceError(f"{label}, point {point}: {', '.join(missing)} did not cross its level")
    return found


def parse_states(log, count, label):
    leakage = {}
    for match in re.finditer(r"^state (\S+) power (\S*)$", log, re.M):
        try:
            leakage[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{label}: state {match.group(1)} has no static power") from None
    if len(leakage) != count:
        raise SpiceError(f"{label}: {len(leakage)} of {count} leakage states were measured")
    return leakage
