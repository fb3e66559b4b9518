# ============================================================================
# test_block_mutants.py : block, buffer, counter and LEF tests against changed code
# ============================================================================

import os
import pathlib
import shutil
import signal
import subprocess
import sys

import pytest

from omvote import block, cmlpath

ROOT = pathlib.Path(__file__).resolve().parent.parent

# test file of the copy of each suite
SUITES = {
    "bufsize":     "tests/test_bufsize.py",
    "block":       "tests/test_block.py",
    "counter":     "tests/test_counter.py",
    "lef":         "tests/test_layout.py",
    "abut":        "tests/test_abut.py",
    "wiring":      "tests/test_wiring.py",
    "cmlpath":     "tests/test_cml_path.py",
    "lefread":     "tests/test_lef_pins.py",
    "abut_no_drc": "tests/test_abut.py",
}

# Deliberate test bugs, each applied to a copy of the repository only:
# (name, file, its text, the replacement, suite that must fail).
MUTANTS = [
    ("rank_by_fall", "omvote/bufsize.py",
     "key=lambda name: mean(delays[name]))", 'key=lambda name: delays[name]["fall"])', "bufsize"),
    ("rank_by_rise", "omvote/bufsize.py",
     "key=lambda name: mean(delays[name]))", 'key=lambda name: delays[name]["rise"])', "bufsize"),
    ("rank_by_larger_edge", "omvote/bufsize.py",
     "key=lambda name: mean(delays[name]))", "key=lambda name: max(delays[name].values()))", "bufsize"),
    ("mean_is_the_sum", "omvote/bufsize.py",
     '    return (delays["fall"] + delays["rise"]) / 2\n', '    return delays["fall"] + delays["rise"]\n', "bufsize"),
    ("first_stage_widths_unread", "omvote/bufsize.py",
     "        if abs(wn - want[0]) > WIDTH_TOL or abs(wp - want[1]) > WIDTH_TOL:\n", "        if False:\n",
     "bufsize"),
    ("deck_n325_simulates_n450", "bench/buf_size.sp",
     "xs_n325 a_n325 m_n325 vdd 0 stage wn=0.65 wp=2.21", "xs_n325 a_n325 m_n325 vdd 0 stage wn=0.9 wp=3.06",
     "bufsize"),
    ("bufsize_main_passes_all", "omvote/bufsize.py", "    return 1 if found else 0\n", "    return 0\n", "bufsize"),
    ("no_clock_tree_fault", "omvote/block.py",
     '        if not found["buffers"].get("clock tree synthesis"):\n'
     '            faults.append(f"the clock tree holds no {BUFFER[0]}")\n', "", "block"),
    ("no_copy_fault", "omvote/block.py",
     '        faults = check_cells(found["counts"]) + found["copies"]\n',
     '        faults = check_cells(found["counts"])\n', "block"),
    ("skew_reports_exchanged", "omvote/block.py",
     '"setup_skew": clock_skew(paths["setup skew"].read_text(), "setup"),\n'
     '        "hold_skew": clock_skew(paths["hold skew"].read_text(), "hold"),',
     '"setup_skew": clock_skew(paths["hold skew"].read_text(), "hold"),\n'
     '        "hold_skew": clock_skew(paths["setup skew"].read_text(), "setup"),', "block"),
    ("latency_doubled_when_read", "omvote/block.py",
     "                return float(words[0]), float(words[1])\n",
     "                return 2 * float(words[0]), 2 * float(words[1])\n", "block"),
    ("latency_doubled_when_printed", "omvote/block.py",
     "{found['latency'][1]:.3f} ns |", "{2 * found['latency'][1]:.3f} ns |", "block"),
    ("vote1_reads_copy_a_twice", "rtl/om_tmr_cnt4.v",
     ".B(copy_b[1]), .C(copy_c[1]), .Y(q[1])", ".B(copy_a[1]), .C(copy_c[1]), .Y(q[1])", "counter"),
    ("reg2_c_takes_sum_1", "rtl/om_tmr_cnt4.v", "reg2_c (.D(sum[2])", "reg2_c (.D(sum[1])", "counter"),
    ("reg0_b_reset_tied_high", "rtl/om_tmr_cnt4.v",
     "reg0_b (.D(sum[0]), .CLK(clk), .RESET_B(reset_b)", "reg0_b (.D(sum[0]), .CLK(clk), .RESET_B(1'b1)",
     "counter"),
    ("voter_block_written_as_core", "omvote/lef.py",
     '"om_cmlmaj3_eds": "BLOCK"', '"om_cmlmaj3_eds": "CORE"', "lef"),
    ("blocks_given_a_site", "omvote/lef.py",
     "    if not block:\n        lines.append(f\"  SITE", "    if True:\n        lines.append(f\"  SITE", "lef"),
    ("blocks_given_abutment", "omvote/lef.py",
     "if port in SUPPLIES and not block:", "if port in SUPPLIES:", "lef"),
    ("abut_drc_without_metal", "omvote/abut.py", '"--no_density", f"--density_thr',
     '"--no_density", "--no_beol", f"--density_thr', "abut"),
    ("abut_main_passes_all", "omvote/abut.py", "    return 1 if found else 0\n", "    return 0\n", "abut"),
    ("wiring_counts_a_second_definition", "omvote/wiring.py",
     "            if inside and seen:\n", "            if False:\n", "wiring"),

    # verdict of the routed voting path
    ("path_faults_without_nets", "omvote/cmlpath.py",
     'faults = found["grid"] + found["via_faults"] + found["nets"]', 'faults = found["grid"] + found["via_faults"]',
     "cmlpath"),
    ("path_faults_without_grid", "omvote/cmlpath.py",
     'faults = found["grid"] + found["via_faults"] + found["nets"]', 'faults = found["via_faults"] + found["nets"]',
     "cmlpath"),
    ("path_main_passes_all", "omvote/cmlpath.py", "    return 1 if faults else 0\n", "    return 0\n", "cmlpath"),
    ("path_routed_only_fail_counts", "omvote/cmlpath.py",
     'and not found["signoff"][0].startswith("PASS"):', 'and found["signoff"][0].startswith("FAIL"):', "cmlpath"),
    ("path_routed_runs_on", "omvote/cmlpath.py",
     '        if not line.startswith(" "):\n            break\n',
     '        if not line.startswith(" "):\n            continue\n', "cmlpath"),
    ("path_open_rtl_pin_unnamed", "omvote/cmlpath.py",
     '            if net is None:\n                raise PathError(f"the RTL leaves {name}/{pin} open")\n', "",
     "cmlpath"),

    # platform writer
    ("platform_without_strap_faults", "omvote/platform.py", "    faults = strap_faults(blocks)\n",
     "    faults = []\n", "block"),
    ("platform_tracks_without_metal5", "omvote/platform.py",
     'LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")',
     'LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4")', "block"),

    # LEF reader
    ("lef_macro_inside_a_macro", "omvote/lef.py", "if macro is not None or len(words) != 2:",
     "if len(words) != 2:", "lefread"),
    ("lef_macro_twice", "omvote/lef.py",
     '                if words[1] in macros:\n'
     '                    raise LefError(f"line {number}: macro {words[1]} is defined twice")\n', "", "lefread"),
    ("lef_size_zero", "omvote/lef.py",
     "                    if not (macro.width > 0 and macro.height > 0):\n                        raise garbled\n", "",
     "lefread"),
    ("lef_pin_ended_by_any_name", "omvote/lef.py", "and pin is not None and words[1] == pin:",
     "and pin is not None:", "lefread"),

    # routed counter block
    ("reset_q_n_either_edge", "omvote/block.py",
     'point["pin"].endswith("/Q_N") and point["edge"] == "rise"', 'point["pin"].endswith("/Q_N")', "block"),
    ("picture_of_the_folder", "omvote/block.py",
     'picture(pathlib.Path(args.root) / RESULTS / "6_final.gds", args.picture)',
     'picture(pathlib.Path(RESULTS) / "6_final.gds", args.picture)', "block"),

    # buffer sizing
    ("zero_delay_taken", "omvote/bufsize.py", "            if value <= 0:\n", "            if value < 0:\n",
     "bufsize"),
    ("width_tol_doubled", "omvote/bufsize.py", "WIDTH_TOL  = 0.0025", "WIDTH_TOL  = 0.005", "bufsize"),
    ("output_pmos_unread", "omvote/bufsize.py",
     "if abs(wn - sizing.BUF_WN2) > WIDTH_TOL or abs(wp - sizing.BUF_WP2) > WIDTH_TOL:",
     "if abs(wn - sizing.BUF_WN2) > WIDTH_TOL:", "bufsize"),

    # abutment check
    ("abut_kills_only_the_runner", "omvote/abut.py", "        os.killpg(process.pid, signal.SIGKILL)\n",
     "        process.kill()\n", "abut_no_drc"),
    ("abut_first_of_two_reports", "omvote/abut.py", "    if len(reports) != 1:\n", "    if not reports:\n",
     "abut_no_drc"),
    ("abut_any_database_unit", "omvote/abut.py",
     '        if abs(source.dbu - DBU) > 1e-12:\n'
     '            raise AbutError(f"{path} has a database unit of {source.dbu} um, not {DBU}")\n', "", "abut_no_drc"),
    ("abut_boundary_anywhere", "omvote/abut.py",
     '        if box.left != 0 or box.bottom != 0:\n'
     '            raise AbutError(f"{cell} has its prBoundary at {um(box.left)}, {um(box.bottom)} um, '
     'not at the origin")\n', "", "abut_no_drc"),
    ("abut_crowd_limit_included", "omvote/abut.py", "len(set(places)) > CROWD:", "len(set(places)) >= CROWD:",
     "abut_no_drc"),
]

