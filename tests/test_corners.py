# ============================================================================
# test_corners.py : locked corners and their deck headers
# ============================================================================

import pathlib

import pytest

from omvote import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_locked_corners_give_their_model_sections():
    found = corners.read(ROOT / corners.LIMITS)
    assert found == {"typ_3p30V_25C": {"process": "tt", "vdd": 3.3, "temp": 25.0},
                     "slow_3p00V_125C": {"process": "ss", "vdd": 3.0, "temp": 125.0}}
    lines = corners.header("slow_3p00V_125C", ROOT / corners.LIMITS).splitlines()
    assert ".lib cornerMOShv.lib mos_ss" in lines and ".temp 125" in lines and ".param vsupply = 3" in lines


def test_missing_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="no limits file"):
        corners.read(tmp_path / "absent.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 1\n")
    with pytest.raises(corners.CornerError):
        corners.read(path)


@pytest.mark.parametrize("entry", ['name = "typ"\nprocess = "tt"\ntemp = 25\n',
                                   'name = "odd"\nprocess = "xx"\nvdd = 3.3\ntemp = 25\n'],
                         ids=["without a supply", "with a process the model file lacks"])
def test_a_corner_that_cannot_be_simulated_fails(tmp_path, entry):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\n" + entry)
    with pytest.raises(corners.CornerError, match="lacks"):
        corners.read(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(corners.CornerError, match="no \\[\\[corner\\]\\]"):
        corners.read(path)


def test_an_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="no corner nocorner"):
        corners.header("nocorner", ROOT / corners.LIMITS)
