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


def edges(**pairs):
    """Candidates with the given (fall, rise) delays in ps."""
    return {name: {"fall": fall * 1e-12, "rise": rise * 1e-12} for name, (fall, rise) in pairs.items()}


@pytest.mark.parametrize("split", [(240.0, 230.0), (230.0, 240.0)], ids=["fall_slower", "rise_slower"])
@pytest.mark.parametrize("even_first", [True, False], ids=["even_first", "split_first"])
def test_least_ranks_by_the_mean_where_the_edges_disagree(split, even_first):
    # mean 235 against 236 ps: the slower edge of the split candidate is
    # slower than both edges of the even one, and its faster edge faster
    pairs = [("n300", split), ("n325", (236.0, 236.0))]
    found = edges(**dict(pairs if not even_first else pairs[::-1]))
    assert bufsize.least(found) == "n300"


def test_mean_is_half_the_sum_of_the_two_edges():
    assert bufsize.mean({"fall": 240e-12, "rise": 230e-12}) == pytest.approx(235e-12, rel=1e-12)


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


CHAIN = "xs_n300 a_n300 m_n300 vdd 0 stage wn=0.6 wp=2.04\nxo_n300 m_n300 x_n300 vdd 0 stage wn=1.2 wp=4.08\n" \
        "xs_n325 a_n325 m_n325 vdd 0 stage wn=0.65 wp=2.21\nxo_n325 m_n325 x_n325 vdd 0 stage wn=1.2 wp=4.08\n"


def test_a_deck_chain_that_names_no_width_and_a_single_candidate_fail():
    assert bufsize.candidates(CHAIN) == {"n300": 0.3, "n325": 0.325}
    with pytest.raises(bufsize.SizeError, match="names no finger width"):
        bufsize.candidates(CHAIN.replace("n300", "wide"))
    with pytest.raises(bufsize.SizeError, match="fewer than two"):
        bufsize.candidates(CHAIN.split("xs_n325")[0])


@pytest.mark.parametrize("old, new, message", [
    ("wn=0.65 wp=2.21", "wn=0.9 wp=3.06", "chain n325 simulates a first stage of 0.9/3.06 um, its name gives 0.65/2.21"),
    ("wn=0.65 wp=2.21", "wn=0.655 wp=2.21", "chain n325 simulates a first stage of 0.655/2.21"),
    ("wn=0.65 wp=2.21", "wn=0.65 wp=2.205", "chain n325 simulates a first stage of 0.65/2.205"),
    ("wn=0.65 wp=2.21", "wn=0.653 wp=2.21", "chain n325 simulates a first stage of 0.653/2.21"),
    ("wn=0.65 wp=2.21", "wn=0.65 wp=2.213", "chain n325 simulates a first stage of 0.65/2.213"),
    ("m_n325 x_n325 vdd 0 stage wn=1.2", "m_n325 x_n325 vdd 0 stage wn=1.8", "chain n325 simulates an output stage"),
    ("m_n325 x_n325 vdd 0 stage wn=1.2 wp=4.08", "m_n325 x_n325 vdd 0 stage wn=1.2 wp=4.2",
     "chain n325 simulates an output stage of 1.2/4.2 um"),
    ("m_n325 x_n325 vdd 0 stage wn=1.2 wp=4.08", "m_n325 x_n325 vdd 0 stage wn=1.2 wp=4.083",
     "chain n325 simulates an output stage of 1.2/4.083 um"),
    ("wn=0.65 wp=2.21", "wp=2.21", "names no wn and wp"),
    ("wn=0.65 wp=2.21", "wn=0.6S wp=2.21", "names no wn and wp"),
    ("xo_n325 m_n325 x_n325 vdd 0 stage wn=1.2 wp=4.08\n", "", "chain n325 of the deck lacks"),
])
def test_a_chain_whose_widths_disagree_with_its_name_is_refused(old, new, message):
    deck = CHAIN.replace(old, new)
    assert deck != CHAIN
    with pytest.raises(bufsize.SizeError, match=message):
        bufsize.candidates(deck)


def test_a_chain_just_inside_the_grid_is_read():
    assert bufsize.candidates(CHAIN.replace("wn=0.65 wp=2.21", "wn=0.652 wp=2.212"))["n325"] == 0.325
    assert bufsize.candidates(CHAIN.replace("stage wn=1.2 wp=4.08\nxs_n325", "stage wn=1.202 wp=4.078\nxs_n325"))


def test_a_delay_of_zero_is_refused():
    text = "n300_fall = 0.00000e+00 targ= 1.1e-09 trig= 1.1e-09\nn300_rise = 2.35e-10 targ= 5.4e-09 trig= 5.1e-09\n"
    with pytest.raises(bufsize.SizeError, match="n300_fall is 0.0, not a delay"):
        bufsize.parse(text, ["n300"])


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
# Verdict of main, with fixed figures in place of the simulation
# ----------------------------------------------------------------------------

