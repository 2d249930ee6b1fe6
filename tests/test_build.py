"""Command-line build tests"""

import subprocess
import sys

import pytest

from fileadder import ROOT


def run_build(*arguments):
    print("running fileadder.build", " ".join(arguments))
    return subprocess.run([sys.executable, "-m", "fileadder.build", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_unknown_kit_fails(tmp_path):
    result = run_build("--kit", "nokit", "--out", str(tmp_path))
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = run_build("--out", str(tmp_path), "fa_no_such_cell")
    assert result.returncode != 0
    assert "fa_no_such_cell" in result.stderr


def test_unknown_kit_fails_for_fill_cells(tmp_path):
    result = run_build("--kit", "nokit", "--out", str(tmp_path), "fa_fill_1")
    assert result.returncode != 0
    assert "nokit" in result.stderr