# Tests of its suite's file that each mutant must fail, and the only ones
# its run takes; the unchanged copy runs all of a suite's. abut_drc_without_metal
# and abut_main_passes_all also fail the kit's DRC of a voter too close to a
# stage, but stand-in runners catch them in a second, where that DRC takes
# half a minute.
MUST_FAIL = {
    "rank_by_fall":                      ("test_least_ranks_by_the_mean_where_the_edges_disagree",
                                          "test_main_fails_when_the_drawn_stage_is_not_the_least"),
    "rank_by_rise":                      ("test_least_ranks_by_the_mean_where_the_edges_disagree",
                                          "test_main_passes_when_the_drawn_stage_is_least_and_prints_its_mean"),
    "rank_by_larger_edge":               ("test_least_ranks_by_the_mean_where_the_edges_disagree",
                                          "test_main_fails_when_the_drawn_stage_is_not_the_least"),
    "mean_is_the_sum":                   ("test_mean_is_half_the_sum_of_the_two_edges",
                                          "test_main_passes_when_the_drawn_stage_is_least_and_prints_its_mean"),
    "first_stage_widths_unread":         ("test_a_chain_whose_widths_disagree_with_its_name_is_refused",),
    "deck_n325_simulates_n450":          ("test_committed_deck_names_eight_candidates_with_the_drawn_one_among_them",),
    "bufsize_main_passes_all":           ("test_main_fails_when_the_drawn_stage_is_not_the_least",),
    "no_clock_tree_fault":               ("test_main_fails_when_the_clock_tree_holds_no_buffer",),
    "no_copy_fault":                     ("test_main_fails_when_a_copy_is_lost",),
    "skew_reports_exchanged":            ("test_setup_and_hold_skew_are_read_from_their_own_reports",),
    "latency_doubled_when_read":         ("test_clock_latency_is_read_from_the_rise_section",
                                          "test_main_passes_on_the_results_as_built_and_prints_the_reported_latency",
                                          "test_clock_insertion_delay_agrees_with_a_hand_sum_of_the_buffer_arcs"),
    "latency_doubled_when_printed":      ("test_main_passes_on_the_results_as_built_and_prints_the_reported_latency",),
    "vote1_reads_copy_a_twice":          ("test_every_voter_reads_three_copies_and_every_copy_its_own_bit",
                                          "test_structure_check_names_a_changed_connection"),
    "reg2_c_takes_sum_1":                ("test_every_voter_reads_three_copies_and_every_copy_its_own_bit",
                                          "test_structure_check_names_a_changed_connection"),
    "reg0_b_reset_tied_high":            ("test_every_voter_reads_three_copies_and_every_copy_its_own_bit",
                                          "test_structure_check_names_a_changed_connection"),
    "voter_block_written_as_core":       ("test_block_lef_written_now_is_a_block_and_equals_the_committed_one",),
    "blocks_given_a_site":               ("test_block_lef_written_now_is_a_block_and_equals_the_committed_one",),
    "blocks_given_abutment":             ("test_block_lef_written_now_is_a_block_and_equals_the_committed_one",),
    "abut_drc_without_metal":            ("test_runner_is_given_every_deck_but_density",),
    "abut_main_passes_all":              ("test_marker_named_by_its_composition",),
    "wiring_counts_a_second_definition": ("test_a_second_definition_or_a_nested_subcircuit_is_refused",),
    "path_faults_without_nets":          ("test_faults_of_names_the_grid_via_and_net_faults",),
    "path_faults_without_grid":          ("test_faults_of_names_the_grid_via_and_net_faults",
                                          "test_main_fails_on_a_block_that_is_not_fixed"),
    "path_main_passes_all":              ("test_main_fails_on_a_block_that_is_not_fixed",),
    "path_routed_only_fail_counts":      ("test_a_routed_check_that_did_not_pass_is_a_fault",),
    "path_routed_runs_on":               ("test_signoff_routed_stops_at_the_next_check",),
    "path_open_rtl_pin_unnamed":         ("test_an_rtl_that_leaves_a_current_mode_pin_open_is_refused",),
    "platform_without_strap_faults":     ("test_a_block_that_a_metal4_strap_misses_is_refused",),
    "platform_tracks_without_metal5":    ("test_tracks_are_made_on_metal1_to_the_highest_routing_layer",),
    "lef_macro_inside_a_macro":          ("test_garbled_lef_is_refused",),
    "lef_macro_twice":                   ("test_garbled_lef_is_refused",),
    "lef_size_zero":                     ("test_garbled_lef_is_refused",),
    "lef_pin_ended_by_any_name":         ("test_garbled_lef_is_refused",),
    "reset_q_n_either_edge":             ("test_block_reset_path_report_that_misses_a_part_fails",),
    "picture_of_the_folder":             ("test_main_draws_the_picture_of_the_root_given",),
    "zero_delay_taken":                  ("test_a_delay_of_zero_is_refused",),
    "width_tol_doubled":                 ("test_a_chain_whose_widths_disagree_with_its_name_is_refused",),
    "output_pmos_unread":                ("test_a_chain_whose_widths_disagree_with_its_name_is_refused",),
    "abut_kills_only_the_runner":        ("test_runner_past_its_time_out_is_killed_whole_and_fails",),
    "abut_first_of_two_reports":         ("test_runner_that_leaves_two_full_reports_refused",),
    "abut_any_database_unit":            ("test_cell_at_another_database_unit_refused_by_its_unit",),
    "abut_boundary_anywhere":            ("test_prboundary_off_the_origin_refused",),
    "abut_crowd_limit_included":         ("test_marker_of_a_cell_named_by_its_place_or_by_its_cell",),
}

