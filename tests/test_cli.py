# ============================================================================
# test_cli.py : omvote command line dispatch
# ============================================================================

from omvote import cli


def test_unknown_step_fails(capsys):
    assert cli.main(["nostep"]) == 2
    assert "usage" in capsys.readouterr().err


def test_no_step_fails():
    assert cli.main([]) == 2


def test_tap_step_prints_pitch(capsys):
    assert cli.main(["tap"]) == 0
    assert "tap pitch 85 sites" in capsys.readouterr().out


def test_tap_step_refuses_arguments():
    assert cli.main(["tap", "extra"]) == 2
