"""Waveform reading for the chain tests"""

import pytest


def read_waves(path):
    """Columns of an ngspice wrdata file with vector names, by name."""
    rows = path.read_text().splitlines()
    columns = zip(*[[float(word) for word in row.split()] for row in rows[1:]])
    return dict(zip(rows[0].split(), columns))


def crossing(times, values, level, rising, after):
    """First linear crossing of level in one direction after a time."""
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if times[index - 1] >= after and (before < level <= now if rising else before > level >= now):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    pytest.fail(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after:g} s")
