# ============================================================================
# test_block.py : platform writer and the routed block
# ============================================================================

import pathlib
import re
import shutil

import pytest

from omvote import block, platform
from omvote import template as tp

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Platform writer
# ----------------------------------------------------------------------------

@pytest.fixture
def root(tmp_path):
    """A project root holding copies of the built views the platform reads."""
    for folder in ("lef", "gds", "lib"):
        shutil.copytree(ROOT / "build" / folder, tmp_path / "build" / folder)
    return tmp_path


def test_tracks_are_the_site_and_the_metal1_pitch():
    lines = platform.tracks().splitlines()[1:]
    assert len(lines) == len(platform.LAYERS)
    for line in lines:
        assert f"-x_offset 0.0 -x_pitch {tp.SITE_WIDTH} -y_offset 0.0 -y_pitch {tp.TRACK_Y}" in line
    assert "export PLACE_SITE          = OmSite" in platform.config("slow_3p00V_125C")


def test_tracks_are_made_on_metal1_to_the_highest_routing_layer():
    # read against the flow's MAX_ROUTING_LAYER, not against the platform's own list
    assert "export MAX_ROUTING_LAYER   = Metal5" in platform.config(platform.TIMED)
    layers = [line.split()[1] for line in platform.tracks().splitlines()[1:]]
    assert layers == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def test_tap_distance_is_the_derived_pitch():
    assert f"-distance {tp.TAP_PITCH * tp.SITE_WIDTH:.1f}" in platform.tapcell()
    assert "-tapcell_master om_tap -endcap_master om_tap" in platform.tapcell()


def test_platform_holds_the_site_every_row_cell_and_every_block(root, tmp_path):
    out = platform.write(tmp_path / "out", root)
    merged = (out / "omvote.lef").read_text()
    cells = platform.ROW_CELLS + platform.BLOCKS
    assert "SITE OmSite" in merged and merged.count("MACRO ") == len(cells)
    assert sorted(path.name for path in (out / "gds").iterdir()) == sorted(f"{cell}.gds" for cell in cells)
    assert "GDS_FILES           = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))" in (out / "config.mk").read_text()
    assert sorted(path.name for path in (out / "lib").iterdir()) == \
        sorted(f"omvote_{corner}.lib" for corner in platform.CORNERS)


def test_a_pin_five_nanometres_off_every_track_is_refused(root, tmp_path):
    path = root / "build" / "lef" / "om_inv_1.lef"
    text = path.read_text()
    # pin A of om_inv_1 holds the crossing (0.48, 1.68); move its left edge onto it, then 5 nm past
    assert "RECT 0.300 1.510 0.600 1.850 ;" in text
    path.write_text(text.replace("RECT 0.300 1.510 0.600 1.850 ;", "RECT 0.485 1.510 0.600 1.850 ;"))
    with pytest.raises(platform.PlatformError, match="om_inv_1/A"):
        platform.write(tmp_path / "out", root)


def test_a_block_that_a_metal4_strap_misses_is_refused(root, tmp_path, monkeypatch):
    # straps 40 um apart from x 30 um cross the 64.32 um voter and miss the 10.56 um stage
    monkeypatch.setattr(platform, "BLOCK_M4", (1.84, 40.0, 30.0))
    with pytest.raises(platform.PlatformError, match="om_cmos2cml is 10.56 um wide and gets no Metal4 strap of VSS"):
        platform.write(tmp_path / "out", root)
    assert not (tmp_path / "out").exists()


def test_a_missing_block_gds_fails(root, tmp_path):
    (root / "build" / "gds" / "om_cmlmaj3_eds.gds").unlink()
    with pytest.raises(platform.PlatformError, match="no GDS of om_cmlmaj3_eds"):
        platform.write(tmp_path / "out", root)


def test_a_block_lef_of_another_class_fails(root, tmp_path):
    path = root / "build" / "lef" / "om_cmos2cml.lef"
    path.write_text(path.read_text().replace("CLASS BLOCK ;", "CLASS CORE ;"))
    with pytest.raises(platform.PlatformError, match="the LEFs hold the blocks om_cmlmaj3_eds, not"):
        platform.write(tmp_path / "out", root)


