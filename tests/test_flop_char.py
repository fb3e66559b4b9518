# ============================================================================
# test_flop_char.py : flip-flop searches, stimuli and measures
# ============================================================================

import pytest

from omvote.char import deck, flop
from omvote.char.measure import MeasureError

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def run_search(good, bad, boundary, larger_passes=True):
    search = flop.Search(good, bad)
    for _ in range(flop.SEARCH_STEPS):
        value = search.probe()
        search.record(value >= boundary if larger_passes else value <= boundary)
    return search.result()


@pytest.mark.parametrize("good, bad, larger_passes", [(1.5, -0.5, True), (-0.5, 1.5, False)])
def test_search_finds_the_boundary_with_its_sides_in_either_order(good, bad, larger_passes):
    found = run_search(good, bad, 0.3141, larger_passes)
    step = abs(good - bad) / 2 ** flop.SEARCH_STEPS
    assert abs(found - 0.3141) <= step
    assert (found >= 0.3141) if larger_passes else (found <= 0.3141)


@pytest.mark.parametrize("boundary", [-0.6, 1.6])
def test_search_with_its_boundary_outside_the_range_fails(boundary):
    with pytest.raises(flop.SearchError, match="outside the range"):
        run_search(1.5, -0.5, boundary)


def test_search_that_stops_early_or_runs_on_fails():
    search = flop.Search(1.0, 0.0)
    search.record(True)
    with pytest.raises(flop.SearchError, match="1 of 8 steps"):
        search.result()
    for _ in range(flop.SEARCH_STEPS - 1):
        search.record(False)
    with pytest.raises(flop.SearchError, match="already took"):
        search.record(True)


def test_search_needs_two_ends():
    with pytest.raises(flop.SearchError):
        flop.Search(0.5, 0.5)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_pwl_of_two_distant_edges_reaches_both_rails():
    text = flop.pwl(0, [(7.0, 1), (9.0, 0)], 1.0)
    assert text == ("pwl(0n {vsupply * 0} 6.5n {vsupply * 0} 7.5n {vsupply * 1} "
                    "8.5n {vsupply * 1} 9.5n {vsupply * 0})")


def test_pwl_of_a_narrow_pulse_turns_where_the_ramps_meet():
    # 50 % points 0.5 ns apart with 1 ns ramps meet at 7.25 ns, three quarters up
    text = flop.pwl(0, [(7.0, 1), (7.5, 0)], 1.0)
    assert text == "pwl(0n {vsupply * 0} 6.5n {vsupply * 0} 7.25n {vsupply * 0.75} 8n {vsupply * 0})"


def test_pwl_of_two_edges_at_one_time_fails():
    with pytest.raises(flop.SearchError):
        flop.pwl(0, [(7.0, 1), (7.0, 0)], 1.0)


def test_every_search_stimulus_holds_its_edges_at_both_ends_of_its_range():
    for test in flop.tests():
        for value in (test.good, test.bad):
            signals, ramps = flop.stimulus(test, value)
            for pin, (start, events) in signals.items():
                flop.pwl(start, events, ramps[pin])


# ----------------------------------------------------------------------------
# Judgement of one instance
# ----------------------------------------------------------------------------

def found_values(due=None, end=None, top=None):
    found = {"k0_end": (end, None)}
    if due is not None:
        found["k0_due"] = (due, None)
    if top is not None:
        found["k0_top"] = (top, None)
    return found


def test_capture_passes_just_past_half_the_supply_and_fails_at_it():
    test = flop.Test("setup_rise", (0.2, 0.2), 1.5, -0.5)
    assert flop.passes(found_values(due=1.651, end=3.3), 0, test, 3.3)
    assert not flop.passes(found_values(due=1.65, end=3.3), 0, test, 3.3)
    assert not flop.passes(found_values(due=3.3, end=2.96), 0, test, 3.3)


def test_falling_capture_and_removal_are_judged_by_their_own_sense():
    fall = flop.Test("setup_fall", (0.2, 0.2), 1.5, -0.5)
    assert flop.passes(found_values(due=1.649, end=0.0), 0, fall, 3.3)
    assert not flop.passes(found_values(due=1.651, end=0.0), 0, fall, 3.3)
    removal = flop.Test("removal", (0.2, 0.2), 1.5, -0.5)
    assert flop.passes(found_values(top=0.329, end=0.0), 0, removal, 3.3)
    assert not flop.passes(found_values(top=0.331, end=0.0), 0, removal, 3.3)


