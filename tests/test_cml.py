# ============================================================================
# test_cml.py : MCML voter figures, deck checks and runs
# ============================================================================

import pathlib
import re
import subprocess

import pytest

from omvote import cml

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ISS   = 30e-6


# ----------------------------------------------------------------------------
# Synthetic bench output
# ----------------------------------------------------------------------------

def log_text(vsr=None, supply=None, iss=ISS, drop=()):
    """ngspice-like output of dc_eds; vsr and supply map cases to their own values."""
    vsr, supply = vsr or {}, supply or {}
    lines = ["Doing analysis at TEMP = 25.000000", f"iss_set             =  {iss:e}"]
    for name, (_kind, high) in cml.cases().items():
        current = supply.get(name, iss)
        off     = current - vsr.get(name, 99.0) / 100 * iss
        on      = current - off
        load_y, load_n = (off, on) if high else (on, off)
        volt_y, volt_n = (3.3, 3.04) if high else (3.04, 3.3)
        for key, value in (("isup", current), ("iy", load_y), ("iyn", load_n),
                           ("vy", volt_y), ("vyn", volt_n)):
            if f"{name}_{key}" not in drop:
                lines.append(f"{name}_{key:<14} =  {value:e}")
    return "\n".join(lines) + "\n"


def summary_of(text):
    return cml.summary(cml.points(cml.parse(text)), 95.0)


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


@pytest.mark.parametrize("values", [{"ua_lo0": 95.5, "uc_hi1": 96.5}, {"ua_lo0": 96.5, "uc_hi1": 95.5}])
def test_least_upset_in_either_order(values):
    figures = summary_of(log_text(vsr=values))
    assert figures["vsr_upset_pct"] == pytest.approx(95.5)
    assert figures["vsr_pct"] == pytest.approx(99.0)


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


@pytest.mark.parametrize("supplies", [{"p1": 1.02 * ISS, "p6": 0.97 * ISS},
                                      {"p1": 0.97 * ISS, "p6": 1.02 * ISS}])
def test_worst_tail_in_either_order(supplies):
    assert summary_of(log_text(supply=supplies))["tail_error_pct"] == pytest.approx(3.0)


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
# Garbled and missing input
# ----------------------------------------------------------------------------

def test_missing_measure_fails():
    with pytest.raises(cml.BenchError, match="p6_iyn is missing"):
        summary_of(log_text(drop={"p6_iyn"}))


def test_missing_set_current_fails():
    text = "\n".join(line for line in log_text().splitlines() if not line.startswith("iss_set"))
    with pytest.raises(cml.BenchError, match="iss_set"):
        summary_of(text)


def test_garbled_value_fails():
    text = re.sub(r"(p2_vy\s+=\s+)\S+", r"\g<1>3.3OOe+00", log_text())
    with pytest.raises(cml.BenchError, match="not a number"):
        cml.parse(text)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_value_that_is_no_finite_number_fails(value):
    text = re.sub(r"(p5_isup\s+=\s+)\S+", rf"\g<1>{value}", log_text())
    with pytest.raises(cml.BenchError, match="not finite"):
        cml.parse(text)


def test_replica_off_the_load_fails():
    text = re.sub(r"(p4_iy\s+=\s+)\S+", r"\g<1>9.000000e-06", log_text())
    with pytest.raises(cml.BenchError, match="replica"):
        summary_of(text)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(cml.BenchError, match="no limits file"):
        cml.vsr_min(tmp_path / "none.toml")


def test_locked_vsr_limit_is_read():
    assert cml.vsr_min(ROOT / cml.LIMITS) == 95.0


# ----------------------------------------------------------------------------
# Transient swing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("swings", [(0.2601, 0.2471), (0.2471, 0.2601)])
def test_worse_output_swing_in_either_order(swings):
    figures = {"swing_y": swings[0], "swing_yn": swings[1]}
    assert cml.swing_error(figures, "typ_3p30V_25C") == pytest.approx(5.0, abs=0.01)


def test_swing_of_unknown_corner_fails():
    with pytest.raises(cml.BenchError, match="nokit"):
        cml.swing_error({"swing_y": 0.3, "swing_yn": 0.3}, "nokit")


def test_missing_transient_swing_fails():
    with pytest.raises(cml.BenchError, match="swing_yn"):
        cml.swing_error({"swing_y": 0.26}, "typ_3p30V_25C")


# ----------------------------------------------------------------------------
# Deck checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["dc_eds.sp", "tran_eds.sp", "op_eds.sp"])
def test_committed_benches_drive_through_stages(deck):
    cml.check_deck((ROOT / "bench" / deck).read_text())


def test_cmos_levels_refused():
    with pytest.raises(cml.DeckError, match="A of om_cmlmaj3_eds is held at CMOS levels by 'vdd vdd 0 {vdd}'"):
        cml.check_deck((CASES / "dc_eds_cmos_levels.sp").read_text())


