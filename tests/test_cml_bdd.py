# ============================================================================
# test_cml_bdd.py : BDD voter and bias figures, decks and runs
# ============================================================================

import pathlib
import re

import pytest

from omvote import corners
from omvote.cml import BDD, BIAS, SHARED, VOTER, deck, figures, runs
from omvote.cml.__main__ import main

ROOT    = pathlib.Path(__file__).resolve().parent.parent
ISS     = 30e-6
CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C"]

# patterns where Y is high and where it is low, first and last of each
HIGH = ["p3", "p5", "p6", "p7"]
LOW  = ["p0", "p1", "p2", "p4"]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ----------------------------------------------------------------------------
# Synthetic dc_bdd output
# ----------------------------------------------------------------------------

def dc_text(vsr=None, level=None, drop=()):
    """ngspice-like output of dc_bdd; level maps a case's (vy, vyn) to its own."""
    vsr, level = vsr or {}, level or {}
    lines = [f"iss_set             =  {ISS:e}"]
    for name, (_kind, high) in figures.cases().items():
        off = ISS - vsr.get(name, 99.0) / 100 * ISS
        load_y, load_n = (off, ISS - off) if high else (ISS - off, off)
        volt_y, volt_n = level.get(name, (3.30, 3.04) if high else (3.04, 3.30))
        for key, value in (("isup", ISS), ("iy", load_y), ("iyn", load_n), ("vy", volt_y), ("vyn", volt_n)):
            if f"{name}_{key}" not in drop:
                lines.append(f"{name}_{key:<14} =  {value:e}")
    return "\n".join(lines) + "\n"


def dc_of(text):
    return figures.dc_summary(figures.parse(text), 95.0)