def test_deadline_is_the_table_delay_pushed_out():
    references = {("rise", 0.2): 600e-12, ("fall", 0.2): 700e-12, ("clear", 0.2): 200e-12}
    assert flop.deadline(flop.Test("setup_rise", (0.2, 0.2), 1.5, -0.5), references) == pytest.approx(0.66)
    assert flop.deadline(flop.Test("hold_rise", (0.2, 0.2), 1.5, -0.5), references) == pytest.approx(0.77)
    assert flop.deadline(flop.Test("width_reset_low", (0.2,), 2.5, 0.05), references) == pytest.approx(0.22)
    assert flop.deadline(flop.Test("removal", (0.2, 0.2), 1.5, -0.5), references) is None


def test_held_state_with_the_wrong_output_fails():
    every = flop.leakage_states("om_dfrbp_1")
    found = {f"s{s}_q": (3.3 * state["Q"], None) for s, state in enumerate(every)}
    found.update({f"s{s}_i": (-1e-12, None) for s in range(len(every))})
    assert len(flop.leakage_check(found, every, 3.3)) == 12
    found["s4_q"] = (0.0, None)
    with pytest.raises(MeasureError, match="state 4"):
        flop.leakage_check(found, every, 3.3)


def test_held_state_whose_supply_sinks_current_fails():
    every = flop.leakage_states("om_dfrbp_1")
    found = {f"s{s}_q": (3.3 * state["Q"], None) for s, state in enumerate(every)}
    found.update({f"s{s}_i": (-1e-12, None) for s in range(len(every))})
    found["s2_i"] = (1e-12, None)
    with pytest.raises(MeasureError, match="sinks"):
        flop.leakage_check(found, every, 3.3)


def timing_found(placed, slew, shift=0.0):
    t = flop.timeline(slew)
    found = {}
    for arc, start in (("cq_r", t[1]), ("cqn_f", t[1]), ("cq_f", t[3]), ("cqn_r", t[3]), ("rq_f", t[7]),
                       ("rqn_r", t[7])):
        found[f"f0_{arc}_d"] = (500e-12, (start + 0.5 + shift) * 1e-9)
        found[f"f0_{arc}_t"] = (100e-12, (start + 0.6 + shift) * 1e-9)
    for name in ("q1", "q2", "q3"):
        found[f"f0_{name}"] = (-1e-13, None)
    for name in ("cclk", "cd", "crb"):
        found[f"f0_{name}"] = (-1e-14, None)
    return found


def test_timing_result_energy_against_a_hand_calculation():
    _, placed = flop.timing_deck("om_dfrbp_1", "", 0.2)
    result = flop.timing_result(timing_found(placed, 0.2), placed[0], 0.2, 3.3)
    load = placed[0].load * 1e-12
    assert result["clock_rise"] == pytest.approx(3.3 * 1e-13 - load * 3.3 ** 2)
    assert result["capacitance"]["CLK"] == pytest.approx(1e-14 / 3.3)
    assert result["cq_f"]["delay"] == pytest.approx(500e-12)


def test_timing_result_refuses_a_crossing_past_its_window():
    _, placed = flop.timing_deck("om_dfrbp_1", "", 0.2)
    with pytest.raises(MeasureError, match="outside"):
        flop.timing_result(timing_found(placed, 0.2, shift=flop.EVENT_GAP_NS), placed[0], 0.2, 3.3)


# ----------------------------------------------------------------------------
# One point of each kind against a second simulation
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

from liberty.parser import parse_liberty

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIB  = ROOT / "build" / "lib" / "omvote_typ_3p30V_25C.lib"


