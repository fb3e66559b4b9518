# ============================================================================
# test_cml.py : MCML voter figures, deck checks and runs
# ============================================================================

import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

from omvote import cml, corners
from omvote.cml import deck, figures, runs
from omvote.cml.__main__ import main

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
ISS     = 30e-6
CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C"]

# The replica limit, 20 % of I_SS, is written out, so that a changed limit
# in omvote/cml/figures.py fails the cases beside it.
LIMIT = 0.20 * ISS

# first and last case of each kind, where a picker that takes one end is caught
FIRST_PATTERN, LAST_PATTERN = "p0", "p7"
FIRST_UPSET,   LAST_UPSET   = "ua_lo0", "uc_hi1"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # signoff starts every post in the project's root, so every test does too
    monkeypatch.chdir(ROOT)


# ----------------------------------------------------------------------------
# Synthetic bench output
# ----------------------------------------------------------------------------

def log_text(vsr=None, supply=None, iss=ISS, drop=(), replica=None, swing=None):
    """ngspice-like output of dc_eds; the maps give cases their own values.

    replica adds amperes to the Y replica, swing sets the high less low output.
    """
    vsr, supply, replica, swing = vsr or {}, supply or {}, replica or {}, swing or {}
    lines = ["Doing analysis at TEMP = 25.000000", f"iss_set             =  {iss:e}"]
    for name, (_kind, high) in figures.cases().items():
        current = supply.get(name, iss)
        off     = current - vsr.get(name, 99.0) / 100 * iss
        on      = current - off
        load_y, load_n = (off, on) if high else (on, off)
        load_y += replica.get(name, 0.0)
        low = 3.3 - swing.get(name, 0.26)
        volt_y, volt_n = (3.3, low) if high else (low, 3.3)
        for key, value in (("isup", current), ("iy", load_y), ("iyn", load_n),
                           ("vy", volt_y), ("vyn", volt_n)):
            if f"{name}_{key}" not in drop:
                lines.append(f"{name}_{key:<14} =  {value:e}")
    return "\n".join(lines) + "\n"


def summary_of(text):
    return figures.summary(figures.points(figures.parse(text)), 95.0)


# ----------------------------------------------------------------------------
# VSR, tail and misses
# ----------------------------------------------------------------------------

def test_all_patterns_at_99_pass():
    figures = summary_of(log_text())
    assert figures["vsr_pct"] == pytest.approx(99.0)
    assert figures["misses"] == 0


def test_just_past_95_is_a_miss():
    figures = summary_of(log_text(vsr={"p3": 94.99}))
    assert figures["vsr_pct"] == pytest.approx(94.99)
    assert figures["misses"] == 1


def test_exactly_95_is_no_miss():
    assert summary_of(log_text(vsr={"p3": 95.0}))["misses"] == 0


@pytest.mark.parametrize("values", [{"p2": 96.0, "p6": 97.5}, {"p2": 97.5, "p6": 96.0}])
def test_least_pattern_in_either_order(values):
    assert summary_of(log_text(vsr=values))["vsr_pct"] == pytest.approx(96.0)


def test_collapsed_tail_is_a_miss():
    # the whole tail current of 27 uA still steers one way
    low = 0.9 * ISS
    figures = summary_of(log_text(vsr={"p5": 100 * low / ISS}, supply={"p5": low}))
    assert figures["vsr_pct"] == pytest.approx(90.0)
    assert figures["tail_error_pct"] == pytest.approx(10.0)
    assert figures["misses"] == 1


@pytest.mark.parametrize("share, misses", [(1.0501, 1), (1.0499, 0), (0.9499, 1)])
def test_tail_just_past_5_percent(share, misses):
    figures = summary_of(log_text(vsr={"p4": 99.0}, supply={"p4": share * ISS}))
    assert figures["misses"] == misses


def test_wrong_function_reads_low():
    # p7 should put the current in Y_N; here the Y load carries it
    text = log_text().replace("p7_iy             ", "p7_swap           ")
    text = text.replace("p7_iyn            ", "p7_iy             ").replace("p7_swap", "p7_iyn")
    assert summary_of(text)["vsr_pct"] < 5


