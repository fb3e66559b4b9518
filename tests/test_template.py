# ============================================================================
# test_template.py : row template, tap pitch and LEF landing tests
# ============================================================================

import math
import pathlib

import pytest

from omvote import lef, tap
from omvote import template as tp

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# ----------------------------------------------------------------------------
# Template values
# ----------------------------------------------------------------------------


def test_height_is_whole_tracks():
    assert tp.TRACKS >= 10
    assert tp.HEIGHT == pytest.approx(tp.TRACKS * 0.42)


def test_zones_keep_well_rules():
    assert tp.NWELL_Y - tp.NMOS_ZONE[1] >= 0.62 - 1e-9
    assert tp.PMOS_ZONE[0] - tp.NWELL_Y >= 0.62 - 1e-9
    assert tp.NMOS_ZONE[0] >= tp.RAIL_HALF + 0.18 - 1e-9


def test_tap_nbulay_ring_keeps_half_nbl_b_from_edges():
    x0, y0, x1, y1 = tp.NTAP_BOX
    ring = (x0 - tp.NBULAY_RING, y0 - tp.NBULAY_RING, x1 + tp.NBULAY_RING, y1 + tp.NBULAY_RING)
    half = tp.NBL_B / 2
    width = tp.cell_width(tp.TAP_SITES)
    assert ring[0] >= half - 1e-9 and width - ring[2] >= half - 1e-9
    assert tp.HEIGHT - ring[3] >= half - 1e-9
    assert ring[1] - tp.NMOS_ZONE[1] >= 1.0 - 1e-9       # NBL.e to N+Activ


def test_cell_width_refuses_part_sites():
    with pytest.raises(ValueError):
        tp.cell_width(2.5)
    assert tp.cell_width(3) == pytest.approx(1.44)


# ----------------------------------------------------------------------------
# Tap pitch
# ----------------------------------------------------------------------------


def test_tap_pitch_hand_value():
    # LU.a binds: ntap 0.90 um wide, PMOS zone 0.65 um above the tie
    gap = (85 * 0.48 - 0.90) / 2
    assert tap.reach(85 * 0.48, tp.NTAP_BOX, tp.PMOS_ZONE) == pytest.approx(math.hypot(gap, 0.65), abs=1e-9)
    assert math.hypot(gap, 0.65) == pytest.approx(19.961, abs=1e-3)


def test_tap_pitch_accepts_chosen_and_refuses_one_more():
    assert tap.pitch_sites() == tp.TAP_PITCH
    tap.check(tp.TAP_PITCH)
    with pytest.raises(tap.PitchError, match="LU.a"):
        tap.check(tp.TAP_PITCH + 1)


def test_tap_pitch_worst_rule_either_order():
    narrow = ("narrow", (0.0, 0.0, 0.5, 1.0), (0.0, 1.0), 20.0)
    wide   = ("wide",   (0.0, 0.0, 2.0, 1.0), (0.0, 1.0), 20.0)
    assert tap.worst(30.0, [narrow, wide])[0] == "narrow"
    assert tap.worst(30.0, [wide, narrow])[0] == "narrow"


@pytest.mark.parametrize("sites", [0, -3, 2.5, "85", True])
def test_tap_pitch_refuses_garbled_sites(sites):
    with pytest.raises(tap.PitchError):
        tap.check(sites)


def test_tap_reach_refuses_empty_tie():
    with pytest.raises(tap.PitchError):
        tap.reach(40.0, (1.0, 0.0, 1.0, 1.0), (0.0, 1.0))


# ----------------------------------------------------------------------------
# LEF pins on clean landings
# ----------------------------------------------------------------------------


def committed_lefs():
    found = sorted((ROOT / "lef").glob("om_*.lef"))
    assert found, "no committed LEF"
    return found


@pytest.mark.parametrize("path", committed_lefs(), ids=lambda p: p.name)
def test_every_pin_has_a_clean_landing(path):
    assert lef.unreachable(path.read_text()) == []


def test_pin_five_nm_off_fails():
    found = lef.unreachable((CASES / "pin_off_track.lef").read_text())
    assert found == [("om_inv_1/A", "no Metal2 and Metal1 track crossing inside its Metal1")]


def test_pin_edge_on_track_fails():
    found = lef.unreachable((CASES / "pin_on_track_edge.lef").read_text())
    assert [name for name, _ in found] == ["om_inv_1/A"]


def test_lef_writer_refuses_missing_inputs(tmp_path):
    assert lef.main(["--out", str(tmp_path), "om_nocell"]) == 1
    with pytest.raises(lef.LefError, match="no netlist"):
        lef.read_ports(tmp_path / "none.spice", "om_inv_1")


def test_lef_writer_refuses_netlist_without_directions(tmp_path):
    netlist = tmp_path / "om_inv_1.spice"
    netlist.write_text(".subckt om_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(lef.LefError, match="PININFO"):
        lef.read_ports(netlist, "om_inv_1")
