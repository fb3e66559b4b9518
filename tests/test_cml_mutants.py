# ============================================================================
# test_cml_mutants.py : the MCML checks' tests against changed checks
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
FIGURES = "omvote/cml/figures.py"
ENTRY   = "omvote/cml/__main__.py"

# tests of tests/test_cml.py and tests/test_cml_bdd.py that start no simulation
SYNTHETIC = ("not dc_least and not configured_low and not stage_low and not half_width "
             "and not hand_product and not models and not dc_runs and not shared_node "
             "and not exchange_y and not mirror_against and not second_measure")
TESTS     = ("tests/test_cml.py", "tests/test_cml_bdd.py")

# Deliberate test bugs, each applied to a copy of one file of omvote/cml only:
# (name, file, text of the file, its replacement).
MUTANTS = [
    ("replica_limit_60",     FIGURES, "REPLICA_LIMIT_PCT = 20.0", "REPLICA_LIMIT_PCT = 60.0"),
    ("replica_limit_2",      FIGURES, "REPLICA_LIMIT_PCT = 20.0", "REPLICA_LIMIT_PCT = 2.0"),
    ("least_takes_first",    FIGURES, "    return min(values)\n", "    return values[0]\n"),
    ("least_takes_last",     FIGURES, "    return min(values)\n", "    return values[-1]\n"),
    ("worst_takes_first",    FIGURES, "    return max(values, key=abs)\n", "    return values[0]\n"),
    ("worst_takes_last",     FIGURES, "    return max(values, key=abs)\n", "    return values[-1]\n"),
    ("swing_takes_first",    FIGURES, "    return min(pattern, key=lambda p: p.swing_v)\n", "    return pattern[0]\n"),
    ("swing_takes_last",     FIGURES, "    return min(pattern, key=lambda p: p.swing_v)\n", "    return pattern[-1]\n"),
    ("tail_without_abs",     FIGURES, "abs(greatest_magnitude(p.tail_error_pct for p in found))",
                                      "max(p.tail_error_pct for p in found)"),
    ("post_without_deck_check", ENTRY, "        check_deck(text)\n", "        pass\n"),
    ("post_without_kind_cell", ENTRY, "    if KINDS[kind] not in deck_cells(text.splitlines()[1:]):\n",
                                      "    if False:\n"),
    ("greatest_takes_first", FIGURES, "    return max(values)\n", "    return values[0]\n"),
    ("greatest_takes_last",  FIGURES, "    return max(values)\n", "    return values[-1]\n"),
    ("mirror_without_abs",   FIGURES, "abs(greatest_magnitude(errors.values()))", "max(errors.values())"),
    ("stated_swing_of_y",    FIGURES, "stated = STATED_SWING_BDD_V[corner][output]",
                                      'stated = STATED_SWING_BDD_V[corner]["y"]'),
    ("exchange_same_output", FIGURES, 'delay(figures, f"{copy}_{other}", "yn", edge)',
                                      'delay(figures, f"{copy}_{other}", "y", edge)'),
]

CML_FILE, BDD_FILE = TESTS


def named(path, *tests):
    return [f"{path}::{test}" for test in tests]


# tests that each mutant must fail, the only ones its run takes
LEAST = named(CML_FILE, "test_just_past_95_is_a_miss", "test_least_pattern_in_either_order",
              "test_collapsed_tail_is_a_miss", "test_least_pattern_vsr_at_either_end",
              "test_least_upset_vsr_at_either_end", "test_post_prints_figures") + \
        named(BDD_FILE, "test_least_high_level_of_y_in_either_place", "test_least_high_level_of_y_n_in_either_place",
              "test_upset_just_past_95", "test_least_upset_in_either_order",
              "test_least_transient_swing_in_either_place")
WORST = named(CML_FILE, "test_collapsed_tail_is_a_miss", "test_worst_tail_at_either_end",
              "test_worst_replica_at_either_end", "test_worst_supply_current_at_either_end") + \
        named(BDD_FILE, "test_mirror_error_farthest_in_either_order", "test_mirror_error_just_past_5_percent",
              "test_vbn_step_farthest_in_either_direction")