def test_least_swing_of_the_patterns():
    # p0 is low on Y; its low level raised to 3.10 V leaves 0.20 V
    text = re.sub(r"(p0_vy\s+=\s+)\S+", r"\g<1>3.100000e+00", log_text())
    assert summary_of(text)["swing_v"] == pytest.approx(0.20)


# ----------------------------------------------------------------------------
# Pickers, with the extreme value first and last
# ----------------------------------------------------------------------------

PATTERN_ENDS = [(FIRST_PATTERN, LAST_PATTERN), (LAST_PATTERN, FIRST_PATTERN)]
ALL_ENDS     = [(FIRST_PATTERN, LAST_UPSET), (LAST_UPSET, FIRST_PATTERN)]

# worst and other share of I_SS, the worst one low, then high
SHARES = [(0.97, 1.02), (1.03, 0.98)]


@pytest.mark.parametrize("least, other", PATTERN_ENDS)
def test_least_pattern_vsr_at_either_end(least, other):
    assert summary_of(log_text(vsr={least: 96.0, other: 97.5}))["vsr_pct"] == pytest.approx(96.0)


@pytest.mark.parametrize("least, other", [(FIRST_UPSET, LAST_UPSET), (LAST_UPSET, FIRST_UPSET)])
def test_least_upset_vsr_at_either_end(least, other):
    figures = summary_of(log_text(vsr={least: 95.5, other: 96.5}))
    assert figures["vsr_upset_pct"] == pytest.approx(95.5)
    assert figures["vsr_pct"] == pytest.approx(99.0)


@pytest.mark.parametrize("worst, other", ALL_ENDS)
@pytest.mark.parametrize("worst_share, other_share", SHARES)
def test_worst_tail_at_either_end(worst, other, worst_share, other_share):
    text = log_text(supply={worst: worst_share * ISS, other: other_share * ISS})
    assert summary_of(text)["tail_error_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("least, other", PATTERN_ENDS)
def test_least_swing_at_either_end(least, other):
    text = log_text(swing={least: 0.20, other: 0.23})
    assert summary_of(text)["swing_v"] == pytest.approx(0.20)

    # the pattern that the hand product takes
    assert figures.least_swing_point(figures.points(figures.parse(text))).name == least


@pytest.mark.parametrize("worst, other", ALL_ENDS)
@pytest.mark.parametrize("worst_share, other_share", [(-0.12, 0.05), (0.12, -0.05)])
def test_worst_replica_at_either_end(worst, other, worst_share, other_share):
    text = log_text(replica={worst: worst_share * ISS, other: other_share * ISS})
    assert figures.worst_replica_pct(figures.parse(text)) == pytest.approx(100 * worst_share, abs=1e-3)


def test_pickers_of_nothing_fail():
    for picker in (figures.least, figures.greatest_magnitude, figures.least_swing_point):
        with pytest.raises(figures.BenchError, match="no (point|pattern) to pick from"):
            picker([])


# ----------------------------------------------------------------------------
# Garbled and missing input
# ----------------------------------------------------------------------------

def test_missing_measure_fails():
    with pytest.raises(figures.BenchError, match="p6_iyn is missing"):
        summary_of(log_text(drop={"p6_iyn"}))


def test_missing_set_current_fails():
    text = "\n".join(line for line in log_text().splitlines() if not line.startswith("iss_set"))
    with pytest.raises(figures.BenchError, match="measure iss_set is missing"):
        summary_of(text)


@pytest.mark.parametrize("reader", [summary_of, lambda text: figures.worst_replica_pct(figures.parse(text))],
                         ids=["summary", "replica"])
def test_set_current_that_is_not_positive_fails(reader):
    text = re.sub(r"(iss_set\s+=\s+)\S+", r"\g<1>0.000000e+00", log_text())
    with pytest.raises(figures.BenchError, match="set current 0.0 is not positive"):
        reader(text)


def test_garbled_value_fails():
    text = re.sub(r"(p2_vy\s+=\s+)\S+", r"\g<1>3.3OOe+00", log_text())
    with pytest.raises(figures.BenchError, match="figure p2_vy is not a number: 3.3OOe"):
        figures.parse(text)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_value_that_is_no_finite_number_fails(value):
    text = re.sub(r"(p5_isup\s+=\s+)\S+", rf"\g<1>{value}", log_text())
    with pytest.raises(figures.BenchError, match=f"figure p5_isup is not finite: {value}"):
        figures.parse(text)


def test_replica_off_the_load_fails():
    text = re.sub(r"(p4_iy\s+=\s+)\S+", r"\g<1>9.000000e-06", log_text())
    with pytest.raises(figures.BenchError, match="p4: replica loads carry"):
        summary_of(text)


@pytest.mark.parametrize("sign", [1, -1])
def test_replica_just_inside_the_limit_passes(sign):
    text = log_text(replica={"p4": sign * 0.9995 * LIMIT})
    assert summary_of(text)["misses"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_replica_just_past_the_limit_fails(sign):
    text = log_text(replica={"p4": sign * 1.0005 * LIMIT})
    with pytest.raises(figures.BenchError, match="p4: replica loads carry"):
        summary_of(text)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(figures.BenchError, match="no limits file .*none.toml"):
        figures.vsr_min(tmp_path / "none.toml")


def test_locked_vsr_limit_is_read():
    assert figures.vsr_min(ROOT / cml.LIMITS) == 95.0


# ----------------------------------------------------------------------------
# Levels of the sign-off configuration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line, vdd, value", [("1.71 * vdd - 2.609", 3.3, 3.034),
                                              ("1.71 * vdd - 2.609", 3.0, 2.521),
                                              ("vdd", 3.0, 3.0), ("-0.15 + vdd / 1", 3.3, 3.15)])
