# ============================================================================
# test_maj3.py : om_maj3_1 sizing table and delay measurement
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from omvote import delay, sizing

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "om_maj3_1.spice"

# ----------------------------------------------------------------------------
# Hand sizing table against the schematic
# ----------------------------------------------------------------------------

def hand_table():
    rows = []
    for line in (ROOT / "doc" / "maj3.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if re.fullmatch(r"M[NP]\d+", cells[0]):
            rows.append(dict(zip(["device", "model", "gate", "drain", "source", "rule", "path",
                                  "k", "fingers", "w", "l", "w_over_l"], cells)))
    return rows


def test_hand_table_lists_every_schematic_device(lvs_devices):
    assert sorted(row["device"] for row in hand_table()) == sorted(lvs_devices("om_maj3_1"))


def test_hand_table_matches_schematic_widths_and_nets(lvs_devices):
    devices = lvs_devices("om_maj3_1")
    for row in hand_table():
        device = devices[row["device"]]
        assert device["model"] == row["model"], row["device"]
        assert (device["gate"], device["drain"], device["source"]) == (row["gate"], row["drain"], row["source"])
        assert device["w"] == pytest.approx(float(row["w"]), abs=1e-9), row["device"]
        assert device["l"] == pytest.approx(float(row["l"]), abs=1e-9), row["device"]
        assert device["ng"] == int(row["fingers"]) and device["m"] == 1
        assert float(row["w_over_l"]) == pytest.approx(float(row["w"]) / float(row["l"]), abs=0.005)


def test_hand_table_keeps_the_stack_rule():
    totals = {}
    for row in hand_table():
        key = (row["model"], row["rule"])
        totals.setdefault(key, [int(row["k"]), 0.0])
        totals[key][1] += float(row["w"])
    assert len(totals) == 10
    for (model, rule), (k, width) in totals.items():
        reference = sizing.INV_WN if model.endswith("nmos") else sizing.INV_WP
        drawn = sizing.MAJ_WN if model.endswith("nmos") else sizing.MAJ_WP
        assert width == pytest.approx(k * reference, abs=1e-9), rule
        assert width == pytest.approx(drawn, abs=1e-9), rule


# ----------------------------------------------------------------------------
# Measurement of the delay bench
# ----------------------------------------------------------------------------

def output(values, extra=""):
    lines = [f"{name:<20}=  {value:.6e} targ=  2.0e-09 trig=  1.1e-09" for name, value in values.items()]
    return "\n".join(["Doing analysis at TEMP = 25.0"] + lines) + "\n" + extra


def delays(voter=150e-12, inverter=(120e-12, 100e-12)):
    values = {"inv_fall": inverter[0], "inv_rise": inverter[1]}
    values.update({name: voter for name in delay.names()[2:]})
    return values


def test_parse_reads_every_measure():
    values = delays()
    assert delay.parse(output(values)) == pytest.approx(values)


def test_parse_fails_on_a_missing_measure():
    values = delays()
    del values["c_a1b0_rise"]
    with pytest.raises(delay.DelayError, match="c_a1b0_rise"):
        delay.parse(output(values))


def test_parse_fails_on_a_garbled_value():
    text = re.sub(r"^(a_b0c1_fall\s*=\s*)\S+", r"\g<1>1.5e-1x", output(delays()), flags=re.M)
    assert "1.5e-1x" in text
    with pytest.raises(delay.DelayError, match="unparsed value"):
        delay.parse(text)


def test_parse_fails_on_an_unparsed_line():
    with pytest.raises(delay.DelayError, match="unparsed measure line"):
        delay.parse(output(delays(), "inv_fall = \n"))


def test_parse_fails_on_a_value_printed_twice():
    with pytest.raises(delay.DelayError, match="twice"):
        delay.parse(output(delays(), "inv_rise = 1.0e-10\n"))


def test_parse_fails_on_empty_output():
    with pytest.raises(delay.DelayError, match="no value"):
        delay.parse("")


def test_parse_refuses_a_zero_delay():
    values = delays()
    values["b_a0c1_fall"] = 0.0
    with pytest.raises(delay.DelayError, match="not a delay"):
        delay.parse(output(values))


def test_a_case_just_past_the_inverter_is_a_miss():
    values = delays(voter=100e-12, inverter=(100e-12, 100e-12))
    assert delay.misses(values) == []
    values["b_a1c0_rise"] = 100e-12 + 1e-15
    assert delay.misses(values) == ["b_a1c0_rise"]


def test_a_case_is_judged_against_its_own_output_edge():
    # faster than the inverter's fall, slower than its rise
    values = delays(voter=110e-12, inverter=(120e-12, 100e-12))
    assert set(delay.misses(values)) == {f"{case}_rise" for case in delay.CASES}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_slowest_case_in_either_order(order):
    values = delays()
    values["a_b0c1_fall"], values["c_a1b0_rise"] = 150e-12, 151e-12
    values["a_b1c0_rise"] = 149e-12
    ordered = dict(list(values.items())[::order])
    assert delay.worst(ordered) == ("c_a1b0_rise", 151e-12)


def test_worst_ignores_the_inverter():
    values = delays(voter=100e-12, inverter=(300e-12, 200e-12))
    assert delay.worst(values)[1] == pytest.approx(100e-12)


def test_reconcile_fails_on_an_unlisted_miss_and_a_stale_row():
    values = delays(voter=100e-12, inverter=(100e-12, 100e-12))
    values["a_b0c1_fall"] = 101e-12
    results = {"typ_3p30V_25C": values}
    assert delay.reconcile(results, {"maj3_delay:typ_3p30V_25C:a_b0c1_fall"}) == []
    assert delay.reconcile(results, set()) == ["miss not in signoff/pending: maj3_delay:typ_3p30V_25C:a_b0c1_fall"]
    stale = delay.reconcile(results, {"maj3_delay:typ_3p30V_25C:a_b0c1_fall", "maj3_delay:typ_3p30V_25C:c_a0b1_rise"})
    assert stale == ["row in signoff/pending with no miss under it: maj3_delay:typ_3p30V_25C:c_a0b1_rise"]


def test_listed_reads_rows_and_refuses_a_wrong_key(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nmaj3_delay:slow_3p00V_125C:a_b1c0_fall   reason\nbrief:x  other\n")
    assert delay.listed(pending) == {"maj3_delay:slow_3p00V_125C:a_b1c0_fall"}
    pending.write_text("maj3_delay:nocorner:a_b1c0_fall   reason\n")
    with pytest.raises(delay.DelayError, match="names no corner"):
        delay.listed(pending)
    pending.write_text("maj3_delay:typ_3p30V_25C:inv_fall   reason\n")
    with pytest.raises(delay.DelayError, match="names no corner"):
        delay.listed(pending)


def test_listed_fails_without_the_list(tmp_path):
    with pytest.raises(delay.DelayError, match="no pending list"):
        delay.listed(tmp_path / "absent")


def test_committed_pending_rows_are_well_formed():
    assert len(delay.listed(ROOT / "signoff" / "pending")) >= 1


def test_prepare_fails_on_a_netlist_without_transistors(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copytree(ROOT / "bench", tmp_path / "bench")
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "om_inv_1.spice").write_text(".subckt om_inv_1 A Y\n.ends\n")
    with pytest.raises(delay.DelayError, match="the netlist holds no sg13_hv transistor"):
        delay.prepare("typ_3p30V_25C", tmp_path / "run", tmp_path, cells=("om_inv_1",))


def test_prepare_fails_on_an_unknown_corner(tmp_path):
    with pytest.raises(delay.DelayError, match="no corner nocorner"):
        delay.prepare("nocorner", tmp_path / "run", ROOT)


# ----------------------------------------------------------------------------
# One point against a second simulation
# ----------------------------------------------------------------------------

def second_simulation(folder):
    """The worst case alone in its own deck, measured by crossing times."""
    shutil.copyfile(CASES / "maj3_one_point.sp", folder / "deck.sp")
    text = NETLIST.read_text()
    (folder / "om_maj3_1.spice").write_text(re.sub(r"^M", "XM", text, flags=re.M))
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    times = dict(re.findall(r"^(t_in|t_out)\s*=\s*(\S+)", result.stdout, re.M))
    return float(times["t_out"]) - float(times["t_in"])


def test_worst_case_agrees_with_a_second_simulation(tmp_path):
    product = delay.run_corner("typ_3p30V_25C", ROOT)
    alone = second_simulation(tmp_path)
    assert product["a_b1c0_fall"] == pytest.approx(alone, rel=0.02)
    assert abs(product["a_b1c0_rise"] - alone) > 0.2 * alone
