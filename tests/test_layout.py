# ============================================================================
# test_layout.py : layout generator runs and their faults
# ============================================================================

import os
import pathlib
import subprocess

import klayout.db as db
import pytest

from omvote import lef
from omvote import template as tp
from omvote.draw import RowCell

ROOT = pathlib.Path(__file__).resolve().parent.parent
PINS = {"om_tap": {"VDD", "VSS"}, "om_fill_1": {"VDD", "VSS"}, "om_inv_1": {"A", "Y", "VDD", "VSS"}}


def generate(cell, out=None):
    env = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PYTHONPATH=str(ROOT),
               KLAYOUT_PATH=str(pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")))
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / f"{cell}.py")]
    if out:
        command += ["-rd", f"out={out}"]
    return subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("cell", sorted(PINS))
def test_generator_draws_cell_with_its_pins(cell, tmp_path):
    gds = tmp_path / f"{cell}.gds"
    result = generate(cell, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    assert [c.name for c in layout.top_cells()] == [cell]
    texts = layout.find_layer(*tp.LAYERS["Metal1.text"])
    labels = {s.text_string for s in layout.top_cell().shapes(texts).each() if s.is_text()}
    assert labels == PINS[cell]


@pytest.mark.parametrize("cell", sorted(PINS))
def test_committed_lef_size_is_the_boundary(cell):
    width, height, _ = lef.read_macros((ROOT / "lef" / f"{cell}.lef").read_text())[cell]
    assert height == pytest.approx(tp.HEIGHT)
    assert width == pytest.approx(round(width / tp.SITE_WIDTH) * tp.SITE_WIDTH)


def test_generator_without_output_fails():
    result = generate("om_fill_1")
    assert result.returncode != 0
    assert "out" in result.stdout + result.stderr


def test_pcell_outside_the_kit_fails():
    # plain klayout.db has no SG13_dev library registered
    with pytest.raises(RuntimeError, match="SG13_dev"):
        RowCell("om_probe", 1).mos("nmosHV", 0.2, 0.34, 0.6)


def test_empty_box_fails():
    with pytest.raises(ValueError, match="empty"):
        RowCell("om_probe", 1).rect("Metal1", 0.5, 0.0, 0.5, 1.0)