def test_level_value(line, vdd, value):
    assert figures.level_value(line, vdd) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("line, message", [("1.71 * vdd -", "is no expression"),
                                           ("vss - 0.1", "holds 'vss'"),
                                           ("2 ** vdd", "holds '2 \\*\\* vdd'"),
                                           ("'3.0'", "holds ''3.0''")])
def test_garbled_level_refused(line, message):
    with pytest.raises(figures.BenchError, match=message):
        figures.level_value(line, 3.3)


def test_committed_low_levels_are_one_line():
    assert set(figures.input_low_levels(ROOT / cml.CONFIG).values()) == {"1.71 * vdd - 2.609"}


def test_missing_configuration_refused(tmp_path):
    with pytest.raises(figures.BenchError, match="no configuration .*none.toml"):
        figures.input_low_levels(tmp_path / "none.toml")


def test_configuration_without_a_pin_level_refused(tmp_path):
    text = (ROOT / cml.CONFIG).read_text()
    assert 'C_N = ["1.71 * vdd - 2.609", "vdd"]\n' in text
    (tmp_path / "cml.toml").write_text(text.replace('C_N = ["1.71 * vdd - 2.609", "vdd"]\n', ""))
    with pytest.raises(figures.BenchError, match="gives no low and high level of om_cmlmaj3_eds pin C_N"):
        figures.input_low_levels(tmp_path / "cml.toml")


# ----------------------------------------------------------------------------
# Transient swing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("swings", [(0.2601, 0.2471), (0.2471, 0.2601)])
def test_worse_output_swing_in_either_order(swings):
    found = {"swing_y": swings[0], "swing_yn": swings[1]}
    assert figures.swing_error(found, "typ_3p30V_25C") == pytest.approx(5.0, abs=0.01)


def test_swing_of_unknown_corner_fails():
    with pytest.raises(figures.BenchError, match="no stated swing at corner nokit"):
        figures.swing_error({"swing_y": 0.3, "swing_yn": 0.3}, "nokit")


def test_missing_transient_swing_fails():
    with pytest.raises(figures.BenchError, match="measure swing_yn is missing"):
        figures.swing_error({"swing_y": 0.26}, "typ_3p30V_25C")


# ----------------------------------------------------------------------------
# Deck checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["dc_eds.sp", "tran_eds.sp", "op_eds.sp"])
def test_committed_benches_drive_through_stages(bench):
    deck.check_deck((ROOT / "bench" / bench).read_text())