def test_a_missing_lef_fails(root, tmp_path):
    (root / "build" / "lef" / "om_maj3_1.lef").unlink()
    with pytest.raises(platform.PlatformError, match="no LEF of om_maj3_1"):
        platform.write(tmp_path / "out", root)


def test_a_missing_liberty_fails(root, tmp_path):
    (root / "build" / "lib" / "omvote_slow_3p00V_125C.lib").unlink()
    with pytest.raises(platform.PlatformError, match="no Liberty of slow_3p00V_125C"):
        platform.write(tmp_path / "out", root)
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

def test_final_netlist_uses_every_row_cell_and_the_flip_flops_voters_and_blocks_of_both_parts():
    counts = block.components((ROOT / block.RESULTS / "6_final.def").read_text())
    assert block.check_cells(counts) == []
    assert counts["om_dfrbp_1"] == 12 + 3 and counts["om_maj3_1"] == 16 + 6
    assert counts["om_cmos2cml"] == 3 and counts["om_cmlmaj3_eds"] == 1
    assert all(counts.get(cell, 0) >= 1 for cell in block.ROW_CELLS)


def test_every_copy_of_every_register_survives_to_the_routed_def():
    placed = block.instances((ROOT / block.RESULTS / "6_final.def").read_text())
    assert block.check_copies(placed) == []
    copies = sorted(name for name, cell in placed.items() if cell == "om_dfrbp_1" and name.startswith("cnt_"))
    assert copies == sorted(f"cnt_{name}" for name in block.COPIES)
    assert sorted(name for name, cell in placed.items() if cell == "om_dfrbp_1" and name.startswith("path_")) == \
        ["path_reg_a", "path_reg_b", "path_reg_c"]


def test_clock_tree_is_built_of_om_buf_2():
    buffers = block.added_buffers(block.instances((ROOT / block.RESULTS / "6_final.def").read_text()))
    assert len(buffers.get("clock tree synthesis", [])) >= 1


def test_cell_check_names_a_missing_cell_and_a_wrong_count():
    counts = {"om_tap": 2, "om_fill_1": 5, "om_tiehi": 8, "om_tielo": 4, "om_inv_1": 8, "om_buf_2": 9,
              "om_maj3_1": 21, "om_dfrbp_1": 15, "om_cmos2cml": 3, "om_cmlmaj3_eds": 1}
    assert block.check_cells(counts) == ["21 of om_maj3_1, not 22"]
    counts["om_maj3_1"], counts["om_cmos2cml"] = 22, 4
    assert block.check_cells(counts) == ["4 of om_cmos2cml, not 3"]
    counts["om_cmos2cml"] = 3
    del counts["om_fill_1"]
    assert "no om_fill_1 in the block" in block.check_cells(counts)


def test_copy_check_names_a_lost_and_a_changed_copy():
    placed = {f"cnt_{name}": "om_dfrbp_1" for name in block.COPIES}
    assert block.check_copies(placed) == []
    del placed["cnt_reg2_b"]
    placed["cnt_reg0_c"] = "om_inv_1"
    assert block.check_copies(placed) == ["copy cnt_reg0_c is om_inv_1, not om_dfrbp_1",
                                          "copy cnt_reg2_b is missing, not om_dfrbp_1"]
    # a copy under its name in the counter alone is not the block's
    assert block.check_copies({name: "om_dfrbp_1" for name in block.COPIES})[0] == \
        "copy cnt_reg0_a is missing, not om_dfrbp_1"


def test_buffers_are_grouped_by_the_step_that_added_them():
    placed = {"clkbuf_0_clk": "om_buf_2", "input1": "om_buf_2", "output7": "om_buf_2", "hold3": "om_buf_2",
              "rebuffer2": "om_buf_2", "place4": "om_buf_2", "vote0": "om_maj3_1"}
    assert block.added_buffers(placed) == {"clock tree synthesis": ["clkbuf_0_clk"], "hold repair": ["hold3"],
                                           "other repair": ["rebuffer2"], "port buffering": ["input1", "output7"],
                                           "repair_design in global placement": ["place4"]}