def test_source_at_a_rail_refused():
    deck = (CASES / "dc_eds_fixed_swing.sp").read_text().replace("vlow low 0 {vdd - swing}", "vlow low 0 {vdd}")
    with pytest.raises(cml.DeckError, match="CMOS levels by 'vlow low 0 {vdd}'"):
        cml.check_deck(deck)


def test_undriven_input_refused():
    deck = (ROOT / "bench" / "tran_eds.sp").read_text().replace("vbn b b_n vdd 0 om_cmos2cml", "vbn bx b_n vdd 0 om_cmos2cml")
    with pytest.raises(cml.DeckError, match="B of om_cmlmaj3_eds on net b is no output"):
        cml.check_deck(deck)


def test_fixed_swing_refused():
    with pytest.raises(cml.DeckError, match=r"B of om_cmlmaj3_eds is held at a fixed swing by 'vlow low 0 \{vdd - swing\}'"):
        cml.check_deck((CASES / "dc_eds_fixed_swing.sp").read_text())


def test_stage_on_other_bias_refused():
    with pytest.raises(cml.DeckError, match="vbn2"):
        cml.check_deck((CASES / "dc_eds_other_bias.sp").read_text())


def test_stage_with_missing_port_refused():
    deck = (ROOT / "bench" / "tran_eds.sp").read_text().replace("vbn b b_n vdd 0 om_cmos2cml", "vbn b b_n vdd om_cmos2cml")
    with pytest.raises(cml.DeckError, match="om_cmos2cml instance with 6 ports"):
        cml.check_deck(deck)


def test_deck_without_voter_refused():
    with pytest.raises(cml.DeckError, match="no om_cmlmaj3_eds"):
        cml.check_deck("* empty\nvdd vdd 0 3.3\n.end\n")


def test_replica_is_the_schematic_load():
    # the load devices are found by their nets: PMOS from VDD to an output, gate on VSS
    netlist = (ROOT / "build" / "netlist" / "om_cmlmaj3_eds.spice").read_text()
    loads = {(w, l) for d, g, s, w, l in
             re.findall(r"^M\S+ (Y|Y_N) (\S+) (\S+) VDD sg13_hv_pmos w=(\S+) l=(\S+)", netlist, re.M)
             if g == "VSS" and s == "VDD"}
    replicas = set(re.findall(r"^xry\S* \S+ 0 \S+ vdd sg13_hv_pmos w=(\S+) l=(\S+)",
                              (ROOT / "bench" / "dc_eds.sp").read_text(), re.M))
    assert len(loads) == 1 and replicas == loads


# ----------------------------------------------------------------------------
# Signoff post
# ----------------------------------------------------------------------------

def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text(vsr={"p1": 97.0}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert cml.main(["post", "dc", "bench/dc_eds.sp"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vsr_pct"]) == pytest.approx(97.0)
    assert printed["misses"] == "0"


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(ROOT)
    assert cml.main(["post", "dc", "bench/dc_eds.sp"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_refuses_cmos_level_deck(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(log_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cml.main(["post", "dc", str(CASES / "dc_eds_cmos_levels.sp")]) == 1


def test_post_of_unknown_corner_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("swing_y = 0.26\nswing_yn = 0.26\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    monkeypatch.chdir(ROOT)
    assert cml.main(["post", "tran", "bench/tran_eds.sp"]) == 1


def test_wrong_arguments():
    assert cml.main(["post", "dc"]) == 2


# ----------------------------------------------------------------------------
# Runs on the xschem netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["typ_3p30V_25C", "slow_3p00V_125C"])
def test_stated_swing_is_the_dc_least(corner, tmp_path):
    figures = cml.summary(cml.points(cml.dc_figures(corner, ROOT, runs=tmp_path)), 95.0)
    assert figures["swing_v"] == pytest.approx(cml.STATED_SWING_V[corner], rel=0.002)


def test_swing_against_hand_product(tmp_path):
    # I_on times the load's own Vsd/I at I_on, from a one-device sweep
    hand = cml.hand_swing("typ_3p30V_25C", ROOT, tmp_path)
    assert abs(hand["error_pct"]) < 5
    assert 0.2 < hand["hand_v"] < 0.35


def test_override_of_missing_parameter_fails(tmp_path):
    with pytest.raises(cml.BenchError, match="'.param nokit'"):
        cml.prepare(ROOT / "bench" / "dc_eds.sp", "typ_3p30V_25C", tmp_path / "run", ROOT,
                    {"nokit": "1"})


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(cml.BenchError, match="no corner nokit"):
        cml.prepare(ROOT / "bench" / "dc_eds.sp", "nokit", tmp_path / "run", ROOT)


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
    deck = (ROOT / "bench" / "op_eds.sp").read_text().replace(".control\n", ".control\necho a b c\n")
    cml.check_deck(deck)
    assert all(words[0] != "echo" for words in cml.scopes(deck)[""])