def test_cmos_levels_refused():
    with pytest.raises(deck.DeckError, match="A of om_cmlmaj3_eds is held at CMOS levels on the rail vdd"):
        deck.check_deck((CASES / "dc_eds_cmos_levels.sp").read_text())


def test_source_at_a_rail_refused():
    text = (CASES / "dc_eds_fixed_swing.sp").read_text().replace("vlow low 0 {vdd - swing}", "vlow low 0 {vdd}")
    with pytest.raises(deck.DeckError, match="B of om_cmlmaj3_eds is held at CMOS levels by 'vlow low 0 {vdd}'"):
        deck.check_deck(text)


def test_undriven_input_refused():
    text = (ROOT / "bench" / "tran_eds.sp").read_text().replace("vbn b b_n vdd 0 om_cmos2cml", "vbn bx b_n vdd 0 om_cmos2cml")
    with pytest.raises(deck.DeckError, match="B of om_cmlmaj3_eds on net b is no output"):
        deck.check_deck(text)


def test_fixed_swing_refused():
    with pytest.raises(deck.DeckError, match=r"B of om_cmlmaj3_eds is held at a fixed swing by 'vlow low 0 \{vdd - swing\}'"):
        deck.check_deck((CASES / "dc_eds_fixed_swing.sp").read_text())


def test_stage_on_other_bias_refused():
    with pytest.raises(deck.DeckError, match="A of om_cmlmaj3_eds comes from a stage biased on vbn2, not on the voter's vbn"):
        deck.check_deck((CASES / "dc_eds_other_bias.sp").read_text())


def test_stage_with_missing_port_refused():
    text = (ROOT / "bench" / "tran_eds.sp").read_text().replace("vbn b b_n vdd 0 om_cmos2cml", "vbn b b_n vdd om_cmos2cml")
    with pytest.raises(deck.DeckError, match="om_cmos2cml instance with 6 ports"):
        deck.check_deck(text)


def test_deck_without_voter_refused():
    with pytest.raises(deck.DeckError, match=r"the deck holds no voter \(om_cmlmaj3_eds om_cmlmaj3_bdd"):
        deck.check_deck("* empty\nvdd vdd 0 3.3\n.end\n")


def test_replica_is_the_schematic_load():
    # the load devices are found by their nets: PMOS from VDD to an output, gate on VSS
    netlist = (ROOT / "build" / "netlist" / "om_cmlmaj3_eds.spice").read_text()
    loads = {(w, l) for d, g, s, w, l in
             re.findall(r"^M\S+ (Y|Y_N) (\S+) (\S+) VDD sg13_hv_pmos w=(\S+) l=(\S+)", netlist, re.M)
             if g == "VSS" and s == "VDD"}
    deck = (ROOT / "bench" / "dc_eds.sp").read_text()
    replicas = set(re.findall(r"^xry\S* \S+ 0 \S+ vdd sg13_hv_pmos w=(\S+) l=(\S+)", deck, re.M))
    assert replicas == {("{wrep}", "0.45u")}
    assert len(loads) == 1 and {(f"{runs.replica_width(ROOT):g}u", "0.45u")} == loads


def test_replica_width_must_be_given_once_in_um(tmp_path):
    (tmp_path / "bench").mkdir()
    deck = (ROOT / "bench" / "dc_eds.sp").read_text()
    for garbled in (deck.replace(".param wrep = 0.55u", ".param wrep = 550n"),
                    deck.replace(".param wrep = 0.55u\n", "")):
        (tmp_path / "bench" / "dc_eds.sp").write_text(garbled)
        with pytest.raises(figures.BenchError, match="has no single '.param wrep' in um"):
            runs.replica_width(tmp_path)


# ----------------------------------------------------------------------------
# Deck checks: what may stand on a voter input
# ----------------------------------------------------------------------------