LATENCY = """Clock clk
rise -> rise
    min     max
  0.000   0.000 source latency
  0.412         network latency reg0_a/CLK
          0.458 network latency reg3_c/CLK
---------------
  0.412   0.458 latency
          0.046 skew

fall -> fall
    min     max
  0.000   0.000 source latency
  0.398         network latency reg0_a/CLK
          0.440 network latency reg3_c/CLK
---------------
  0.398   0.440 latency
          0.042 skew
"""

SKEW = """Clock clk
  0.458 source latency reg3_c/CLK ^
 -0.412 target latency reg0_a/CLK ^
  0.000 CRPR
--------------
  0.046 setup skew
"""


def test_clock_latency_is_read_from_the_rise_section():
    assert block.clock_latency(LATENCY) == (0.412, 0.458)
    assert block.clock_latency(LATENCY.replace("0.412   0.458 latency", "0.458   0.412 latency")) == (0.458, 0.412)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rise -> rise", "rise -> fall"), "no rise -> rise section"),
    (lambda text: text.replace("  0.412   0.458 latency\n", ""), "no latency line"),
    (lambda text: text.replace("0.412   0.458 latency", "0.4x2   0.458 latency"), "unparsed latency"),
    (lambda text: "", "no rise -> rise section"),
])
def test_a_clock_latency_report_that_misses_a_part_fails(change, message):
    with pytest.raises(block.BlockError, match=message):
        block.clock_latency(change(LATENCY))


def test_clock_skew_is_read_and_a_missing_or_garbled_line_fails():
    assert block.clock_skew(SKEW, "setup") == 0.046
    assert block.clock_skew(SKEW.replace("0.046 setup", "-0.046 setup"), "setup") == -0.046
    with pytest.raises(block.BlockError, match="0 skew lines"):
        block.clock_skew(SKEW, "hold")
    with pytest.raises(block.BlockError, match="unparsed setup skew"):
        block.clock_skew(SKEW.replace("0.046 setup", "O.046 setup"), "setup")
    with pytest.raises(block.BlockError, match="2 skew lines"):
        block.clock_skew(SKEW + SKEW, "setup")


def test_a_def_whose_components_disagree_with_their_count_fails():
    text = "COMPONENTS 3 ;\n - a om_tap + PLACED ( 0 0 ) N ;\n - b om_inv_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n"
    with pytest.raises(block.BlockError, match="declares 3"):
        block.components(text)
    with pytest.raises(block.BlockError, match="no COMPONENTS"):
        block.components("DESIGN x ;\n")
    with pytest.raises(block.BlockError, match="lists a twice"):
        block.instances("COMPONENTS 2 ;\n - a om_tap + PLACED ( 0 0 ) N ;\n - a om_inv_1 + PLACED ( 0 0 ) N ;\n"
                        "END COMPONENTS\n")


# ----------------------------------------------------------------------------
# Reset path through a copy's Q_N and the voter
# ----------------------------------------------------------------------------

RESET_REPORT = ROOT / block.REPORTS / "reset_path.rpt"


def reset_table(pin, kind, name):
    from liberty.parser import parse_liberty

    library = parse_liberty((ROOT / "build" / "lib" / "omvote_slow_3p00V_125C.lib").read_text())
    cell = [group for group in library.get_groups("cell") if str(group.args[0]) == "om_dfrbp_1"][0]
    output = [group for group in cell.get_groups("pin") if str(group.args[0]) == pin][0]
    timing = [group for group in output.get_groups("timing")
              if str(group.get("related_pin").value) == "RESET_B" and str(group.get("timing_type")) == kind][0]
    return timing.get_groups(name)[0]


def test_block_reset_path_runs_through_q_n_and_the_voter():
    found = block.reset_path(RESET_REPORT.read_text())
    pins = [point["pin"] for point in found["points"]]
    assert pins[0] == "reset_b" and pins[-1] == "q[0]"
    assert found["slack"][1] == "MET"
    assert found["arrival"] == pytest.approx(found["points"][-1]["time"], abs=0.002)