def test_each_output_has_its_own_swing():
    # Y swings from 3.04 V to 3.30 V, Y_N from 3.03 V to 3.28 V
    level = {name: (3.30, 3.03) if name in HIGH else (3.04, 3.28) for name in HIGH + LOW}
    found = dc_of(dc_text(level=level))
    assert found["swing_y_v"] == pytest.approx(0.26)
    assert found["swing_yn_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("case", [HIGH[0], HIGH[-1]])
def test_least_high_level_of_y_in_either_place(case):
    found = dc_of(dc_text(level={case: (3.25, 3.04)}))
    assert found["swing_y_v"] == pytest.approx(0.21)
    assert found["swing_yn_v"] == pytest.approx(0.26)


@pytest.mark.parametrize("case", [LOW[0], LOW[-1]])
def test_greatest_low_level_of_y_in_either_place(case):
    found = dc_of(dc_text(level={case: (3.10, 3.30)}))
    assert found["swing_y_v"] == pytest.approx(0.20)


@pytest.mark.parametrize("case", [LOW[0], LOW[-1]])
def test_least_high_level_of_y_n_in_either_place(case):
    found = dc_of(dc_text(level={case: (3.04, 3.28)}))
    assert found["swing_yn_v"] == pytest.approx(0.24)
    assert found["swing_y_v"] == pytest.approx(0.26)


@pytest.mark.parametrize("vsr, misses", [(94.99, 1), (95.0, 0)])
def test_upset_just_past_95(vsr, misses):
    found = dc_of(dc_text(vsr={"ub_lo0": vsr}))
    assert found["vsr_upset_pct"] == pytest.approx(vsr)
    assert found["vsr_pct"] == pytest.approx(99.0)
    assert found["misses"] == misses


@pytest.mark.parametrize("values", [{"ua_lo0": 96.0, "uc_hi1": 97.0}, {"ua_lo0": 97.0, "uc_hi1": 96.0}])
def test_least_upset_in_either_order(values):
    assert dc_of(dc_text(vsr=values))["vsr_upset_pct"] == pytest.approx(96.0)


def test_missing_output_level_fails():
    with pytest.raises(figures.BenchError, match="measure p6_vyn is missing"):
        dc_of(dc_text(drop=("p6_vyn",)))


def test_vsr_row_of_the_bdd(tmp_path):
    assert figures.vsr_min(ROOT / figures.LIMITS, "vsr_bdd") == 95.0
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vsr_eds"\nmin = 95\n')
    with pytest.raises(figures.BenchError, match="has no vsr_bdd row"):
        figures.vsr_min(path, "vsr_bdd")


@pytest.mark.parametrize("bench", ["dc_bdd", "tran_bdd"])
def test_extracted_bdd_run_takes_the_netlists_of_signoff_extract(bench, tmp_path):
    deck = runs.prepare(ROOT / "bench" / f"{bench}.sp", "typ_3p30V_25C", tmp_path / "run", ROOT, netlist="extracted")
    text = deck.read_text()
    for cell in (BIAS, runs.STAGE, BDD):
        assert (ROOT / "build" / "extracted" / f"{cell}.spice").read_text() in text
    assert "\nXM" not in text and VOTER not in text


def test_bdd_input_levels_are_the_eds_levels():
    assert figures.input_low_levels(ROOT / figures.CONFIG, BDD) == figures.input_low_levels(ROOT / figures.CONFIG, VOTER)


# ----------------------------------------------------------------------------
# Synthetic tran_bdd output
# ----------------------------------------------------------------------------

def tran_text(delays=None, swing=None, drop=()):
    """ngspice-like output of tran_bdd; delays in s by PATH_OUTPUT_EDGE, swing by PATH_OUTPUT."""
    delays, swing = delays or {}, swing or {}
    lines = []
    for path in figures.paths():
        for output in figures.OUTPUTS:
            size = swing.get(f"{path}_{output}", 0.2609)
            lines.append(f"{path}_{output}_high = {3.3:e}")
            lines.append(f"{path}_{output}_low = {3.3 - size:e}")
            for edge in figures.EDGES:
                name = f"{path}_{output}_{edge}"
                if name not in drop:
                    lines.append(f"{name} = {delays.get(name, 400e-12):e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("path", ["a_b1c0", "c_a0b1"])
def test_worst_delay_in_either_place(path):
    found = figures.tran_summary(figures.parse(tran_text({f"{path}_y_tphl": 900e-12})), CORNERS[0])
    assert found["y_tphl_ps"] == pytest.approx(900)
    assert found["yn_tphl_ps"] == pytest.approx(400)


@pytest.mark.parametrize("first, second", [(900e-12, 420e-12), (420e-12, 900e-12)])
def test_spread_over_backgrounds_in_either_order(first, second):
    text = tran_text({"b_a1c0_y_tphl": first, "b_a0c1_y_tphl": second, "c_a1b0_y_tphl": 500e-12})
    found = figures.tran_summary(figures.parse(text), CORNERS[0])
    assert found["y_tphl_spread_ps"] == pytest.approx(480)
    assert found["y_tplh_spread_ps"] == pytest.approx(0)


def test_exchanged_backgrounds_give_no_exchange_error():
    # Y on one background is Y_N on the other, for every copy and edge
    delays = {}
    for copy, (first, second) in figures.BACKGROUNDS.items():
        for edge, slow, quick in (("tphl", 900e-12, 450e-12), ("tplh", 650e-12, 430e-12)):
            delays.update({f"{copy}_{first}_y_{edge}": slow, f"{copy}_{second}_yn_{edge}": slow,
                           f"{copy}_{first}_yn_{edge}": quick, f"{copy}_{second}_y_{edge}": quick})
    found = figures.tran_summary(figures.parse(tran_text(delays)), CORNERS[0])
    assert found["exchange_ps"] == pytest.approx(0)
    assert found["y_tphl_spread_ps"] == pytest.approx(450)


def test_unexchanged_delay_gives_exchange_error():
    found = figures.tran_summary(figures.parse(tran_text({"a_b0c1_yn_tplh": 470e-12})), CORNERS[0])
    assert found["exchange_ps"] == pytest.approx(70)


def test_delay_that_is_not_positive_fails():
    with pytest.raises(figures.BenchError, match="b_a0c1_yn_tplh is -2e-11 s, not a delay"):
        figures.tran_summary(figures.parse(tran_text({"b_a0c1_yn_tplh": -20e-12})), CORNERS[0])


def test_missing_delay_fails():
    with pytest.raises(figures.BenchError, match="measure c_a1b0_y_tplh is missing"):
        figures.tran_summary(figures.parse(tran_text(drop=("c_a1b0_y_tplh",))), CORNERS[0])


def test_swing_just_past_5_percent_of_its_own_stated_swing(monkeypatch):
    # Y_N at 0.3151 V is 5.03 % off its own 0.30 V, and 26 % off the 0.25 V of Y
    monkeypatch.setitem(figures.STATED_SWING_BDD_V, "typ_3p30V_25C", {"y": 0.25, "yn": 0.30})
    swing = {f"{path}_{output}": size for path in figures.paths()
             for output, size in (("y", 0.25), ("yn", 0.3151))}
    found = figures.tran_summary(figures.parse(tran_text(swing=swing)), "typ_3p30V_25C")
    assert found["swing_error_pct"] == pytest.approx(5.033, abs=0.01)


@pytest.mark.parametrize("path", ["a_b1c0", "c_a0b1"])
def test_least_transient_swing_in_either_place(path):
    found = figures.tran_summary(figures.parse(tran_text(swing={f"{path}_y": 0.25})), CORNERS[0])
    assert found["swing_y_v"] == pytest.approx(0.25)
    assert found["swing_yn_v"] == pytest.approx(0.2609)


def test_swing_at_an_unknown_corner_fails():
    with pytest.raises(figures.BenchError, match="no stated swing at corner nokit"):
        figures.tran_summary(figures.parse(tran_text()), "nokit")


# ----------------------------------------------------------------------------
# Synthetic dc_bias and tran_bias output
# ----------------------------------------------------------------------------

def bias_text(errors=None, drop=()):
    errors = errors or {}
    return "".join(f"iss_{ua} = {ua * 1e-6 * (1 + errors.get(ua, 0.5) / 100):e}\n"
                   for ua in figures.REFERENCES_UA if ua not in drop)


@pytest.mark.parametrize("errors", [{10: 3.0, 100: -4.0}, {10: -4.0, 100: 3.0}])
def test_mirror_error_farthest_in_either_order(errors):
    assert figures.bias_summary(figures.parse(bias_text(errors)))["mirror_error_pct"] == pytest.approx(4.0)


def test_mirror_error_just_past_5_percent():
    assert figures.bias_summary(figures.parse(bias_text({70: 5.01})))["mirror_error_pct"] == pytest.approx(5.01)


def test_missing_mirror_point_fails():
    with pytest.raises(figures.BenchError, match="measure iss_70 is missing"):
        figures.bias_summary(figures.parse(bias_text(drop=(70,))))


@pytest.mark.parametrize("low, high", [(1.3585, 1.3716), (1.3710, 1.3850)])
def test_vbn_step_farthest_in_either_direction(low, high):
    values = {"vbn_rest": 1.3714, "vbn_rise_low": low, "vbn_rise_high": high, "vbn_fall_low": 1.3713,
              "vbn_fall_high": 1.3715, "vbn_rise_2ns": 1.3713, "vbn_fall_2ns": 1.3716}
    step = figures.vbn_step(values)
    expected = 1e3 * max(low - 1.3714, high - 1.3714, key=abs)
    assert step["step_mv"] == pytest.approx(expected)
    assert step["after_2ns_mv"] == pytest.approx(0.2)


# ----------------------------------------------------------------------------
# Deck checks and entry points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["dc_bdd.sp", "tran_bdd.sp", "dc_eds.sp", "tran_eds.sp", "tran_bias.sp"])
def test_committed_voter_decks_pass(name):
    deck.check_deck((ROOT / "bench" / name).read_text())


def test_bdd_input_at_cmos_levels_is_refused():
    text = (ROOT / "bench" / "dc_bdd.sp").read_text()
    text = text.replace("xdut a a_n b b_n c c_n vbn y y_n sup 0 om_cmlmaj3_bdd",
                        "xdut a a_n qb qb_n c c_n vbn y y_n sup 0 om_cmlmaj3_bdd")
    with pytest.raises(deck.DeckError, match="B of om_cmlmaj3_bdd is on qb, a port of subcircuit path"):
        deck.check_deck(text)


def test_bdd_input_from_a_fixed_swing_is_refused():
    text = (ROOT / "bench" / "tran_bdd.sp").read_text()
    text = text.replace("xc    qc qc_n vbn c c_n vdd 0 om_cmos2cml\n",
                        "vc    c 0 {vdd - 0.26}\nvc_n  c_n 0 {vdd}\n")
    with pytest.raises(deck.DeckError, match=r"C of om_cmlmaj3_bdd is held at a fixed swing by 'vc c 0 \{vdd - 0.26\}'"):
        deck.check_deck(text)


def post_run(monkeypatch, tmp_path, kind, bench, log):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNERS[0])
    return main(["post", kind, bench])


def test_post_of_dc_bdd_prints_each_outputs_swing(monkeypatch, tmp_path, capsys):
    assert post_run(monkeypatch, tmp_path, "dc_bdd", "bench/dc_bdd.sp", dc_text()) == 0
    out = capsys.readouterr().out
    assert "swing_y_v = 0.26" in out and "swing_yn_v = 0.26" in out and "vsr_pct = 99" in out


def test_post_of_dc_bdd_on_an_eds_deck_fails(monkeypatch, tmp_path, capsys):
    assert post_run(monkeypatch, tmp_path, "dc_bdd", "bench/dc_eds.sp", dc_text()) == 1
    assert "holds no om_cmlmaj3_bdd" in capsys.readouterr().err


def test_post_of_dc_bias_without_the_bias_cell_fails(monkeypatch, tmp_path, capsys):
    assert post_run(monkeypatch, tmp_path, "dc_bias", "bench/load_eds.sp", bias_text()) == 1
    assert "holds no om_cmlbias" in capsys.readouterr().err


def test_post_of_tran_bdd(monkeypatch, tmp_path, capsys):
    assert post_run(monkeypatch, tmp_path, "tran_bdd", "bench/tran_bdd.sp", tran_text()) == 0
    out = capsys.readouterr().out
    assert "y_tphl_ps = 400" in out and "exchange_ps = 0" in out and "swing_error_pct = " in out


def test_unknown_report_fails(capsys):
    assert main(["report", "xor"]) == 1
    assert "no report xor" in capsys.readouterr().err


def test_swap_of_a_cell_the_deck_lacks_fails(tmp_path):
    with pytest.raises(figures.BenchError, match="holds no instance of om_cmlmaj3_bdd to take"):
        runs.prepare(ROOT / "bench" / "dc_eds.sp", CORNERS[0], tmp_path / "run", ROOT, swap=(BDD, SHARED))


def test_deck_cells_leave_out_comments():
    lines = ["* om_cmlmaj3_bdd in a comment", "xdut a b om_cmlmaj3_eds ; om_cmlbias", "xb r v vdd 0 om_cmlbias"]
    assert runs.deck_cells(lines) == [BIAS, VOTER]


def test_bias_deck_tail_is_the_voters_tail():
    text = (ROOT / "bench" / "dc_bias.sp").read_text()
    width = float(re.search(r"^\.param wtail = (\S+)u$", text, re.M).group(1))
    length = float(re.search(r"^\.param ltail = (\S+)u$", text, re.M).group(1))
    assert width / length == pytest.approx(runs.device_ratio(ROOT, VOTER, "MNT"))
    assert width / length == pytest.approx(runs.device_ratio(ROOT, BDD, "MNT"))


# ----------------------------------------------------------------------------
# Runs on the xschem netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_stated_swings_are_the_dc_runs(corner, tmp_path):
    found = figures.dc_summary(runs.dc_figures(corner, ROOT, runs=tmp_path, voter="bdd"), 95.0)
    for output in figures.OUTPUTS:
        assert found[f"swing_{output}_v"] == pytest.approx(figures.STATED_SWING_BDD_V[corner][output], rel=0.002)


@pytest.mark.parametrize("corner, upset", [("typ_3p30V_25C", 92.0), ("slow_3p00V_125C", 89.5)])
def test_shared_node_case_gives_the_reviews_upset(corner, upset, tmp_path):
    dc = runs.dc_figures(corner, ROOT, runs=tmp_path, voter="bdd", swap=(BDD, SHARED))
    found = figures.dc_summary(dc, 95.0)
    assert found["vsr_upset_pct"] == pytest.approx(upset, abs=0.5)
    worst = min((p for p in figures.points(dc) if p.kind == "upset"), key=lambda p: p.vsr_pct)
    assert worst.name.startswith("ub_lo")


@pytest.fixture(scope="session")
def tran_typical(tmp_path_factory):
    """The one tran_bdd run at typ_3p30V_25C, which two tests read."""
    return runs.tran_figures("typ_3p30V_25C", ROOT, runs=tmp_path_factory.mktemp("tran_bdd"), voter="bdd")


@pytest.mark.long
@pytest.mark.xdist_group("bdd_tran_typical")
def test_backgrounds_exchange_y_and_y_n(tran_typical):
    tran = tran_typical
    found = figures.tran_summary(tran, "typ_3p30V_25C")

    # the pattern, not the output, sets the delay of one background
    assert figures.delay(tran, "a_b1c0", "y", "tphl") > 1.5 * figures.delay(tran, "a_b1c0", "yn", "tphl")
    for copy, (first, second) in figures.BACKGROUNDS.items():
        for edge in figures.EDGES:
            assert figures.delay(tran, f"{copy}_{first}", "y", edge) == pytest.approx(
                figures.delay(tran, f"{copy}_{second}", "yn", edge), rel=0.01)
    assert found["exchange_ps"] < 5
    assert found["swing_error_pct"] < 5


def test_bdd_swing_against_hand_product(tmp_path):
    hand = runs.hand_swing("typ_3p30V_25C", ROOT, runs=tmp_path, voter="bdd")
    assert abs(hand["error_pct"]) < 5


def test_mirror_against_iref_times_the_ratio(tmp_path):
    ratio = runs.mirror_ratio(ROOT)
    assert ratio == pytest.approx(figures.MIRROR_RATIO)
    hand = figures.hand_mirror(runs.bias_figures("typ_3p30V_25C", ROOT, runs=tmp_path), ratio)
    assert abs(hand["error_pct"]) < 5
    assert hand["hand_ua"] == pytest.approx(30.0)


def test_corner_table_holds_both_corners():
    assert sorted(corners.read(ROOT / figures.LIMITS)) == sorted(CORNERS)


@pytest.mark.long
@pytest.mark.xdist_group("bdd_tran_typical")
def test_delays_against_a_second_measure(tran_typical, tmp_path):
    """tpLH and tpHL of Y on one path, measured again by .meas trig and targ lines.

    The second deck keeps the path xa_b1c0 alone and puts the midpoint of
    Y, taken from the first run's settled levels, into its targ values.
    """
    corner = "typ_3p30V_25C"
    first = tran_typical
    middle = (figures.need(first, "a_b1c0_y_high") + figures.need(first, "a_b1c0_y_low")) / 2

    text = (ROOT / "bench" / "tran_bdd.sp").read_text()
    kept = [line for line in text[:text.index(".control")].splitlines()
            if not re.match(r"^x[abc]_", line) or line.startswith("xa_b1c0 ")]
    kept += [".tran 10p 100n",
             ".meas tran in_rise when v(xa_b1c0.a)=v(xa_b1c0.a_n) rise=2",
             ".meas tran in_fall when v(xa_b1c0.a)=v(xa_b1c0.a_n) fall=2",
             f".meas tran y_rise when v(xa_b1c0.y)={middle:.6f} rise=2",
             f".meas tran y_fall when v(xa_b1c0.y)={middle:.6f} fall=2",
             ".meas tran y_tplh param='y_rise - in_rise'",
             ".meas tran y_tphl param='y_fall - in_fall'", ".end"]
    deck_path = tmp_path / "second.sp"
    deck_path.write_text("\n".join(kept) + "\n")
    second = figures.parse(runs.simulate(deck_path, corner, ROOT, runs=tmp_path / "second"))

    for edge in figures.EDGES:
        assert figures.need(second, f"y_{edge}") == pytest.approx(figures.delay(first, "a_b1c0", "y", edge), rel=0.02)