# probe decks of the reading of the checks, each tran_eds with its probe lines
PROBES = {
    "tran_eds_inductor.sp":  (["lhold b vdd 1n"],
                              "B of om_cmlmaj3_eds on net b carries the inductor 'lhold b vdd 1n' "
                              "beside its om_cmos2cml output"),
    "tran_eds_resistor.sp":  (["rhold b_n 0 1m"],
                              "B_N of om_cmlmaj3_eds on net b_n carries the resistor 'rhold b_n 0 1m' "
                              "beside its om_cmos2cml output"),
    "tran_eds_subckt.sp":    ([".subckt hold n", "rhold n 0 1k", ".ends", "xhold b hold"],
                              "B of om_cmlmaj3_eds on net b carries the instance of hold 'xhold b hold' "
                              "beside its om_cmos2cml output"),
    "tran_eds_source.sp":    (["vh b 0 3.0"],
                              "B of om_cmlmaj3_eds is held at a fixed swing by 'vh b 0 3.0'"),
    "tran_eds_capacitor.sp": (["chold c 0 1p"],
                              "C of om_cmlmaj3_eds on net c carries the capacitor 'chold c 0 1p' "
                              "beside its om_cmos2cml output"),
}


def tran_with(*lines):
    """bench/tran_eds.sp with lines added before its analysis."""
    deck = (ROOT / "bench" / "tran_eds.sp").read_text()
    assert ".tran " in deck
    return deck.replace(".tran ", "\n".join(lines) + "\n.tran ", 1)


@pytest.mark.parametrize("case", sorted(PROBES))
def test_probe_deck_refused(case):
    with pytest.raises(deck.DeckError, match=re.escape(PROBES[case][1])):
        deck.check_deck((CASES / case).read_text())


@pytest.mark.parametrize("case", sorted(PROBES))
def test_probe_deck_without_its_probe_is_accepted(case):
    lines = (CASES / case).read_text().splitlines()
    kept = [line for line in lines if line not in PROBES[case][0]]
    assert len(lines) - len(kept) == len(PROBES[case][0])
    deck.check_deck("\n".join(kept))


@pytest.mark.parametrize("lines, message", [
    (["xd vdd 0 vbn b d_n vdd 0 om_cmos2cml"],
     "B of om_cmlmaj3_eds on net b is driven by 2 outputs of om_cmos2cml, not one"),
    (["xd b 0 vbn d d_n vdd 0 om_cmos2cml"],
     "B of om_cmlmaj3_eds on net b carries the instance of om_cmos2cml 'xd b 0 vbn d d_n vdd 0 om_cmos2cml'"),
    (["xdut2 a a_n b b_n c c_n vbn a_n y2_n vdd 0 om_cmlmaj3_eds"],
     "A_N of om_cmlmaj3_eds on net a_n carries the instance of om_cmlmaj3_eds"),
    (["ihold c_n 0 1u"],
     "C_N of om_cmlmaj3_eds on net c_n carries the current source 'ihold c_n 0 1u'"),
    (["eprobe p 0 a 0 1"],
     "A of om_cmlmaj3_eds on net a carries the controlled source 'eprobe p 0 a 0 1'"),
    (["a1 [b] p adc"],
     "B of om_cmlmaj3_eds on net b carries the element 'a1 [b] p adc'"),
    ([".global b"],
     "B of om_cmlmaj3_eds is on the global net b, which any subcircuit can hold"),
    ([".include hold.sp"],
     "the deck reads another file ('.include hold.sp'), whose elements this check can't see"),
])
def test_other_element_on_an_input_refused(lines, message):
    with pytest.raises(deck.DeckError, match=re.escape(message)):
        deck.check_deck(tran_with(*lines))


def test_input_on_a_port_of_its_subcircuit_refused():
    text = (ROOT / "bench" / "dc_eds.sp").read_text()
    header = ".subckt path qa qa_n qb qb_n qc qc_n vbn vdd"
    assert header in text
    with pytest.raises(deck.DeckError, match="C of om_cmlmaj3_eds is on c, a port of subcircuit path"):
        deck.check_deck(text.replace(header, header + " c"))


def test_second_voter_on_the_same_inputs_is_accepted():
    deck.check_deck(tran_with("xdut2 a a_n b b_n c c_n vbn y2 y2_n vdd 0 om_cmlmaj3_eds"))


# ----------------------------------------------------------------------------
# Signoff post
# ----------------------------------------------------------------------------