def fixed(drawn_least):
    """A run_corner that returns fixed figures: the drawn n325 least, or n300."""
    def run_corner(corner, root="."):
        drawn = (239.5, 239.5) if drawn_least else (240.0, 240.0)
        return edges(n300=(241.0, 238.8), n325=drawn, n350=(240.4, 240.0))
    return run_corner


def test_main_passes_when_the_drawn_stage_is_least_and_prints_its_mean(monkeypatch, capsys):
    monkeypatch.setattr(bufsize, "run_corner", fixed(True))
    assert bufsize.main([]) == 0
    out = capsys.readouterr().out
    assert "| 0.60 / 2.04 | 241.0 / 238.8 / 239.9 |" in out
    assert "| 0.65 / 2.21 (drawn) | 239.5 / 239.5 / 239.5 |" in out
    assert f"- {bufsize.CHOSEN_AT}: least mean delay 239.5 ps with an NMOS finger of 0.325 um" in out


def test_main_fails_when_the_drawn_stage_is_not_the_least(monkeypatch, capsys):
    monkeypatch.setattr(bufsize, "run_corner", fixed(False))
    assert bufsize.main([]) == 1
    assert f"the drawn first stage n325 is not the least at {bufsize.CHOSEN_AT}; n300 is" in capsys.readouterr().err


def test_main_fails_when_a_run_fails(monkeypatch, capsys):
    def broken(corner, root="."):
        raise bufsize.SizeError("n300_rise is missing")
    monkeypatch.setattr(bufsize, "run_corner", broken)
    assert bufsize.main([]) == 1
    assert "omvote.bufsize: n300_rise is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Bench against the Liberty tables
# ----------------------------------------------------------------------------

def arc(library, cell, pin):
    group = [group for group in library.get_groups("cell") if str(group.args[0]) == cell][0]
    output = [group for group in group.get_groups("pin") if str(group.args[0]) == pin][0]
    return output.get_groups("timing")[0]


@pytest.fixture(scope="session")
def chosen_corner_run():
    """bufsize's own run at the choosing corner, which two tests read."""
    return bufsize.run_corner(bufsize.CHOSEN_AT, ROOT)


@pytest.mark.xdist_group("bufsize_chosen_corner")
def test_drawn_stage_delay_agrees_with_the_two_liberty_arcs_edge_by_edge(lookup, chosen_corner_run):
    from liberty.parser import parse_liberty

    corner = bufsize.CHOSEN_AT
    library = parse_liberty((ROOT / "lib" / f"omvote_{corner}.lib").read_text())
    buffer = [group for group in library.get_groups("cell") if str(group.args[0]) == "om_buf_2"][0]
    pin_a = [group for group in buffer.get_groups("pin") if str(group.args[0]) == "A"][0]
    inverter, buf = arc(library, "om_inv_1", "Y"), arc(library, "om_buf_2", "X")

    # The driver's input rises, so its output and X fall, and the reverse.
    # The bench has no wiring and the tables have, and the two edges lie 4 %
    # apart, so this catches a factor of 2 but not an exchanged edge.
    bench = chosen_corner_run[bufsize.drawn()]
    for edge in ("fall", "rise"):
        load = float(pin_a.get(f"{edge}_capacitance"))
        driver = lookup(inverter.get_groups(f"cell_{edge}")[0], 0.2, load)
        ramp = lookup(inverter.get_groups(f"{edge}_transition")[0], 0.2, load)
        stage = lookup(buf.get_groups(f"cell_{edge}")[0], ramp, 0.01)
        assert bench[edge] * 1e9 == pytest.approx(driver + stage, rel=0.10)


@pytest.mark.long
@pytest.mark.xdist_group("bufsize_chosen_corner")
def test_ranking_at_the_choosing_corner_holds_at_a_tenth_of_the_time_step(tmp_path, chosen_corner_run):
    # The drawn stage leads its neighbours by well under 1 ps, the deck's
    # time step. A second run at 0.1 ps with tighter tolerances must give
    # every mean within 0.02 ps and the same least. The run at 1 ps is
    # run_corner's own, the committed deck as it stands.
    from omvote import delay, ngspice

    results = {"1p": chosen_corner_run}
    run_dir = tmp_path / "0.1p"
    deck = delay.prepare(bufsize.CHOSEN_AT, run_dir, ROOT, bufsize.DECK, ("om_inv_1",))
    text = deck.read_text()
    assert text.count(".tran 1p 11n") == 1
    deck.write_text(text.replace(".tran 1p 11n", ".options reltol=1e-5 vntol=1e-8\n.tran 0.1p 11n"))
    results["0.1p"] = bufsize.parse(ngspice.run(deck, run_dir), bufsize.candidates(text))
    assert sorted(results["0.1p"]) == sorted(results["1p"])
    assert bufsize.least(results["0.1p"]) == bufsize.least(results["1p"]) == bufsize.drawn()
    for name in results["1p"]:
        assert bufsize.mean(results["0.1p"][name]) == pytest.approx(bufsize.mean(results["1p"][name]), abs=0.02e-12)
