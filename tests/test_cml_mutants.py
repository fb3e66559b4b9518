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


def copy_project(target):
    """The files that the MCML tests read, in a folder of its own."""
    for folder in ("omvote", "bench", "signoff", "tests/cases", "build/netlist", "build/extracted"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("pyproject.toml", "tests/origin_plugin.py") + TESTS:
        shutil.copy(ROOT / name, target / name)


def run_tests(project, elsewhere):
    """pytest of the copy's MCML tests, started from another folder."""
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "origin_plugin",
                           *[str(project / name) for name in TESTS], "-k", SYNTHETIC],
                          cwd=elsewhere, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PYTHONPATH=str(project / "tests")))


@pytest.fixture
def project(tmp_path):
    copy_project(tmp_path / "project")
    (tmp_path / "elsewhere").mkdir()
    return tmp_path / "project"


def test_unchanged_copy_passes_from_elsewhere(project):
    result = run_tests(project, project.parent / "elsewhere")
    assert result.returncode == 0, result.stdout[-2000:]
    assert f"omvote imported from {(project / 'omvote').resolve()}" in result.stdout.splitlines()


@pytest.mark.parametrize("name, path, old, new", MUTANTS, ids=[m[0] for m in MUTANTS])
def test_mutant_fails_a_test_from_elsewhere(name, path, old, new, project):
    module = project / path
    text = module.read_text()
    assert text.count(old) == 1, f"{name}: the changed text is not in {path} once"
    module.write_text(text.replace(old, new))
    result = run_tests(project, project.parent / "elsewhere")
    assert result.returncode == 1, result.stdout[-2000:]
    assert " failed" in result.stdout.splitlines()[-1]
