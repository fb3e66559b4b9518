# ============================================================================
# test_char.py : characteriser measures, tables, Liberty and Verilog
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest
from liberty.parser import parse_liberty

from omvote import lef, ngspice
from omvote.char import cells, deck, measure
from omvote.char import liberty
from omvote.char import verilog as model

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBS  = {corner: ROOT / "build" / "lib" / f"omvote_{corner}.lib"
         for corner in ("typ_3p30V_25C", "slow_3p00V_125C")}

# ----------------------------------------------------------------------------
# Cell logic
# ----------------------------------------------------------------------------

def test_voter_arcs_are_negative_with_two_side_states_each():
    found = cells.arcs("om_maj3_1")
    assert [pin for pin, _, _ in found] == ["A", "B", "C"]
    assert all(sense == "negative_unate" for _, sense, _ in found)
    assert found[0][2] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]


def test_inverter_arc_has_no_side_pin():
    assert cells.arcs("om_inv_1") == [("A", "negative_unate", [{}])]


def test_a_pin_that_is_not_unate_fails(monkeypatch):
    monkeypatch.setitem(cells.LOGIC, "om_probe", (("A", "B"), "Y", "(A&!B)|(!A&B)"))
    with pytest.raises(cells.CellError, match="not unate"):
        cells.arcs("om_probe")


def test_a_garbled_function_fails():
    with pytest.raises(cells.CellError, match="unparsed"):
        cells.evaluate("A+B", {"A": 1, "B": 0})
    with pytest.raises(cells.CellError, match="no value"):
        cells.evaluate("A&D", {"A": 1})


def test_unknown_cell_fails():
    with pytest.raises(cells.CellError, match="no logic"):
        cells.arcs("om_nocell")
    with pytest.raises(cells.CellError, match="no logic"):
        cells.pins("om_nocell")


def test_buffer_arc_is_positive_and_tie_cells_have_no_input():
    assert cells.arcs("om_buf_2") == [("A", "positive_unate", [{}])]
    assert cells.pins("om_tiehi") == ((), "L_HI", "1")
    assert cells.pins("om_tielo") == ((), "L_LO", "0")


def test_tie_cell_leakage_deck_has_one_state_and_no_input():
    text, every = deck.leakage_deck("om_tielo", "* corner")
    assert every == [{}]
    assert "x0 out0 vdd0 0 om_tielo" in " ".join(text.split())


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_voter_deck_holds_every_arc_state_and_load():
    text, placed = deck.transition_deck("om_maj3_1", "* corner", 0.2)
    assert len(placed) == 3 * 2 * 5
    assert text.count("\nx") == 30 and text.count(".meas tran") == 30 * 10
    assert ".tran" in text and "write" not in text.lower()


def test_ramp_is_the_slew_over_the_threshold_span():
    assert deck.ramp(0.06) == pytest.approx(0.1)
    first, second, stop = deck.timing(0.06)
    assert second - first == pytest.approx(0.1 + deck.SETTLE_NS)
    assert stop - second == pytest.approx(0.1 + deck.SETTLE_NS)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def fake_output(placed, slew, delay=100e-12, transition=80e-12, targ_after=0.2e-9, charge=-1e-13,
                current=-1e-12, cin=1.6e-14):
    first, second, stop = deck.timing(slew)
    lines = []
    for instance in placed:
        k = instance.index
        starts = {instance.first: first * 1e-9, instance.second: second * 1e-9}
        for edge in ("rise", "fall"):
            e = edge[0]
            targ = starts[edge] + targ_after
            lines += [f"k{k}_d{e} = {delay:e} targ= {targ:e} trig= {starts[edge]:e}",
                      f"k{k}_t{e} = {transition:e} targ= {targ:e} trig= {targ - transition:e}",
                      f"k{k}_q{e} = {charge:e} from= 1e-09 to= 2e-09",
                      f"k{k}_l{e} = {current:e}"]
        lines += [f"k{k}_cinr = {-cin:e} from= 1e-09 to= 2e-09", f"k{k}_cinf = {cin:e} from= 1e-09 to= 2e-09"]
    return "\n".join(lines) + "\n"