# tests of each suite that the unchanged copy runs
SUITE_TESTS = {suite: tuple(sorted({test for mutant in MUTANTS if mutant[4] == suite
                                     for test in MUST_FAIL[mutant[0]]}))
               for suite in SUITES}

# a test of a copy that waits up to 20 s for a runner's child that a mutant leaves alive
LONG = {"test_runner_past_its_time_out_is_killed_whole_and_fails"}

# the built files that the suites read, and those of the routed block
BUILT = ("gds", "lef", "lib", "netlist", "extracted")
BLOCK_FILES = tuple(str(path) for path in block.flow_files("").values()) + (f"{block.REPORTS}/hold_path.rpt",)
PATH_FILES  = tuple(str(path) for path in cmlpath.paths("").values() if path.parts[0] == "build")


def copy_project(target):
    """The sources, committed views and built files that the suites read."""
    for folder in ("omvote", "bench", "rtl", "lef", "lib", "verilog", "tests", "signoff", "layout", "xschem"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for folder in BUILT:
        shutil.copytree(ROOT / "build" / folder, target / "build" / folder)
    for name in BLOCK_FILES + PATH_FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target / name)
    shutil.copy(ROOT / "pyproject.toml", target / "pyproject.toml")


def run_suite(project, elsewhere, suite, tests):
    """pytest of the named tests of one suite of the copy, started from another folder."""
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "origin_plugin"]
    command += [f"{project / SUITES[suite]}::{test}" for test in tests]
    # the abutment suite starts the kit's DRC, which starts klayout, so the
    # run has a process group of its own and is killed whole past its limit
    process = subprocess.Popen(command, cwd=elsewhere, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True, env=dict(os.environ, PYTHONPATH=str(project / "tests")))
    try:
        stdout, stderr = process.communicate(timeout=900)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail(f"the {suite} suite of the copy did not finish within 900 s")
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


