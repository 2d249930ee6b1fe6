"""Rule table tests"""

import re

import pytest

from fileadder import rules
from fileadder.rules import RuleError

COMMITTED = rules.RULE_FILE.read_text()
SITE = 0.48
TIE = 0.6
REACH_Y = 2.52


def edit(text, name, field, value=None):
    """Set one field of one rule entry, or drop the field when value is None."""
    start = text.index(f'[rule."{name}"]')
    end = text.find("\n[", start)
    end = len(text) if end < 0 else end
    line = "" if value is None else f"{field} = {value}\n"
    entry = re.sub(rf"^{field} = .*\n?", line, text[start:end], count=1, flags=re.M)
    return text[:start] + entry + text[end:]


def write_table(folder, text, name="rules.toml"):
    path = folder / name
    path.write_text(text)
    return path


def distance(pitch):
    return (pitch - TIE) / 2 + REACH_Y


@pytest.fixture(scope="module")
def committed():
    return rules.load()


# Committed table
def test_latch_up_rules_are_20_um(committed):
    for name in ("LU.a", "LU.b"):
        assert committed[name] == 20.0


def test_latch_up_rules_cite_section_7_2_2(committed):
    for name in ("LU.a", "LU.b"):
        assert committed.rule(name).section == "7.2.2"


def test_every_rule_has_a_section(committed):
    assert committed.names()
    for name in committed.names():
        assert committed.rule(name).section, name


def test_unknown_rule_is_named(committed):
    with pytest.raises(RuleError, match=re.escape("M9.z")):
        committed["M9.z"]


# Garbled tables
def test_string_value_is_refused(tmp_path):
    path = write_table(tmp_path, edit(COMMITTED, "M1.a", "value", '"0.16"'))
    with pytest.raises(RuleError, match=re.escape("M1.a")):
        rules.load(path)


def test_negative_value_is_refused(tmp_path):
    path = write_table(tmp_path, edit(COMMITTED, "M2.b", "value", "-0.21"))
    with pytest.raises(RuleError, match=re.escape("M2.b")):
        rules.load(path)


def test_entry_without_section_is_refused(tmp_path):
    path = write_table(tmp_path, edit(COMMITTED, "Cnt.c", "section"))
    with pytest.raises(RuleError, match=re.escape("Cnt.c")):
        rules.load(path)


def test_invalid_toml_names_the_file(tmp_path):
    path = write_table(tmp_path, COMMITTED + '\n[rule."Broken"\nvalue = \n')
    with pytest.raises(RuleError, match=re.escape(str(path))):
        rules.load(path)


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(RuleError, match=re.escape(str(path))):
        rules.load(path)


# Limits on the drawing grid
def test_at_least_refuses_one_grid_step_short(committed):
    with pytest.raises(RuleError, match=re.escape("M1.a")):
        committed.at_least("M1.a", 0.155)


def test_at_least_passes_the_limit(committed):
    committed.at_least("M1.a", 0.16)


def test_at_most_refuses_one_grid_step_over(committed):
    with pytest.raises(RuleError, match=re.escape("LU.a")):
        committed.at_most("LU.a", 20.005)


def test_at_most_passes_the_limit(committed):
    committed.at_most("LU.a", 20.0)


# Tap pitch
def test_tap_pitch_is_whole_sites(committed):
    pitch = rules.tap_pitch(committed, SITE, TIE, REACH_Y)
    print(f"tap pitch {pitch:.3f} um")
    assert round(pitch * 1000) % round(SITE * 1000) == 0


def test_tap_pitch_keeps_latch_up_reach(committed):
    pitch = rules.tap_pitch(committed, SITE, TIE, REACH_Y)
    assert round(distance(pitch) * 1000) <= 20000


def test_one_more_site_breaks_latch_up_reach(committed):
    pitch = rules.tap_pitch(committed, SITE, TIE, REACH_Y)
    assert round(distance(pitch + SITE) * 1000) > 20000


@pytest.fixture
def unequal_pitches(tmp_path):
    pitches = []
    for lu_a, lu_b in ((10.0, 20.0), (20.0, 10.0)):
        text = edit(edit(COMMITTED, "LU.a", "value", lu_a), "LU.b", "value", lu_b)
        path = write_table(tmp_path, text, f"lu_{lu_a:g}_{lu_b:g}.toml")
        pitches.append(rules.tap_pitch(rules.load(path), SITE, TIE, REACH_Y))
    return pitches


def test_tap_pitch_ignores_latch_up_order(unequal_pitches):
    assert unequal_pitches[0] == unequal_pitches[1]


def test_tap_pitch_follows_smaller_latch_up_rule(unequal_pitches):
    for pitch in unequal_pitches:
        assert round(distance(pitch) * 1000) <= 10000
        assert round(distance(pitch + SITE) * 1000) > 10000
