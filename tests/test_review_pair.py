# ============================================================================
# test_review_pair.py : bare MCML pair bench of the second review
# ============================================================================

import pathlib

import pytest

from omvote import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    text = ngspice.run(ROOT / "bench" / "review_cml_pair.sp", tmp_path_factory.mktemp("pair"))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def test_tail_is_the_mirrored_reference(figures):
    # hand value: a 1:1 mirror of the 50 uA reference
    assert figures["tail_mcml_ua"] == pytest.approx(50.0, rel=0.1)


def test_cmos_levels_hide_off_current(figures):
    assert figures["vsr_cmos_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["vsr_mcml_pct"] < figures["vsr_cmos_pct"] - 0.5


def test_both_lines_low_cut_the_tail(figures):
    assert figures["tail_upset_ua"] < 0.01
    assert figures["y_upset"] == pytest.approx(3.3, abs=0.01)
    assert figures["y_n_upset"] == pytest.approx(3.3, abs=0.01)


def test_main_refuses_deck_without_measures(tmp_path, capsys):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet.sp : no measure\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n")
    assert ngspice.main([str(deck), str(tmp_path / "run")]) == 1
    assert "no measure" in capsys.readouterr().err


def test_main_refuses_wrong_arguments():
    assert ngspice.main(["only-one"]) == 2


def test_main_prints_a_trig_targ_measure_with_its_times(tmp_path, capsys):
    deck = tmp_path / "ramp.sp"
    deck.write_text("* ramp.sp : one trig-targ measure\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".tran 10p 5n\n.meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n.end\n")
    assert ngspice.main([str(deck), str(tmp_path / "run")]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("delay") and "targ=" in line and "trig=" in line
    # hand value: 0.5 ns to the input's mid point, then RC ln 2 behind a ramp settles near RC = 1 ns
    assert 0.5e-9 < float(line.split()[2]) < 1.2e-9
