"""Configuration reading tests"""

import pytest

from fileadder import config as cfg

TYPICAL = cfg.Corner("typ_1p20V_25C", "tt", 1.2, 25)
LEGAL = "RWL ^ RWLB"


# Legal pairs
def test_pairs_are_read():
    assert cfg.pairs(LEGAL) == [("RWL", "RWLB")]
    assert cfg.pairs("(A ^ AN) & (B ^ BN)") == [("A", "AN"), ("B", "BN")]
    assert cfg.pairs("") == []


@pytest.mark.parametrize("legal, message", [("RWL | RWLB", "not a pair"), ("(A ^ B) & (B ^ C)", "two pairs")])
def test_garbled_legal_fails(legal, message):
    with pytest.raises(cfg.ConfigError, match=message):
        cfg.pairs(legal)


# Liberty files of a configuration
def test_each_corner_writes_its_first_liberty_file():
    config = {"corner": [{"name": "typ_1p20V_25C", "lib": ["build/lib/neighbours_typ_1p20V_25C.lib", "other.lib"]}]}
    assert cfg.library_path(config, TYPICAL).name == "neighbours_typ_1p20V_25C.lib"


def test_corner_without_liberty_file_fails_with_its_name():
    with pytest.raises(cfg.ConfigError, match="typ_1p20V_25C names no Liberty file"):
        cfg.library_path({"corner": [{"name": "typ_1p20V_25C"}]}, TYPICAL)