def test_block_reset_path_q_n_delay_against_a_hand_interpolation_of_the_preset_table(lookup):
    text = RESET_REPORT.read_text()
    slew = float(re.search(r"^\s+(\S+)\s+\S+\s+\S+ v \S+/RESET_B \(om_dfrbp_1\)", text, re.M).group(1))
    cap, delay = (float(value) for value in
                  re.search(r"^\s+(\S+)\s+\S+\s+(\S+)\s+\S+ \^ \S+/Q_N \(om_dfrbp_1\)", text, re.M).groups())
    preset = lookup(reset_table("Q_N", "preset", "cell_rise"), slew, cap)
    clear = lookup(reset_table("Q", "clear", "cell_fall"), slew, cap)
    assert delay == pytest.approx(preset, rel=0.01, abs=0.002)
    assert abs(clear - preset) > 0.1 * preset


@pytest.mark.parametrize("change, message", [
    (lambda text: "No paths found.\n", "no path"),
    (lambda text: text.replace("/Q_N (om_dfrbp_1)", "/Q (om_dfrbp_1)"), "rising Q_N"),
    (lambda text: re.sub(r" \^ (\S+/Q_N \(om_dfrbp_1\))", r" v \1", text), "rising Q_N"),
    (lambda text: text.replace("(om_maj3_1)", "(om_inv_1)"), "voter output"),
    (lambda text: re.sub(r".*slack \(.*\n", "", text), "lacks"),
    (lambda text: text.replace("q[0] (out)", "q[1] (out)"), "not reset_b to q"),
    (lambda text: re.sub(r"(\S+)(\s+\S+ \^ \S+/Q_N)", r"x.yz\2", text, count=1), "unparsed point"),
])
def test_block_reset_path_report_that_misses_a_part_fails(change, message):
    with pytest.raises(block.BlockError, match=message):
        block.reset_path(change(RESET_REPORT.read_text()))


# ----------------------------------------------------------------------------
# Verdict of main on a copy of the flow's results
# ----------------------------------------------------------------------------

# the flow's files that omvote.block reads, relative to the project
RESULT_FILES = tuple(str(path) for path in block.flow_files("").values())


@pytest.fixture
def results(tmp_path):
    """A project folder holding copies of the files that omvote.block reads."""
    for name in RESULT_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def change(results, name, old, new, count=-1):
    path = results / name
    text = path.read_text()
    assert old in text, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, count))


def test_main_passes_on_the_results_as_built_and_prints_the_reported_latency(results, capsys):
    text = (results / block.REPORTS / "clock_latency.rpt").read_text()
    least, greatest = re.search(r"^rise -> rise\n(?:.*\n)*?\s+(\S+)\s+(\S+) latency$", text, re.M).groups()
    assert block.main(["--root", str(results)]) == 0
    out, err = capsys.readouterr()
    assert "omvote.block:" not in err
    assert f"| clock insertion delay at slow_3p00V_125C, least and greatest | {least} / {greatest} ns |" in out


def test_main_fails_when_the_clock_tree_holds_no_buffer(results, capsys):
    # the clock tree's buffers keep their cell and lose their step's name
    change(results, f"{block.RESULTS}/6_final.def", "clkbuf_", "ctsbuf_")
    assert block.main(["--root", str(results)]) == 1
    assert "omvote.block: the clock tree holds no om_buf_2" in capsys.readouterr().err


def test_main_fails_when_a_copy_is_lost(results, capsys):
    name = f"{block.RESULTS}/6_final.def"
    text = (results / name).read_text()
    line = re.search(r"^\s*- cnt_reg1_b om_dfrbp_1 .*\n", text, re.M).group(0)
    declared = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1))
    change(results, name, line, "")
    change(results, name, f"COMPONENTS {declared} ;", f"COMPONENTS {declared - 1} ;")
    assert block.main(["--root", str(results)]) == 1
    assert "omvote.block: copy cnt_reg1_b is missing, not om_dfrbp_1" in capsys.readouterr().err


