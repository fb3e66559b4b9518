# ============================================================================
# test_bufsize.py : om_buf_2 first-stage choice and its bench
# ============================================================================

import pathlib

import pytest

from omvote import bufsize, sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent


def delays(**means):
    """Candidates whose fall and rise delays straddle the given means in ps."""
    return {name: {"fall": (value + 3) * 1e-12, "rise": (value - 3) * 1e-12} for name, value in means.items()}


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(239.4, 239.5), (239.5, 239.4)])
def test_least_picks_the_smaller_mean_in_either_order(first, second):
    found = delays(n300=first, n325=second)
    assert bufsize.least(found) == ("n300" if first < second else "n325")


def test_least_refuses_a_tie_and_an_empty_set():
    with pytest.raises(bufsize.SizeError, match="tie for the least delay"):
        bufsize.least(delays(n300=240.0, n325=240.0))
    with pytest.raises(bufsize.SizeError, match="no candidate"):
        bufsize.least({})


def test_drawn_stage_that_is_not_the_least_is_named():
    results = {bufsize.CHOSEN_AT: delays(n300=239.40, n325=239.41)}
    assert bufsize.faults(results, "n325") == [
        f"the drawn first stage n325 is not the least at {bufsize.CHOSEN_AT}; n300 is"]
    assert bufsize.faults(results, "n300") == []
    assert "is not a candidate" in bufsize.faults(results, "n450")[0]


def test_a_run_without_the_choosing_corner_fails():
    with pytest.raises(bufsize.SizeError, match=f"no run at {bufsize.CHOSEN_AT}"):
        bufsize.faults({"slow_3p00V_125C": delays(n300=330.0, n325=331.0)}, "n325")


def test_drawn_stage_is_read_from_the_sizing_and_keeps_the_inverter_ratio(monkeypatch):
    assert bufsize.drawn() == f"n{round(sizing.BUF_WN1 / 2 * 1000):03d}"
    monkeypatch.setattr(sizing, "BUF_WP1", 2.00)
    with pytest.raises(bufsize.SizeError, match="another P to N ratio"):
        bufsize.drawn()


# ----------------------------------------------------------------------------
# Deck and output
# ----------------------------------------------------------------------------

def test_committed_deck_names_eight_candidates_with_the_drawn_one_among_them():
    found = bufsize.candidates((ROOT / bufsize.DECK).read_text())
    assert len(found) == 8 and bufsize.drawn() in found
    assert found["n325"] == 0.325


def test_a_deck_chain_that_names_no_width_and_a_single_candidate_fail():
    with pytest.raises(bufsize.SizeError, match="names no finger width"):
        bufsize.candidates("xs_wide a m vdd 0 stage\nxs_n300 a m vdd 0 stage\n")
    with pytest.raises(bufsize.SizeError, match="fewer than two"):
        bufsize.candidates("xs_n300 a m vdd 0 stage\n")


def test_output_is_read_and_a_missing_or_garbled_measure_fails():
    text = "n300_fall = 2.44e-10 targ= 1.4e-09 trig= 1.1e-09\nn300_rise = 2.35e-10 targ= 5.4e-09 trig= 5.1e-09\n"
    assert bufsize.parse(text, ["n300"]) == {"n300": {"fall": 2.44e-10, "rise": 2.35e-10}}
    with pytest.raises(bufsize.SizeError, match="n300_rise"):
        bufsize.parse(text.splitlines()[0], ["n300"])
    with pytest.raises(bufsize.SizeError):
        bufsize.parse(text.replace("2.35e-10", "2.35e-1O"), ["n300"])
    with pytest.raises(bufsize.SizeError, match="not a delay"):
        bufsize.parse(text.replace("2.35e-10", "-2.35e-10"), ["n300"])


# ----------------------------------------------------------------------------
# Bench against the Liberty tables
# ----------------------------------------------------------------------------

def lookup(interpolate, table, slew, load):
    """A Liberty 5 x 5 table, slew by load, at one point in ns and pF."""
    first = [float(x) for x in str(table.get("index_1")[0]).strip('"').split(",")]
    second = [float(x) for x in str(table.get("index_2")[0]).strip('"').split(",")]
    return interpolate(first, second, table.get_array("values"), slew, load)


def arc(library, cell, pin):
    group = [group for group in library.get_groups("cell") if str(group.args[0]) == cell][0]
    output = [group for group in group.get_groups("pin") if str(group.args[0]) == pin][0]
    return output.get_groups("timing")[0]


def test_drawn_stage_delay_agrees_with_the_two_liberty_arcs_edge_by_edge(interpolate):
    from liberty.parser import parse_liberty

    corner = bufsize.CHOSEN_AT
    library = parse_liberty((ROOT / "lib" / f"omvote_row_{corner}.lib").read_text())
    buffer = [group for group in library.get_groups("cell") if str(group.args[0]) == "om_buf_2"][0]
    pin_a = [group for group in buffer.get_groups("pin") if str(group.args[0]) == "A"][0]
    inverter, buf = arc(library, "om_inv_1", "Y"), arc(library, "om_buf_2", "X")

    # The driver's input rises, so its output and X fall, and the reverse.
    # The bench has no wiring and the tables have, and the two edges lie 4 %
    # apart, so this catches a factor of 2 but not an exchanged edge.
    bench = bufsize.run_corner(corner, ROOT)[bufsize.drawn()]
    for edge in ("fall", "rise"):
        load = float(pin_a.get(f"{edge}_capacitance"))
        driver = lookup(interpolate, inverter.get_groups(f"cell_{edge}")[0], 0.2, load)
        ramp = lookup(interpolate, inverter.get_groups(f"{edge}_transition")[0], 0.2, load)
        stage = lookup(interpolate, buf.get_groups(f"cell_{edge}")[0], ramp, 0.01)
        assert bench[edge] * 1e9 == pytest.approx(driver + stage, rel=0.10)
