# ============================================================================
# test_sta.py : Liberty arcs against those that OpenSTA builds
# ============================================================================

import pathlib

import pytest

from omvote.char import sta

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBS  = [ROOT / "lib" / f"omvote_{corner}.lib" for corner in ("typ_3p30V_25C", "slow_3p00V_125C")]

DROPPED = "om_dfrbp_1: RESET_B -> Q_N Reg Set/Clr v -> ^ is written but OpenSTA dropped it"

# ----------------------------------------------------------------------------
# Committed Liberty and the case of the dropped arc
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
def test_every_written_arc_of_the_committed_liberty_is_built(path):
    assert sta.check(path) == []


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.stem)
def test_committed_flip_flop_has_both_reset_arcs(path):
    _, written = sta.liberty_arcs(path.read_text())
    assert ("RESET_B", "Q", "Reg Set/Clr", "v", "v") in written["om_dfrbp_1"]
    assert ("RESET_B", "Q_N", "Reg Set/Clr", "v", "^") in written["om_dfrbp_1"]


def test_clear_arc_with_a_rise_table_is_found_dropped():
    assert sta.check(CASES / "dfrbp_q_n_clear.lib") == [DROPPED]


def test_command_fails_on_the_dropped_arc_and_passes_the_committed_files(capsys):
    assert sta.main([str(CASES / "dfrbp_q_n_clear.lib")]) == 1
    assert DROPPED in capsys.readouterr().err
    assert sta.main([str(path) for path in LIBS]) == 0


def test_preset_arc_with_a_fall_table_is_found_dropped(tmp_path):
    text = LIBS[0].read_text()
    start = text.index("pin (Q) {")
    clear = text.index("timing_type : clear;", start)
    path = tmp_path / "preset_on_q.lib"
    path.write_text(text[:clear] + "timing_type : preset;" + text[clear + len("timing_type : clear;"):])
    faults = sta.check(path)
    assert "om_dfrbp_1: RESET_B -> Q Reg Set/Clr v -> v is written but OpenSTA dropped it" in faults


# ----------------------------------------------------------------------------
# Comparison in both directions
# ----------------------------------------------------------------------------

def test_an_arc_on_either_side_alone_is_a_fault():
    arc = ("A", "Y", "combinational", "^", "v")
    other = ("A", "Y", "combinational", "v", "^")
    assert sta.compare({"om_inv_1": {arc, other}}, {"om_inv_1": {arc}}) == [
        "om_inv_1: A -> Y combinational v -> ^ is written but OpenSTA dropped it"]
    assert sta.compare({"om_inv_1": {arc}}, {"om_inv_1": {arc, other}}) == [
        "om_inv_1: A -> Y combinational v -> ^ is built by OpenSTA but not written"]
    assert sta.compare({"om_inv_1": {arc}}, {"om_inv_1": {arc}}) == []


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no Liberty file"):
        sta.check(tmp_path / "none.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LIBS[0].read_text()[:5000])
    with pytest.raises(sta.StaError):
        sta.check(path)


def test_unknown_timing_type_fails(tmp_path):
    path = tmp_path / "odd.lib"
    path.write_text(LIBS[0].read_text().replace("timing_type : clear;", "timing_type : nochange_high_high;"))
    with pytest.raises(sta.StaError, match="nochange_high_high"):
        sta.check(path)


def test_missing_sta_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.check(LIBS[0])


def test_sta_warning_of_an_unknown_cell_fails():
    with pytest.raises(sta.StaError, match="Warning"):
        sta.sta_arcs(LIBS[0], "omvote_typ_3p30V_25C", ["om_inv_1", "om_nocell"])


REPORT = """omvote-cell om_inv_1
Cell om_inv_1
Library omvote_typ_3p30V_25C
File lib/omvote_typ_3p30V_25C.lib
 VDD power
 VSS ground
 A input 0.00-0.00
 Y output function=!A

Timing arcs
 A -> Y
  combinational
  ^ -> v
  v -> ^
"""


def test_report_parser_reads_arcs_and_refuses_unparsed_lines():
    assert sta.parse_report(REPORT) == {"om_inv_1": {("A", "Y", "combinational", "^", "v"),
                                                     ("A", "Y", "combinational", "v", "^")}}
    with pytest.raises(sta.StaError, match="unparsed arc line"):
        sta.parse_report(REPORT.replace("  v -> ^", "  v => ^"))
    with pytest.raises(sta.StaError, match="unparsed pin line"):
        sta.parse_report(REPORT.replace(" A input", " A sideways"))
    with pytest.raises(sta.StaError, match="did not report"):
        sta.parse_report(REPORT.replace("Cell om_inv_1", "Cell om_inv_2"))
    with pytest.raises(sta.StaError, match="reported nothing"):
        sta.parse_report("omvote-cell om_inv_1\n")
