"""Mismatch preflight tests"""

import subprocess
import sys

import pytest

from fileadder import ROOT, mismatch
from fileadder import config as cfg

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def config():
    return cfg.load_config(mismatch.CONFIG)


def test_sampled_rows_run_at_the_typical_corner(config):
    names = [corner.name for corner in mismatch.sampled_corners(config)]
    print("sampled corners", names)
    assert names == ["typ_1p20V_25C"]


def test_kit_models_hold_the_section(config):
    found = mismatch.check(config)
    print(found)
    assert [section for _, section, _ in found] == ["mos_tt_mismatch"]
    assert all(path.is_file() for _, _, paths in found for path in paths)


def test_models_with_the_section_pass(config):
    found = mismatch.check(config, CASES / "mismatch_models_ok.lib")
    assert [path.name for path in found[0][2]] == ["mismatch_params.lib"]


@pytest.mark.parametrize("name, message", [
    ("mismatch_models_no_section.lib", r"mismatch_models_no_section\.lib: no section mos_tt_mismatch"),
    ("mismatch_models_missing_include.lib",
     r"mismatch_models_missing_include\.lib: section mos_tt_mismatch includes .*mismatch_params_absent\.lib"),
    ("no_such_models.lib", r"no_such_models\.lib: cannot read"),
])
def test_missing_section_or_file_fails_with_its_name(config, name, message):
    print(f"checking tests/cases/{name}, expecting a failure")
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.check(config, CASES / name)


def test_command_fails_on_a_missing_section():
    result = subprocess.run([sys.executable, "-m", "fileadder.mismatch", "--models",
                             str(CASES / "mismatch_models_no_section.lib")], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "no section mos_tt_mismatch" in result.stderr