def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text(vsr={"p1": 97.0}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "dc", "bench/dc_eds.sp"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vsr_pct"]) == pytest.approx(97.0)
    assert printed["misses"] == "0"


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["post", "dc", "bench/dc_eds.sp"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("dc_eds_cmos_levels.sp", "A of om_cmlmaj3_eds is held at CMOS levels on the rail vdd"),
    ("tran_eds_inductor.sp", "B of om_cmlmaj3_eds on net b carries the inductor"),
])
def test_post_refuses_a_deck_that_holds_an_input(case, message, tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "dc", str(CASES / case)]) == 1
    assert f"cml: FAIL {message}" in capsys.readouterr().err


def test_post_without_run_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "dc", "bench/dc_eds.sp"]) == 1
    assert f"no run log {tmp_path / 'run.log'}" in capsys.readouterr().err


def test_post_of_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("swing_y = 0.26\nswing_yn = 0.26\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    assert main(["post", "tran", "bench/tran_eds.sp"]) == 1
    assert "no stated swing at corner nokit" in capsys.readouterr().err


def test_post_of_unknown_kind_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", "ac", "bench/dc_eds.sp"]) == 1
    assert "unknown bench kind ac" in capsys.readouterr().err


def test_wrong_arguments(capsys):
    assert main(["post", "dc"]) == 2
    assert "usage: python3 -m omvote.cml" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Runs on the xschem netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["typ_3p30V_25C", "slow_3p00V_125C"])
def test_stated_swing_is_the_dc_least(corner, tmp_path):
    found = figures.summary(figures.points(runs.dc_figures(corner, ROOT, runs=tmp_path)), 95.0)
    assert found["swing_v"] == pytest.approx(figures.STATED_SWING_V[corner], rel=0.002)


@pytest.mark.parametrize("corner", CORNERS)
def test_configured_low_level_is_the_stage_low_output(corner, tmp_path):
    # the logic check drives the voter at the level line of signoff/omvote.toml
    low = figures.need(runs.operating_point(corner, ROOT, runs=tmp_path), "stage_low")
    vdd = corners.read(ROOT / cml.LIMITS)[corner]["vdd"]
    levels = figures.input_low_levels(ROOT / cml.CONFIG)
    assert sorted(levels) == sorted(cml.INPUTS)
    for pin, line in levels.items():
        assert abs(figures.level_value(line, vdd) - low) < 0.010, pin


def test_stage_low_output_against_the_load_sweep(tmp_path):
    # a second simulation: one bare load at the set current, VDD less its drop
    corner = "typ_3p30V_25C"
    low = figures.need(runs.operating_point(corner, ROOT, runs=tmp_path), "stage_low")
    load = figures.parse(runs.simulate("bench/load_eds.sp", corner, ROOT, {"ion": f"{ISS:g}"}, runs=tmp_path))
    assert low == pytest.approx(3.3 - figures.need(load, "ion_rd"), abs=0.010)


def test_half_width_replica_is_refused(tmp_path):
    # a replica of half the load's width carries about half of what the cell draws
    width = runs.replica_width(ROOT)
    found = runs.dc_figures("slow_3p00V_125C", ROOT, runs=tmp_path, replica=f"{width / 2:g}u")
    assert -57.5 < figures.worst_replica_pct(found) < -42.5
    with pytest.raises(figures.BenchError, match="replica loads carry"):
        figures.points(found)


def test_swing_against_hand_product(tmp_path):
    # I_on times the load's own Vsd/I at I_on, from a one-device sweep
    hand = runs.hand_swing("typ_3p30V_25C", ROOT, tmp_path)
    assert abs(hand["error_pct"]) < 5
    assert 0.2 < hand["hand_v"] < 0.35


def test_override_of_missing_parameter_fails(tmp_path):
    with pytest.raises(figures.BenchError, match="'.param nokit'"):
        runs.prepare(ROOT / "bench" / "dc_eds.sp", "typ_3p30V_25C", tmp_path / "run", ROOT,
                    {"nokit": "1"})


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(figures.BenchError, match="no corner nokit"):
        runs.prepare(ROOT / "bench" / "dc_eds.sp", "nokit", tmp_path / "run", ROOT)


# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

