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

# test files of the copy, each with the tests that one run takes
SUITES = {
    "bufsize":     ("tests/test_bufsize.py", "not liberty and not tenth"),
    "block":       ("tests/test_block.py", ""),
    "counter":     ("tests/test_counter.py", ""),
    "lef":         ("tests/test_layout.py", "lef_written"),
    "abut":        ("tests/test_abut.py", "too_close_fails_main"),
    "wiring":      ("tests/test_wiring.py", ""),
    "cmlpath":     ("tests/test_cml_path.py", ""),
    "lefread":     ("tests/test_lef_pins.py", "garbled_lef"),
    "abut_no_drc": ("tests/test_abut.py", "not compose_clean and not too_close and not abut_clean"),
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
     'if not found["signoff"][0].startswith("PASS"):', 'if found["signoff"][0].startswith("FAIL"):', "cmlpath"),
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


def run_suite(project, elsewhere, suite):
    """pytest of one suite of the copy, started from another folder."""
    path, selection = SUITES[suite]
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "origin_plugin",
               str(project / path)]
    if selection:
        command += ["-k", selection]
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


@pytest.mark.parametrize("suite", sorted(SUITES))
def test_unchanged_copy_passes_from_elsewhere(suite, original):
    result = run_suite(original, original.parent / "elsewhere", suite)
    assert result.returncode == 0, result.stdout[-2000:]
    assert f"omvote imported from {(original / 'omvote').resolve()}" in result.stdout.splitlines()


def test_every_mutant_names_a_suite_and_every_suite_is_mutated():
    assert {mutant[4] for mutant in MUTANTS} == set(SUITES)
    assert len({mutant[0] for mutant in MUTANTS}) == len(MUTANTS)


@pytest.mark.parametrize("name, path, old, new, suite", MUTANTS, ids=[m[0] for m in MUTANTS])
def test_mutant_fails_a_test_from_elsewhere(name, path, old, new, suite, project):
    target = project / path
    text = target.read_text()
    assert text.count(old) == 1, f"{name}: the changed text is not in {path} once"
    target.write_text(text.replace(old, new))
    result = run_suite(project, project.parent / "elsewhere", suite)
    assert result.returncode == 1, result.stdout[-2000:]
    assert " failed" in result.stdout.splitlines()[-1]
