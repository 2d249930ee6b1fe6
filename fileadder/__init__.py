"""fileadder: a 12-track SG13G2 cell library of latch-array and Dual Mode Logic cells."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