@pytest.mark.parametrize("setup, hold", [(0.046, 0.031), (0.031, 0.046)])
def test_setup_and_hold_skew_are_read_from_their_own_reports(results, capsys, setup, hold):
    for check, value in (("setup", setup), ("hold", hold)):
        (results / block.REPORTS / f"clock_skew_{check}.rpt").write_text(
            SKEW.replace("0.046 setup skew", f"{value:.3f} {check} skew"))
    found = block.figures(results)
    assert (found["setup_skew"], found["hold_skew"]) == (setup, hold)
    assert block.main(["--root", str(results)]) == 0
    assert f"| clock skew at slow_3p00V_125C, setup and hold | {setup:.3f} / {hold:.3f} ns |" in capsys.readouterr().out


def test_main_draws_the_picture_of_the_root_given(results, tmp_path, monkeypatch):
    drawn = []
    monkeypatch.setattr(block, "picture", lambda gds, png: drawn.append((gds, png)))
    (tmp_path / "elsewhere").mkdir()
    monkeypatch.chdir(tmp_path / "elsewhere")
    assert block.main(["--root", str(results), "--picture", "block.png"]) == 0
    assert drawn == [(results / block.RESULTS / "6_final.gds", "block.png")]


def test_a_missing_report_fails_main(results, capsys):
    (results / block.REPORTS / "clock_skew_hold.rpt").unlink()
    assert block.main(["--root", str(results)]) == 1
    assert "no hold skew file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Clock insertion delay against a hand sum of the buffer arcs
# ----------------------------------------------------------------------------

POINT = re.compile(r"^\s+(?:(\S+)\s+)?(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$")


def clock_paths(text):
    """[[point]] of each clock path of a full_clock_expanded report, from clk (in) to a CLK pin."""
    paths, current = [], None
    for line in text.splitlines():
        match = POINT.match(line)
        if not match:
            continue
        cap, slew, delay, time, edge, pin, cell = match.groups()
        point = {"cap": float(cap) if cap else None, "slew": float(slew), "delay": float(delay),
                 "time": float(time), "edge": edge, "pin": pin, "cell": cell}
        if (pin, cell) == ("clk", "in"):
            current = [point]
        elif current is not None:
            current.append(point)
            if pin.endswith("/CLK"):
                paths.append(current)
                current = None
    return paths


def buffer_rise(lookup):
    from liberty.parser import parse_liberty

    library = parse_liberty((ROOT / "build" / "lib" / "omvote_slow_3p00V_125C.lib").read_text())
    cell = [group for group in library.get_groups("cell") if str(group.args[0]) == "om_buf_2"][0]
    output = [group for group in cell.get_groups("pin") if str(group.args[0]) == "X"][0]
    table = output.get_groups("timing")[0].get_groups("cell_rise")[0]
    return lambda slew, cap: lookup(table, slew, cap)


def test_clock_insertion_delay_agrees_with_a_hand_sum_of_the_buffer_arcs(lookup):
    # Each om_buf_2 on the rising clock path is looked up in the slow
    # Liberty at the slew on its A pin and the load on its X pin. The wires
    # add a few ps, so the sum must lie within 3 % of the path's arrival at
    # the register, and that arrival between the least and greatest
    # insertion delay that the latency report gives.
    least, greatest = block.clock_latency((ROOT / block.REPORTS / "clock_latency.rpt").read_text())
    arc = buffer_rise(lookup)
    paths = clock_paths((ROOT / block.REPORTS / "hold_path.rpt").read_text())
    assert paths, "the hold path report holds no expanded clock path"
    for path in paths:
        assert all(point["edge"] == "^" for point in path)
        hand = 0.0
        for before, point in zip(path, path[1:]):
            if point["cell"] == "om_buf_2" and point["pin"].endswith("/X"):
                assert before["pin"] == point["pin"][:-1] + "A"
                hand += arc(before["slew"], point["cap"])
        arrival = path[-1]["time"]
        assert hand == pytest.approx(arrival, rel=0.03)
        assert least - 0.001 <= arrival <= greatest + 0.001