def test_models_in_icarus(tmp_path):
    binary = tmp_path / "tb"
    sources = [CASES / "cml_models_tb.v", ROOT / "verilog" / "om_cmlmaj3_eds.v",
               ROOT / "verilog" / "om_cmos2cml.v"]
    subprocess.run(["iverilog", "-o", str(binary)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", str(binary)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert "PASS" in result.stdout.split()


def test_models_catch_a_swapped_output(tmp_path):
    # deliberate test bug in a copy: the voter's outputs exchanged
    model = (ROOT / "verilog" / "om_cmlmaj3_eds.v").read_text()
    broken = model.replace("assign Y   = (A & B) | (A & C) | (B & C);",
                           "assign Y_N = (A & B) | (A & C) | (B & C);")
    broken = broken.replace("assign Y_N = ~Y;", "assign Y   = ~Y_N;")
    assert broken != model
    (tmp_path / "voter.v").write_text(broken)
    binary = tmp_path / "tb"
    subprocess.run(["iverilog", "-o", str(binary), str(CASES / "cml_models_tb.v"),
                    str(tmp_path / "voter.v"), str(ROOT / "verilog" / "om_cmos2cml.v")],
                   check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", str(binary)], capture_output=True, text=True, timeout=60)
    assert "FAIL" in result.stdout.split() and "PASS" not in result.stdout.split()


def test_control_commands_are_no_elements():
    text = (ROOT / "bench" / "op_eds.sp").read_text().replace(".control\n", ".control\necho a b c\n")
    deck.check_deck(text)
    assert all(words[0] != "echo" for words in deck.scopes(text)[""].elements)


# ----------------------------------------------------------------------------
# Own runs on the extracted netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worst, other", ALL_ENDS)
@pytest.mark.parametrize("worst_share, other_share", SHARES)
def test_worst_supply_current_at_either_end(worst, other, worst_share, other_share):
    # the case 3 % off, high or low, in the first or the last place
    found = figures.parse(log_text(supply={worst: worst_share * ISS, other: other_share * ISS}))
    assert runs.worst_supply_current(found) == pytest.approx(worst_share * ISS)


def test_extracted_run_takes_the_netlists_of_signoff_extract(tmp_path):
    deck = runs.prepare(ROOT / "bench" / "dc_eds.sp", "typ_3p30V_25C", tmp_path / "run", ROOT, netlist="extracted")
    text = deck.read_text()
    for cell in (cml.BIAS, cml.STAGE, cml.VOTER):
        assert (ROOT / "build" / "extracted" / f"{cell}.spice").read_text() in text
    assert "\nXM" not in text


def test_schematic_run_calls_the_kit_transistors(tmp_path):
    deck = runs.prepare(ROOT / "bench" / "dc_eds.sp", "typ_3p30V_25C", tmp_path / "run", ROOT)
    assert "\nXMMNT " in deck.read_text()


def test_unknown_netlist_kind_refused(tmp_path):
    with pytest.raises(figures.BenchError, match="no netlist kind layout; the kinds are schematic extracted"):
        runs.prepare(ROOT / "bench" / "dc_eds.sp", "typ_3p30V_25C", tmp_path / "run", ROOT, netlist="layout")


def test_missing_extracted_netlist_refused(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    with pytest.raises(figures.BenchError, match="run make extract-cml"):
        runs.prepare(ROOT / "bench" / "dc_eds.sp", "typ_3p30V_25C", tmp_path / "run", tmp_path, netlist="extracted")


def test_extracted_netlist_without_transistors_refused():
    with pytest.raises(figures.BenchError, match="holds no sg13_hv transistor"):
        runs.cell_netlist(".subckt om_cmos2cml A A_N VBN Y Y_N VDD VSS\nCw0 A VSS 1e-16\n.ends\n", "extracted")


def test_stage_legal_inputs_exclude_both_lines_high():
    # both high leaves both outputs at mid-swing, both low gives both high
    config = tomllib.loads((ROOT / cml.CONFIG).read_text())
    stage = [cell for cell in config["cell"] if cell["name"] == cml.STAGE]
    assert [cell["legal"] for cell in stage] == ["!(A & A_N)"]