def parsed(placed, slew, **values):
    return measure.parse(fake_output(placed, slew, **values), [n for i in placed for n in deck.names(i)])


def test_parse_reads_values_and_crossing_times():
    _, placed = deck.transition_deck("om_inv_1", "", 0.2)
    found = parsed(placed, 0.2)
    assert found["k0_df"][0] == pytest.approx(100e-12)
    assert found["k0_df"][1] == pytest.approx(1.2e-9)
    assert found["k0_lr"] == (pytest.approx(-1e-12), None)


def test_parse_fails_on_a_missing_measure():
    _, placed = deck.transition_deck("om_inv_1", "", 0.2)
    text = "\n".join(line for line in fake_output(placed, 0.2).splitlines() if not line.startswith("k3_tr"))
    with pytest.raises(measure.MeasureError, match="k3_tr"):
        measure.parse(text, [n for i in placed for n in deck.names(i)])


def test_a_measure_that_never_crossed_fails():
    # ngspice prints the word failed in place of a value
    _, placed = deck.transition_deck("om_inv_1", "", 0.2)
    text = re.sub(r"^k2_dr = \S+", "k2_dr = failed", fake_output(placed, 0.2), flags=re.M)
    with pytest.raises(measure.MeasureError, match="unparsed value"):
        measure.parse(text, [n for i in placed for n in deck.names(i)])


