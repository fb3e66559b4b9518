# ============================================================================
# test_wiring.py : Y and Y_N wiring capacitance of the blocks
# ============================================================================

import pathlib

import pytest

from omvote import wiring

ROOT = pathlib.Path(__file__).resolve().parent.parent

# three capacitors, values in F as Magic writes them
PROBE = """* om_probe, extracted by Magic
.subckt om_probe A Y Y_N VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=4u l=0.45u
C0 Y VSS 1e-15
C1 Y Y_N 5e-16
C2 Y_N VSS 1.2e-15
.ends om_probe
"""


def test_hand_totals_count_each_capacitor_on_both_nets():
    # Y = 1.0 + 0.5 = 1.5 fF, Y_N = 0.5 + 1.2 = 1.7 fF, 1.7 / 1.5 - 1 = 13.33 %
    y, y_n, pct = wiring.outputs(PROBE, "om_probe")
    assert y == pytest.approx(1.5)
    assert y_n == pytest.approx(1.7)
    assert pct == pytest.approx(13.333, abs=1e-3)
    assert wiring.total(wiring.capacitors(PROBE, "om_probe")) == pytest.approx(2.7)


def test_spice_suffixes_read_as_femtofarads():
    text = PROBE.replace("1e-15", "1f").replace("5e-16", "0.0005p")
    y, _, _ = wiring.outputs(text, "om_probe")
    assert y == pytest.approx(1.5)


@pytest.mark.parametrize("y, y_n", [(1.0, 1.0501), (1.0501, 1.0)])
def test_balance_just_past_the_limit_is_refused_in_either_order(y, y_n):
    message = wiring.judge("om_probe", y, y_n)
    assert message == "om_probe: Y and Y_N differ by 5.01 %, the limit is 5 %"


@pytest.mark.parametrize("y, y_n", [(1.0, 1.0499), (1.0499, 1.0)])
def test_balance_just_inside_the_limit_is_accepted_in_either_order(y, y_n):
    assert wiring.judge("om_probe", y, y_n) is None


def test_limit_is_five_percent():
    assert wiring.BALANCE_LIMIT_PCT == 5.0


@pytest.mark.parametrize("line, message", [
    ("C3 Y 1e-15",       "line 7 is no two-node capacitor: C3 Y 1e-15"),
    ("C3 Y VSS one",     "line 7 has an unparsed value one"),
    ("C3 Y VSS -1e-15",  "line 7 has a negative capacitance -1e-15"),
])
def test_garbled_capacitor_is_refused(line, message):
    text = PROBE.replace(".ends om_probe", f"{line}\n.ends om_probe")
    with pytest.raises(wiring.WiringError, match=message):
        wiring.capacitors(text, "om_probe")


def test_capacitors_of_a_second_subcircuit_are_not_counted():
    text = PROBE + PROBE.replace("om_probe", "om_other").replace("1e-15", "9e-15")
    assert wiring.outputs(text, "om_probe")[:2] == pytest.approx((1.5, 1.7))
    assert wiring.outputs(text, "om_other")[:2] == pytest.approx((9.5, 1.7))


def test_a_second_definition_or_a_nested_subcircuit_is_refused():
    with pytest.raises(wiring.WiringError, match="defines .subckt om_probe a second time"):
        wiring.capacitors(PROBE + PROBE, "om_probe")
    nested = PROBE.replace("C2 Y_N", ".subckt inner a b\nC9 a b 1f\n.ends inner\nC2 Y_N")
    with pytest.raises(wiring.WiringError, match="line 6 opens a subcircuit inside .subckt om_probe"):
        wiring.capacitors(nested, "om_probe")


def test_netlist_without_the_cell_is_refused():
    with pytest.raises(wiring.WiringError, match="no .subckt om_other"):
        wiring.capacitors(PROBE, "om_other")


def test_output_without_capacitance_is_refused():
    text = PROBE.replace("C1 Y Y_N 5e-16\n", "").replace("C2 Y_N VSS 1.2e-15\n", "")
    with pytest.raises(wiring.WiringError, match="no wiring capacitance on Y_N"):
        wiring.outputs(text, "om_probe")


def test_missing_extracted_netlist_is_refused(tmp_path):
    with pytest.raises(wiring.WiringError, match="no extracted netlist"):
        wiring.read("om_cmos2cml", tmp_path)
    assert wiring.main(["--root", str(tmp_path)]) == 1


def test_report_fails_when_one_cell_is_past_the_limit(tmp_path, capsys):
    folder = tmp_path / wiring.FOLDER
    folder.mkdir(parents=True)
    for cell in wiring.CELLS:
        (folder / f"{cell}.spice").write_text(PROBE.replace("om_probe", cell))
    assert wiring.main(["--root", str(tmp_path)]) == 1
    assert "om_cmos2cml: Y and Y_N differ by 13.33 %" in capsys.readouterr().err


@pytest.mark.parametrize("cell", wiring.CELLS)
def test_drawn_outputs_are_balanced(cell):
    y, y_n, pct = wiring.outputs(wiring.read(cell, ROOT), cell)
    assert y > 0 and y_n > 0
    assert pct < wiring.BALANCE_LIMIT_PCT


def test_report_covers_every_committed_block_with_both_outputs():
    # om_cmlbias is a block with no Y or Y_N, so its balance is no measure
    from omvote import lef

    with_outputs, without = set(), set()
    for path in sorted((ROOT / "lef").glob("om_*.lef")):
        for macro in lef.read_abstracts(path.read_text()).values():
            if macro.kind.split()[:1] == ["BLOCK"]:
                (with_outputs if set(wiring.OUTPUTS) <= set(macro.pins) else without).add(macro.name)
    assert set(wiring.CELLS) == with_outputs
    assert "om_cmlbias" in without


def test_block_without_outputs_is_refused():
    extracted = (ROOT / wiring.FOLDER / "om_cmlbias.spice").read_text()
    with pytest.raises(wiring.WiringError, match="om_cmlbias: no wiring capacitance on Y Y_N"):
        wiring.outputs(extracted, "om_cmlbias")
