"""Layout rule table"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fileadder import ROOT

RULE_FILE = ROOT / "rules" / "sg13g2.toml"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    about: str


class Rules:
    def __init__(self, rules):
        self._rules = rules

    def __getitem__(self, name):
        try:
            return self._rules[name].value
        except KeyError:
            raise RuleError(f"rule {name}: missing from the rule table") from None

    def rule(self, name):
        self[name]
        return self._rules[name]

    def names(self):
        return sorted(self._rules)

    def at_least(self, name, value):
        # Compare on the drawing grid, so that float noise can't pass or fail a rule.
        if _nm(value) < _nm(self[name]):
            raise RuleError(f"rule {name}: {value:.3f} um is below {self[name]:.3f} um")

    def at_most(self, name, value):
        if _nm(value) > _nm(self[name]):
            raise RuleError(f"rule {name}: {value:.3f} um is above {self[name]:.3f} um")


def _nm(value):
    return round(value * 1000)


def load(path=RULE_FILE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None

    rules = {}
    for name, entry in table.get("rule", {}).items():
        if not isinstance(entry, dict):
            raise RuleError(f"rule {name}: not a table")
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name}: value {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise RuleError(f"rule {name}: value {value!r} is not a positive length")
        section = entry.get("section")
        if not isinstance(section, str) or not section:
            raise RuleError(f"rule {name}: no section of the SG13G2 Layout Rules")
        rules[name] = Rule(name, float(value), section, str(entry.get("about", "")))
    if not rules:
        raise RuleError(f"{path}: no rules")
    return Rules(rules)


def tap_pitch(rules, site_width, tie_width, reach_y):
    """Largest tap-to-tap pitch in a row that keeps every diffusion within LU.a and LU.b of a tie.

    A diffusion midway between two taps lies half a pitch, less half a tie, from the nearer tie
    along the row, and at most reach_y across it. The sum of both bounds the true distance.
    """
    reach = min(rules["LU.a"], rules["LU.b"])
    pitch = 2 * (reach - reach_y) + tie_width
    sites = math.floor(round(pitch / site_width, 6))
    if sites < 1:
        raise RuleError(f"rule LU.a: no tap pitch fits a reach of {reach:.3f} um")
    pitch = round(sites * site_width, 3)
    distance = (pitch - tie_width) / 2 + reach_y
    rules.at_most("LU.a", distance)
    rules.at_most("LU.b", distance)
    return pitch