def test_ngspice_run_of_a_waveform_that_never_crosses_fails(tmp_path):
    deck_path = tmp_path / "flat.sp"
    deck_path.write_text("* flat output\nv1 a 0 pwl(0 0 1n 3.3)\nr1 a 0 1k\nv2 y 0 0\n.tran 10p 2n\n"
                         ".meas tran k0_df trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck_path, tmp_path / "run")


def test_parse_fails_on_garbled_and_repeated_lines():
    _, placed = deck.transition_deck("om_inv_1", "", 0.2)
    names = [n for i in placed for n in deck.names(i)]
    text = fake_output(placed, 0.2)
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.parse(text + "k0_df = 1e-10\n", names)
    with pytest.raises(measure.MeasureError, match="unparsed measure line"):
        measure.parse(text + "k0_df =\n", names)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.parse("", names)


@pytest.mark.parametrize("inside, passes", [(-1e-15, True), (1e-15, False)])
def test_a_crossing_just_past_its_window_fails(inside, passes):
    slew = 0.2
    _, placed = deck.transition_deck("om_inv_1", "", slew)
    first, second, _ = deck.timing(slew)
    window = (second - first) * 1e-9
    found = parsed(placed, slew, targ_after=window + inside)
    if passes:
        measure.instance(found, placed[0], slew, 3.3)
    else:
        with pytest.raises(measure.MeasureError, match="outside its window"):
            measure.instance(found, placed[0], slew, 3.3)


def test_a_zero_delay_fails():
    _, placed = deck.transition_deck("om_inv_1", "", 0.2)
    with pytest.raises(measure.MeasureError, match="not a time"):
        measure.instance(parsed(placed, 0.2, delay=0.0), placed[0], 0.2, 3.3)


def test_energy_against_a_hand_calculation():
    # 0.1 pC from a 3.3 V supply over a 3.333 ns window with 1 pA leaking, 2 fF load
    slew = 0.2
    _, placed = deck.transition_deck("om_inv_1", "", slew)
    first, second, stop = deck.timing(slew)
    result = measure.instance(parsed(placed, slew), placed[0], slew, 3.3)
    load = placed[0].load * 1e-12
    rise_window = (stop - second) * 1e-9
    fall_window = (second - first) * 1e-9
    assert result["rise"]["energy"] == pytest.approx(3.3 * (1e-13 - 1e-12 * rise_window - load * 3.3))
    assert result["fall"]["energy"] == pytest.approx(3.3 * (1e-13 - 1e-12 * fall_window))
    assert result["capacitance"]["rise"] == pytest.approx(1.6e-14 / 3.3)


def test_assembly_of_a_deck_a_load_refuses_a_load_measured_twice():
    from omvote.char import __main__ as char

    outputs = {}
    for i, slew in enumerate(deck.SLEWS_NS):
        for j, load in enumerate(deck.LOADS_PF):
            _, placed = deck.transition_deck("om_inv_1", "", slew, (load,))
            outputs[(i, j)] = (placed, parsed(placed, slew), 1.0)
    outputs["leakage"] = ([{"A": 0}, {"A": 1}], {"s0_i": (-1e-12, None), "s1_i": (-1e-12, None)}, 1.0)
    result = char.assemble("om_inv_1", 3.3, outputs)
    assert result["runs"] == 26 and result["seconds"] == pytest.approx(26.0)
    assert result["arcs"]["A"]["rise"]["delay"][4][4] == pytest.approx(100e-12)
    outputs[(2, 3)] = outputs[(2, 2)]
    with pytest.raises(measure.MeasureError, match="two instances"):
        char.assemble("om_inv_1", 3.3, outputs)
    del outputs[(4, 1)]
    with pytest.raises(measure.MeasureError, match=r"no timing deck at slew and load index \(4, 1\)"):
        char.assemble("om_inv_1", 3.3, outputs)


def states_with(delays, transitions):
    """Two side states of a voter arc at one table point."""
    found = {}
    for state, delay, transition, energy in zip(((("B", 0), ("C", 1)), (("B", 1), ("C", 0))),
                                                delays, transitions, (1.0, 3.0)):
        found[state] = {edge: {"delay": delay, "transition": transition, "energy": energy}
                        for edge in ("rise", "fall")}
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_wins_in_either_order(order):
    by_state = states_with((100e-12, 130e-12), (90e-12, 80e-12))
    by_state = dict(list(by_state.items())[::order])
    chosen = measure.slowest(by_state, "fall")
    assert chosen["state"] == (("B", 1), ("C", 0))
    assert chosen["delay"] == pytest.approx(130e-12)
    assert chosen["transition"] == pytest.approx(90e-12)
    assert measure.mean_energy(by_state, "rise") == pytest.approx(2.0)


def test_slowest_of_no_state_fails():
    with pytest.raises(measure.MeasureError, match="no side state"):
        measure.slowest({}, "rise")


def test_leakage_that_sinks_current_fails():
    assert measure.leakage({"s0_i": (-1e-12, None)}, 1, 3.3) == [pytest.approx(3.3e-12)]
    with pytest.raises(measure.MeasureError, match="sinks"):
        measure.leakage({"s0_i": (1e-12, None)}, 1, 3.3)


@pytest.mark.parametrize("current, power", [(0.99e-15, 0.0), (-0.99e-15, 0.0), (-1.01e-15, 3.333e-15)])
def test_leakage_under_the_solver_floor_is_none(current, power):
    assert measure.leakage({"s0_i": (current, None)}, 1, 3.3) == [pytest.approx(power, rel=1e-3, abs=1e-30)]


def test_leakage_just_past_the_solver_floor_that_sinks_current_fails():
    with pytest.raises(measure.MeasureError, match="sinks"):
        measure.leakage({"s0_i": (1.01e-15, None)}, 1, 3.3)


# ----------------------------------------------------------------------------
# Liberty and Verilog
# ----------------------------------------------------------------------------

def cell_group(library, name):
    return [group for group in library.get_groups("cell") if str(group.args[0]) == name][0]


def typical_without_arc(cell, pin, related):
    """Typical Liberty with the timing group of pin from related removed."""
    library = parse_liberty(LIBS["typ_3p30V_25C"].read_text())
    output = [group for group in cell_group(library, cell).get_groups("pin") if str(group.args[0]) == pin][0]
    output.groups = [group for group in output.groups
                     if not (group.group_name == "timing" and str(group.get("related_pin").value) == related)]
    return library


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_liberty_has_every_cell_with_the_lef_area(corner):
    library = parse_liberty(LIBS[corner].read_text())
    assert LIBS[corner].read_text().startswith(f"/* omvote_{corner}.lib : written by omvote.char")
    for cell in list(cells.PHYSICAL) + list(cells.LOGIC) + list(cells.CONSTANT):
        width, height, _ = lef.read_macros((ROOT / "lef" / f"{cell}.lef").read_text())[cell]
        assert float(cell_group(library, cell).get("area")) == pytest.approx(width * height, abs=1e-4)


def test_committed_liberty_and_verilog_name_their_generator():
    for path in (ROOT / "lib").glob("*.lib"):
        assert "written by omvote.char" in path.read_text().splitlines()[0]
    # the current-mode models are sources, not built from a Liberty file
    config = tomllib.loads((ROOT / "signoff" / "omvote.toml").read_text())
    blocks = {cell["name"] for cell in config["cell"] if cell.get("row") is False}
    row = [cell for cell in config["library"]["cells"] if cell not in blocks]
    assert len(row) == 8
    for cell in row:
        assert "Written by omvote.char.verilog" in (ROOT / "verilog" / f"{cell}.v").read_text()


def test_verilog_refuses_a_function_it_cannot_write(tmp_path):
    text = LIBS["typ_3p30V_25C"].read_text().replace('function : "!A";', 'function : "A^B";')
    library = parse_liberty(text)
    with pytest.raises(model.VerilogError, match="operators"):
        model.logic_model(library, "om_inv_1", "x.lib")


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_tie_cells_have_their_constant_and_no_arc(corner):
    library = parse_liberty(LIBS[corner].read_text())
    for cell, (output, level) in cells.CONSTANT.items():
        pins = cell_group(library, cell).get_groups("pin")
        assert [str(pin.args[0]) for pin in pins] == [output]
        assert str(pins[0].get("function")).strip('"') == level
        assert pins[0].get_groups("timing") == []
        assert float(cell_group(library, cell).get("cell_leakage_power")) == 0


def test_tie_model_drives_its_constant_and_refuses_another_level():
    library = parse_liberty(LIBS["typ_3p30V_25C"].read_text())
    assert "assign L_HI = 1'b1;" in model.constant_model(library, "om_tiehi", "x.lib")
    assert "assign L_LO = 1'b0;" in model.constant_model(library, "om_tielo", "x.lib")
    swapped = LIBS["typ_3p30V_25C"].read_text().replace('function : "1";', 'function : "0";')
    with pytest.raises(model.VerilogError, match="not the constant 1"):
        model.constant_model(parse_liberty(swapped), "om_tiehi", "x.lib")


def test_verilog_refuses_a_missing_arc():
    library = typical_without_arc("om_maj3_1", "Y", "C")
    with pytest.raises(model.VerilogError, match="lacks an arc"):
        model.logic_model(library, "om_maj3_1", "x.lib")


def test_verilog_command_fails_without_its_liberty(tmp_path):
    assert model.main([str(tmp_path / "absent.lib"), "--out", str(tmp_path)]) == 1


def test_verilog_delay_is_the_middle_table_point():
    text = (ROOT / "build" / "verilog" / "om_inv_1.v").read_text()
    library = parse_liberty(LIBS["typ_3p30V_25C"].read_text())
    timing = [pin for pin in cell_group(library, "om_inv_1").get_groups("pin")
              if str(pin.args[0]) == "Y"][0].get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0].get_array("values")[2][2]
    fall = timing.get_groups("cell_fall")[0].get_array("values")[2][2]
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in text


