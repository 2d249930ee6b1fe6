"""Mismatch preflight"""

import argparse
import re
import sys
from pathlib import Path

from fileadder import ROOT
from fileadder import characterise as ch
from fileadder import config as cfg

CONFIG = "signoff/central.toml"
TYPICAL = "tt"


class MismatchError(Exception):
    pass


def sampled_corners(config):
    """Corners whose sampled rows run: a row's own corners, else the typical ones."""
    corners = {corner.name: corner for corner in cfg.corners(config)}
    limits = config.get("spec", [])
    chosen = {}
    for row in limits:
        if not row.get("samples"):
            continue
        names = row.get("corners") or [name for name, corner in corners.items() if corner.process == TYPICAL]
        for name in names:
            if name not in corners:
                raise MismatchError(f"sampled row {row.get('name', '?')} names corner {name}, which is not configured")
            chosen[name] = corners[name]
    return list(chosen.values())


def section_includes(models, section):
    """Files that a .lib section of a models file includes; fails with the file and the section."""
    models = Path(models)
    try:
        text = models.read_text()
    except OSError as error:
        raise MismatchError(f"{models}: cannot read the models ({error.strerror})") from None
    found = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text, re.M | re.I | re.S)
    if not found:
        raise MismatchError(f"{models}: no section {section}")
    includes = re.findall(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", found.group(1), re.M | re.I)
    if not includes:
        raise MismatchError(f"{models}: section {section} includes no parameter file")
    paths = []
    for name in includes:
        path = models.parent / name
        if not path.is_file():
            raise MismatchError(f"{models}: section {section} includes {path}, which is missing")
        paths.append(path)
    return paths


def check(config, models=None):
    """Every mismatch section that the sampled rows need, as (corner, section, included files)."""
    models = Path(models) if models else ch.kit_root() / ch.MODELS
    corners = sampled_corners(config)
    if not corners:
        raise MismatchError("no sampled row, so nothing to check")
    return [(corner.name, f"mos_{corner.process}_mismatch",
             section_includes(models, f"mos_{corner.process}_mismatch")) for corner in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fileadder.mismatch")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--models", help="models file (default: the kit's cornerMOSlv.lib)")
    args = parser.parse_args(argv)
    try:
        found = check(cfg.load_config(args.config), args.models)
    except (MismatchError, ch.CharacteriseError, cfg.ConfigError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    for corner, section, paths in found:
        print(f"mismatch: {corner} samples with {section}, which includes {', '.join(path.name for path in paths)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
