# ============================================================================
# test_block.py : platform writer and the routed TMR register block
# ============================================================================

import pathlib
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


def test_tap_distance_is_the_derived_pitch():
    assert f"-distance {tp.TAP_PITCH * tp.SITE_WIDTH:.1f}" in platform.tapcell()
    assert "-tapcell_master om_tap -endcap_master om_tap" in platform.tapcell()


def test_platform_holds_the_site_and_every_row_cell(root, tmp_path):
    out = platform.write(tmp_path / "out", root)
    merged = (out / "omvote.lef").read_text()
    assert "SITE OmSite" in merged and merged.count("MACRO ") == len(platform.ROW_CELLS)
    assert sorted(path.name for path in (out / "lib").iterdir()) == \
        sorted(f"omvote_row_{corner}.lib" for corner in platform.CORNERS)


def test_a_pin_five_nanometres_off_every_track_is_refused(root, tmp_path):
    path = root / "build" / "lef" / "om_inv_1.lef"
    text = path.read_text()
    # pin A of om_inv_1 holds the crossing (0.48, 1.68); move its left edge onto it, then 5 nm past
    assert "RECT 0.300 1.510 0.600 1.850 ;" in text
    path.write_text(text.replace("RECT 0.300 1.510 0.600 1.850 ;", "RECT 0.485 1.510 0.600 1.850 ;"))
    with pytest.raises(platform.PlatformError, match="om_inv_1/A"):
        platform.write(tmp_path / "out", root)


def test_a_missing_lef_fails(root, tmp_path):
    (root / "build" / "lef" / "om_maj3_1.lef").unlink()
    with pytest.raises(platform.PlatformError, match="no LEF of om_maj3_1"):
        platform.write(tmp_path / "out", root)


def test_a_missing_liberty_fails(root, tmp_path):
    (root / "build" / "lib" / "omvote_row_slow_3p00V_125C.lib").unlink()
    with pytest.raises(platform.PlatformError, match="no Liberty of slow_3p00V_125C"):
        platform.write(tmp_path / "out", root)
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

def test_final_netlist_uses_every_row_cell_twelve_flip_flops_and_four_voters():
    counts = block.components((ROOT / block.RESULTS / "6_final.def").read_text())
    assert block.check_cells(counts) == []
    assert counts["om_dfrbp_1"] == 12 and counts["om_maj3_1"] == 4
    assert all(counts.get(cell, 0) >= 1 for cell in block.ROW_CELLS)


def test_cell_check_names_a_missing_cell_and_a_wrong_count():
    counts = {"om_tap": 2, "om_fill_1": 5, "om_inv_1": 4, "om_maj3_1": 3, "om_dfrbp_1": 12}
    assert block.check_cells(counts) == ["3 of om_maj3_1, not 4"]
    del counts["om_fill_1"]
    assert "no om_fill_1 in the block" in block.check_cells(counts)


def test_a_def_whose_components_disagree_with_their_count_fails():
    text = "COMPONENTS 3 ;\n - a om_tap + PLACED ( 0 0 ) N ;\n - b om_inv_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n"
    with pytest.raises(block.BlockError, match="declares 3"):
        block.components(text)
    with pytest.raises(block.BlockError, match="no COMPONENTS"):
        block.components("DESIGN x ;\n")