def simulate(folder, text):
    """Run a deck of this test on the extracted flip-flop; {measure: value or None}."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / "build" / "extracted" / "om_dfrbp_1.spice", folder / "om_dfrbp_1.spice")
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = None
    return values


def flop_pin(name):
    library = parse_liberty(LIB.read_text())
    cell = [group for group in library.get_groups("cell") if str(group.args[0]) == "om_dfrbp_1"][0]
    return [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == name][0]


def group_of(pin, related, kind):
    return [group for group in pin.get_groups("timing")
            if str(group.get("related_pin").value) == related and str(group.get("timing_type")) == kind][0]


def test_clock_to_q_point_agrees_with_a_second_simulation(tmp_path):
    values = simulate(tmp_path, (ROOT / "tests" / "cases" / "dfrbp_clk_q.sp").read_text())
    rise, fall = values["q_up"] * 1e9 - 4.0, values["q_down"] * 1e9 - 10.0

    # clock slew 0.05 ns is index 0, load 0.05 pF is index 4
    timing = group_of(flop_pin("Q"), "CLK", "rising_edge")
    table_rise = timing.get_groups("cell_rise")[0].get_array("values")[0][4]
    table_fall = timing.get_groups("cell_fall")[0].get_array("values")[0][4]
    assert table_rise == pytest.approx(rise, rel=0.02)
    assert table_fall == pytest.approx(fall, rel=0.02)
    assert abs(rise - fall) > 0.05 * rise


@pytest.mark.long
def test_setup_point_agrees_with_a_second_simulation(tmp_path):
    # D and clock slew 0.2 ns is the middle of the 3 x 3 table
    setup = group_of(flop_pin("D"), "CLK", "setup_rising").get_groups("rise_constraint")[0].get_array("values")[1][1]
    assert setup > 0.02
    text = (ROOT / "tests" / "cases" / "dfrbp_setup.sp").read_text()
    half_ramp = 1 / 6
    times = {"d1_start": 7.0 - setup - half_ramp, "d1_end": 7.0 - setup + half_ramp,
             "d2_start": 7.0 - 0.7 * setup - half_ramp, "d2_end": 7.0 - 0.7 * setup + half_ramp}
    for name, value in times.items():
        text = text.replace("{" + name + "}", f"{value:.6f}")
    values = simulate(tmp_path, text)

    # delay after the clock edge, as a share of the delay with D settled long before
    reference = values["t0"] * 1e9 - 7.0
    at_setup = values["t1"] * 1e9 - 7.0
    assert at_setup <= 1.12 * reference
    assert values["t2"] is None or values["t2"] * 1e9 - 7.0 > 1.10 * reference


def test_search_output_with_a_missing_or_garbled_measure_fails():
    from omvote.char import measure

    order = flop.tests()[:2]
    names = flop.search_names(order)
    text = "k0_due = 3.3\nk0_end = 3.3\nk1_due = 3.3\nk1_end = 3.3\n"
    assert set(measure.parse(text, names)) == set(names)
    with pytest.raises(MeasureError, match="k1_end"):
        measure.parse(text.replace("k1_end = 3.3\n", ""), names)
    with pytest.raises(MeasureError, match="unparsed value"):
        measure.parse(text.replace("k1_due = 3.3", "k1_due = failed"), names)


# ----------------------------------------------------------------------------
# Deck layout of the characteriser
# ----------------------------------------------------------------------------

def test_each_search_step_is_a_deck_of_one_instance_and_the_search_finds_its_boundary(monkeypatch, tmp_path):
    from omvote.char import __main__ as char

    decks = []

    def fake_run(cell, folder, text, root):
        """Q rises in time wherever D rose 0.3141 ns or more before the clock edge."""
        decks.append(text)
        start = float(re.search(r"^vd0 d0 0 pwl\(0n \{vsupply \* 0\} ([0-9.]+)n", text, re.M).group(1))
        ramp = deck.ramp(0.2)
        value = flop.TEST_NS - (start + ramp / 2)
        level = 3.3 if value >= 0.3141 else 0.0
        return f"k0_due = {level}\nk0_end = {level}\n", 0.5

    monkeypatch.setattr(char, "run", fake_run)
    test = flop.Test("setup_rise", (0.2, 0.2), 1.5, -0.5)
    value, steps, seconds = char.flop_search("om_dfrbp_1", "typ_3p30V_25C", test, 0.7, ROOT)
    assert steps == flop.SEARCH_STEPS and len(decks) == flop.SEARCH_STEPS
    assert seconds == pytest.approx(0.5 * flop.SEARCH_STEPS)
    assert all(text.count(" om_dfrbp_1\n") == 1 for text in decks)
    assert 0.3141 <= value <= 0.3141 + 2.0 / 2 ** flop.SEARCH_STEPS


def test_timing_decks_of_one_slew_that_lack_a_load_or_repeat_one_fail():
    def parts(slew):
        found = []
        for load in deck.LOADS_PF:
            _, placed = flop.timing_deck("om_dfrbp_1", "", slew, (load,))
            values = timing_found(placed, slew)
            values.update({key.replace("f0_", "f1_"): value for key, value in values.items()})
            found.append((placed, values, 1.0))
        return found

    outputs = {i: parts(slew) for i, slew in enumerate(deck.SLEWS_NS)}
    arcs, _, _ = flop.assemble_timing(outputs, 3.3)
    assert arcs[("Q", "CLK")]["rise"]["delay"][0][0] == pytest.approx(500e-12)
    with pytest.raises(MeasureError, match="lack some loads"):
        flop.assemble_timing({i: found[:-1] for i, found in outputs.items()}, 3.3)
    with pytest.raises(MeasureError, match="two instances"):
        flop.assemble_timing({i: found + found[:1] for i, found in outputs.items()}, 3.3)
