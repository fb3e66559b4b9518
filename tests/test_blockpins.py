# ============================================================================
# test_blockpins.py : input capacitance of the blocks' CMOS pins
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from omvote import corners, lef
from omvote.char import blockpins, measure

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBS  = {corner: ROOT / "lib" / f"omvote_{corner}.lib" for corner in ("typ_3p30V_25C", "slow_3p00V_125C")}
STAGE = [("A", "I"), ("A_N", "I"), ("VBN", "I"), ("Y", "O"), ("Y_N", "O"), ("VDD", "B"), ("VSS", "B")]
BIAS  = [("IREF", "I"), ("VBN", "O"), ("VDD", "B"), ("VSS", "B")]


def pin_group(library, cell, pin):
    group = [group for group in library.get_groups("cell") if str(group.args[0]) == cell][0]
    return [found for found in group.get_groups("pin") if str(found.args[0]) == pin][0]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_each_cmos_input_switches_alone_with_the_other_low_on_the_fixture_bias():
    text = blockpins.capacitance_deck("om_cmos2cml", STAGE, BIAS, corners.header("typ_3p30V_25C"))
    assert "x0 in0 0 vbn y0 y_n0 vdd 0 om_cmos2cml" in text.splitlines()
    assert "x1 0 in1 vbn y1 y_n1 vdd 0 om_cmos2cml" in text.splitlines()
    assert "iref vdd ref 30u" in text and "xbias ref vbn vdd 0 om_cmlbias" in text
    assert sorted(re.findall(r"^\.meas tran (\w+) integ i\(vin\d\)", text, re.M)) == sorted(blockpins.names("om_cmos2cml"))


def test_the_bias_cell_is_wired_by_its_own_port_order():
    text = blockpins.capacitance_deck("om_cmos2cml", STAGE, list(reversed(BIAS)), corners.header("typ_3p30V_25C"))
    assert "xbias 0 vdd vbn ref om_cmlbias" in text


@pytest.mark.parametrize("cell, ports, bias, message", [
    ("om_cmlmaj3_eds", STAGE, BIAS, "om_cmlmaj3_eds has no CMOS input"),
    ("om_cmos2cml", [port for port in STAGE if port[0] != "A_N"], BIAS, "lacks the ports A_N"),
    ("om_cmos2cml", [port for port in STAGE if port[0] != "VBN"], BIAS, "lacks the ports VBN"),
    ("om_cmos2cml", STAGE, BIAS[1:], "om_cmlbias has the ports VBN VDD VSS"),
])
def test_a_deck_that_cannot_be_written_is_refused(cell, ports, bias, message):
    with pytest.raises(blockpins.BlockPinError, match=message):
        blockpins.capacitance_deck(cell, ports, bias, corners.header("typ_3p30V_25C"))


# ----------------------------------------------------------------------------
# Capacitance from the charges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(3.0e-15, 4.0e-15), (4.0e-15, 3.0e-15)])
def test_each_pin_takes_its_own_charges_in_either_order(first, second):
    found = {"k0_cinr": (-first * 3.3, None), "k0_cinf": (first * 3.3, None),
             "k1_cinr": (-second * 3.3, None), "k1_cinf": (second * 3.3 * 1.1, None)}
    result = blockpins.capacitances("om_cmos2cml", found, 3.3)
    assert result["A"] == pytest.approx({"rise": first, "fall": first})
    assert result["A_N"] == pytest.approx({"rise": second, "fall": 1.1 * second})


@pytest.mark.parametrize("rising, falling, passes", [
    (-1e-20, 1e-20, True),
    (0.0, 1e-20, False),
    (-1e-20, 0.0, False),
    (1e-14, -1e-14, False),
])
def test_a_charge_of_the_wrong_sign_or_zero_is_refused_just_past_the_limit(rising, falling, passes):
    found = {"k0_cinr": (rising, None), "k0_cinf": (falling, None),
             "k1_cinr": (-1e-14, None), "k1_cinf": (1e-14, None)}
    if passes:
        assert blockpins.capacitances("om_cmos2cml", found, 3.3)["A"]["rise"] > 0
    else:
        with pytest.raises(blockpins.BlockPinError, match="om_cmos2cml/A: input charge"):
            blockpins.capacitances("om_cmos2cml", found, 3.3)


def test_a_missing_charge_measure_fails():
    output = "k0_cinr = -1.2e-14\nk0_cinf = 1.2e-14\nk1_cinr = -1.2e-14\n"
    with pytest.raises(measure.MeasureError, match="missing measures: k1_cinf"):
        measure.parse(output, blockpins.names("om_cmos2cml"))


# ----------------------------------------------------------------------------
# Committed Liberty
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(LIBS))
def test_blocks_have_their_lef_area_directions_and_a_capacitance_on_cmos_inputs_only(corner):
    library = parse_liberty(LIBS[corner].read_text())
    for cell in ("om_cmos2cml", "om_cmlmaj3_eds", "om_cmlmaj3_bdd", "om_cmlbias"):
        width, height, _ = lef.read_macros((ROOT / "lef" / f"{cell}.lef").read_text())[cell]
        group = [group for group in library.get_groups("cell") if str(group.args[0]) == cell][0]
        assert float(group.get("area")) == pytest.approx(width * height, abs=1e-4)
        assert not group.get_groups("timing") and str(group.get("dont_use")) == "true"
        ports = dict(lef.read_ports(ROOT / "build" / "netlist" / f"{cell}.spice", cell))
        for pin in group.get_groups("pin"):
            name = str(pin.args[0])
            assert str(pin.get("direction")) == {"I": "input", "O": "output"}[ports[name]]
            loaded = name in blockpins.CMOS_INPUTS.get(cell, ())
            assert (pin.get("capacitance") is not None) == loaded, f"{cell}/{name}"


def test_stage_input_capacitance_agrees_with_charge_sharing_through_a_series_capacitor(tmp_path):
    """A second simulation of the same figure by another method.

    A 100 fF capacitor stepped by 3.42 V leaves A at VA, and the charge it
    gave is the charge that A took over 0 to VA, so C = 100 fF x (3.42 - VA) / VA.
    """
    shutil.copyfile(CASES / "cmos2cml_charge_share.sp", tmp_path / "deck.sp")
    for cell in ("om_cmos2cml", "om_cmlbias"):
        shutil.copyfile(ROOT / "build" / "extracted" / f"{cell}.spice", tmp_path / f"{cell}.spice")
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    va = float(re.search(r"^va\s*=\s*(\S+)", result.stdout, re.M).group(1))
    shared = 100e-15 * (3.42 - va) / va

    library = parse_liberty(LIBS["typ_3p30V_25C"].read_text())
    rise = float(pin_group(library, "om_cmos2cml", "A").get("rise_capacitance")) * 1e-12
    assert rise == pytest.approx(shared, rel=0.05)
