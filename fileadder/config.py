"""Configuration reading and Boolean evaluation"""

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# Configuration
def project_path(name):
    path = Path(name)
    return path if path.is_absolute() else ROOT / path


def load_config(path):
    path = project_path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such configuration")
    with path.open("rb") as stream:
        config = tomllib.load(stream)

    # Included files add their tables; a corner named twice takes both entries' keys
    included = config.get("include", [])
    corners_seen = list(config.get("corner", []))
    for name in [included] if isinstance(included, str) else included:
        source = project_path(name)
        if not source.is_file():
            raise ConfigError(f"{path}: the included {source} is missing")
        with source.open("rb") as stream:
            part = tomllib.load(stream)
        corners_seen = part.get("corner", []) + corners_seen
        for key, value in part.items():
            if key != "corner" and isinstance(value, list) and all(isinstance(entry, dict) for entry in value):
                config[key] = config.get(key, []) + value
    merged = {}
    for entry in corners_seen:
        merged.setdefault(entry["name"], {}).update(entry)
    if merged:
        config["corner"] = list(merged.values())
    return config


def corners(config):
    found = []
    for entry in config.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise ConfigError(f"corner {entry.get('name', '?')} has no {missing}") from None
    if not found:
        raise ConfigError("the configuration has no corner")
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
            raise ConfigError(f"legal {legal!r}: {term!r} is not a pair such as (A ^ AN)")
        found.append(match.groups())
    names = [name for pair in found for name in pair]
    if len(names) != len(set(names)):
        raise ConfigError(f"legal {legal!r}: a pin is in two pairs")
    return found


def bias_level(value, vdd):
    if value == "vdd":
        return vdd
    try:
        return float(value)
    except ValueError:
        raise ConfigError(f"bias {value!r} is neither vdd nor a number") from None


def library_path(config, corner):
    """The first Liberty file that the configuration reads at one corner."""
    for entry in config.get("corner", []):
        if entry.get("name") == corner.name and entry.get("lib"):
            return project_path(entry["lib"][0])
    raise ConfigError(f"corner {corner.name} names no Liberty file in the configuration")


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


def output_level(expression, off, values, contended=""):
    """1 or 0, or None while a three-state output is off or both of its networks conduct."""
    if off and evaluate(off, values) or contended and evaluate(contended, values):
        return None
    return int(evaluate(expression, values))