@pytest.fixture(scope="module")
def original(tmp_path_factory):
    """One unchanged copy of the repository, which no test changes."""
    folder = tmp_path_factory.mktemp("original")
    copy_project(folder / "project")
    (folder / "elsewhere").mkdir()
    return folder / "project"


@pytest.fixture
def project(original, tmp_path):
    shutil.copytree(original, tmp_path / "project", symlinks=True)
    (tmp_path / "elsewhere").mkdir()
    return tmp_path / "project"


def marks(tests):
    """The long mark for a run of a copy that takes a long test."""
    return pytest.mark.long if LONG & set(tests) else ()


@pytest.mark.parametrize("suite", [pytest.param(suite, marks=marks(SUITE_TESTS[suite])) for suite in sorted(SUITES)])
def test_unchanged_copy_passes_from_elsewhere(suite, original):
    result = run_suite(original, original.parent / "elsewhere", suite, SUITE_TESTS[suite])
    assert result.returncode == 0, result.stdout[-2000:]
    assert f"omvote imported from {(original / 'omvote').resolve()}" in result.stdout.splitlines()


def test_every_mutant_names_a_suite_and_every_suite_is_mutated():
    assert {mutant[4] for mutant in MUTANTS} == set(SUITES)
    assert len({mutant[0] for mutant in MUTANTS}) == len(MUTANTS)
    assert set(MUST_FAIL) == {mutant[0] for mutant in MUTANTS}
    assert all(MUST_FAIL[name] for name in MUST_FAIL)


@pytest.mark.parametrize("name, path, old, new, suite",
                         [pytest.param(*mutant, marks=marks(MUST_FAIL[mutant[0]]), id=mutant[0])
                          for mutant in MUTANTS])
def test_mutant_fails_a_test_from_elsewhere(name, path, old, new, suite, project):
    target = project / path
    text = target.read_text()
    assert text.count(old) == 1, f"{name}: the changed text is not in {path} once"
    target.write_text(text.replace(old, new))
    result = run_suite(project, project.parent / "elsewhere", suite, MUST_FAIL[name])
    assert result.returncode == 1, result.stdout[-2000:]
    assert " failed" in result.stdout.splitlines()[-1]