GREATEST = named(BDD_FILE, "test_greatest_low_level_of_y_in_either_place", "test_worst_delay_in_either_place",
                 "test_spread_over_backgrounds_in_either_order")
MUST_FAIL = {
    "replica_limit_60":        named(CML_FILE, "test_replica_just_past_the_limit_fails"),
    "replica_limit_2":         named(CML_FILE, "test_replica_just_inside_the_limit_passes"),
    "least_takes_first":       LEAST + named(CML_FILE, "test_wrong_function_reads_low"),
    "least_takes_last":        LEAST,
    "worst_takes_first":       WORST,
    "worst_takes_last":        WORST,
    "swing_takes_first":       named(CML_FILE, "test_least_swing_at_either_end"),
    "swing_takes_last":        named(CML_FILE, "test_least_swing_of_the_patterns", "test_least_swing_at_either_end"),
    "tail_without_abs":        named(CML_FILE, "test_collapsed_tail_is_a_miss", "test_worst_tail_at_either_end"),
    "post_without_deck_check": named(CML_FILE, "test_post_refuses_a_deck_that_holds_an_input"),
    "post_without_kind_cell":  named(BDD_FILE, "test_post_of_dc_bdd_on_an_eds_deck_fails",
                                     "test_post_of_dc_bias_without_the_bias_cell_fails"),
    "greatest_takes_first":    GREATEST + named(BDD_FILE, "test_swing_just_past_5_percent_of_its_own_stated_swing"),
    "greatest_takes_last":     GREATEST + named(BDD_FILE, "test_unexchanged_delay_gives_exchange_error"),
    "mirror_without_abs":      named(BDD_FILE, "test_mirror_error_farthest_in_either_order"),
    "stated_swing_of_y":       named(BDD_FILE, "test_swing_just_past_5_percent_of_its_own_stated_swing"),
    "exchange_same_output":    named(BDD_FILE, "test_exchanged_backgrounds_give_no_exchange_error",
                                     "test_unexchanged_delay_gives_exchange_error"),
}
# tests that the unchanged copy runs
EVERY = sorted({test for tests in MUST_FAIL.values() for test in tests})


def copy_project(target):
    """The files that the MCML tests read, in a folder of its own."""
    for folder in ("omvote", "bench", "signoff", "tests/cases", "build/netlist", "build/extracted"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("pyproject.toml", "tests/origin_plugin.py") + TESTS:
        shutil.copy(ROOT / name, target / name)


def run_tests(project, elsewhere, tests):
    """pytest of the named MCML tests of the copy, started from another folder."""
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "origin_plugin",
                           *[str(project / name) for name in tests], "-k", SYNTHETIC],
                          cwd=elsewhere, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PYTHONPATH=str(project / "tests")))


@pytest.fixture
def project(tmp_path):
    copy_project(tmp_path / "project")
    (tmp_path / "elsewhere").mkdir()
    return tmp_path / "project"


def test_unchanged_copy_passes_from_elsewhere(project):
    result = run_tests(project, project.parent / "elsewhere", EVERY)
    assert result.returncode == 0, result.stdout[-2000:]
    assert f"omvote imported from {(project / 'omvote').resolve()}" in result.stdout.splitlines()


def test_every_mutant_names_the_tests_it_must_fail():
    assert set(MUST_FAIL) == {mutant[0] for mutant in MUTANTS}
    assert all(test.split("::")[0] in TESTS for test in EVERY)


@pytest.mark.parametrize("name, path, old, new", MUTANTS, ids=[m[0] for m in MUTANTS])
def test_mutant_fails_a_test_from_elsewhere(name, path, old, new, project):
    module = project / path
    text = module.read_text()
    assert text.count(old) == 1, f"{name}: the changed text is not in {path} once"
    module.write_text(text.replace(old, new))
    result = run_tests(project, project.parent / "elsewhere", MUST_FAIL[name])
    assert result.returncode == 1, result.stdout[-2000:]
    assert " failed" in result.stdout.splitlines()[-1]