@pytest.mark.parametrize("kind, edges, passes", [
    ("clear", {"fall": "rq_f"}, True), ("clear", {"rise": "rqn_r"}, False),
    ("preset", {"rise": "rqn_r"}, True), ("preset", {"fall": "rq_f"}, False),
    ("clear", {"rise": "x", "fall": "y"}, False), ("rising_edge", {"rise": "x", "fall": "y"}, True)])
def test_liberty_refuses_an_asynchronous_arc_that_moves_its_output_the_other_way(kind, edges, passes):
    if passes:
        liberty.check_direction("om_dfrbp_1", "Q", "RESET_B", kind, edges)
    else:
        with pytest.raises(liberty.LibertyError, match=f"the {kind} arc"):
            liberty.check_direction("om_dfrbp_1", "Q", "RESET_B", kind, edges)


def test_flip_flop_model_resets_q_to_0_and_q_n_to_1_with_the_reset_arcs_delays():
    library = parse_liberty(LIBS["typ_3p30V_25C"].read_text())
    pins = {str(pin.args[0]): pin for pin in cell_group(library, "om_dfrbp_1").get_groups("pin")}
    clear = model.flop_value(pins["Q"], "RESET_B", "clear", "cell_fall")
    preset = model.flop_value(pins["Q_N"], "RESET_B", "preset", "cell_rise")
    assert clear != pytest.approx(preset, rel=0.05)
    for path in (ROOT / "build" / "verilog" / "om_dfrbp_1.v", ROOT / "verilog" / "om_dfrbp_1.v"):
        text = path.read_text()
        assert f"(negedge RESET_B => (Q : 1'b0)) = ({clear:.4f}, {clear:.4f});" in text
        assert f"(negedge RESET_B => (Q_N : 1'b1)) = ({preset:.4f}, {preset:.4f});" in text


def test_flip_flop_model_refuses_a_reset_arc_it_cannot_read():
    # the Liberty of commit 7ece9ac has a clear arc on Q_N with only a rise table
    old = parse_liberty((CASES / "dfrbp_q_n_clear.lib").read_text())
    with pytest.raises(model.VerilogError, match="cell_fall"):
        model.flip_flop_model(old, "om_dfrbp_1", "x.lib")
    library = typical_without_arc("om_dfrbp_1", "Q_N", "RESET_B")
    with pytest.raises(model.VerilogError, match="one clear or preset arc"):
        model.flip_flop_model(library, "om_dfrbp_1", "x.lib")


def test_flip_flop_model_raises_q_n_on_reset_after_the_preset_delay(tmp_path):
    model_path = ROOT / "verilog" / "om_dfrbp_1.v"
    preset = float(re.search(r"\(Q_N : 1'b1\)\) = \(([0-9.]+),", model_path.read_text()).group(1))
    binary = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(CASES / "dfrbp_reset_tb.v"), str(model_path)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    lines = dict(line.split("=", 1) for line in result.stdout.split() if "=" in line)
    assert lines["before"] == "10", result.stdout
    assert lines["during"] == "01", result.stdout
    assert float(lines["qn_rise"]) == pytest.approx(10.0 + preset, abs=0.002)


# ----------------------------------------------------------------------------
# One inverter point against a second simulation
# ----------------------------------------------------------------------------

def test_inverter_point_agrees_with_a_second_simulation(tmp_path):
    shutil.copyfile(CASES / "inv_one_point.sp", tmp_path / "deck.sp")
    shutil.copyfile(ROOT / "build" / "extracted" / "om_inv_1.spice", tmp_path / "om_inv_1.spice")
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    times = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)
             if name in ("a_up", "y_down", "a_down", "y_up")}
    fall, rise = (times["y_down"] - times["a_up"]) * 1e9, (times["y_up"] - times["a_down"]) * 1e9

    # slew 0.05 ns is index 0, load 0.05 pF is index 4
    library = parse_liberty(LIBS["typ_3p30V_25C"].read_text())
    timing = [pin for pin in cell_group(library, "om_inv_1").get_groups("pin")
              if str(pin.args[0]) == "Y"][0].get_groups("timing")[0]
    table_fall = timing.get_groups("cell_fall")[0].get_array("values")[0][4]
    table_rise = timing.get_groups("cell_rise")[0].get_array("values")[0][4]
    assert table_fall == pytest.approx(fall, rel=0.02)
    assert table_rise == pytest.approx(rise, rel=0.02)
    assert abs(fall - rise) > 0.1 * rise


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_char_refuses_a_corner_that_is_not_locked(tmp_path, capsys):
    from omvote.char import __main__ as char

    assert char.main(["--corner", "nocorner", "--out", str(tmp_path), "--record", str(tmp_path / "r.md")]) == 1
    assert "no locked corner nocorner" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_char_job_without_its_extracted_netlist_fails(tmp_path):
    from omvote.char import __main__ as char

    (tmp_path / "signoff").mkdir()
    shutil.copyfile(ROOT / "signoff" / "omvote.limits.toml", tmp_path / "signoff" / "omvote.limits.toml")
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.job("om_inv_1", "typ_3p30V_25C", (0, 0), tmp_path)
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.job("om_dfrbp_1", "typ_3p30V_25C", (0, 0), tmp_path)
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.job("om_dfrbp_1", "typ_3p30V_25C", "leakage", tmp_path)
