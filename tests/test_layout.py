# ============================================================================
# test_layout.py : layout generator runs and their faults
# ============================================================================

import os
import pathlib
import subprocess
import tempfile

import klayout.db as db
import pytest

from omvote import cmldraw, lef
from omvote import template as tp
from omvote.draw import RowCell, own_temp_folder

ROOT = pathlib.Path(__file__).resolve().parent.parent
PINS = {"om_tap": {"VDD", "VSS"}, "om_fill_1": {"VDD", "VSS"}, "om_inv_1": {"A", "Y", "VDD", "VSS"},
        "om_maj3_1": {"A", "B", "C", "Y", "VDD", "VSS"},
        "om_dfrbp_1": {"D", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS"},
        "om_buf_2": {"A", "X", "VDD", "VSS"}, "om_tiehi": {"L_HI", "VDD", "VSS"},
        "om_tielo": {"L_LO", "VDD", "VSS"}}


@pytest.fixture
def own_tmp(tmp_path, monkeypatch):
    """This process's temporary folder made its own, as a generator needs."""
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    return tmp_path


def start(cell, out=None, tmpdir=None):
    """A generator run in its own process; tmpdir None leaves TMPDIR unset."""
    env = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PYTHONPATH=str(ROOT),
               KLAYOUT_PATH=str(pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")))
    env.pop("TMPDIR", None)
    if tmpdir is not None:
        env["TMPDIR"] = str(tmpdir)
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / f"{cell}.py")]
    if out:
        command += ["-rd", f"out={out}"]
    return subprocess.Popen(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def generate(cell, run_dir, out=None):
    """One generator run with a TMPDIR of its own under run_dir."""
    tmpdir = run_dir / f"tmp_{cell}"
    tmpdir.mkdir(parents=True, exist_ok=True)
    process = start(cell, out, tmpdir)
    output, _ = process.communicate(timeout=300)
    return process.returncode, output


def drawn(cell, tmp_path):
    """The generator's layout of one cell and the Metal1 labels of its top cell."""
    gds = tmp_path / f"{cell}.gds"
    code, output = generate(cell, tmp_path, gds)
    assert code == 0, output
    layout = db.Layout()
    layout.read(str(gds))
    assert [c.name for c in layout.top_cells()] == [cell]
    texts = layout.find_layer(*tp.LAYERS["Metal1.text"])
    return layout, {s.text_string for s in layout.top_cell().shapes(texts).each() if s.is_text()}


@pytest.mark.parametrize("cell", sorted(PINS))
def test_generator_draws_cell_with_its_pins(cell, tmp_path):
    _, labels = drawn(cell, tmp_path)
    assert labels == PINS[cell]


@pytest.mark.parametrize("cell", sorted(PINS))
def test_committed_lef_size_is_the_boundary(cell):
    width, height, _ = lef.read_macros((ROOT / "lef" / f"{cell}.lef").read_text())[cell]
    assert height == pytest.approx(tp.HEIGHT)
    assert width == pytest.approx(round(width / tp.SITE_WIDTH) * tp.SITE_WIDTH)


def test_generator_without_output_fails(tmp_path):
    code, output = generate("om_fill_1", tmp_path)
    assert code != 0
    assert "out" in output


# ----------------------------------------------------------------------------
# Temporary folder of each klayout process
# ----------------------------------------------------------------------------

# The three generators refused below still load the kit's PCell library,
# which writes and deletes its fixed file in the shared /tmp, so under
# xdist they run one after another on one worker.

@pytest.mark.xdist_group("shared_temporary_folder")
def test_generator_with_missing_tmpdir_fails(tmp_path):
    process = start("om_fill_1", tmp_path / "om_fill_1.gds", tmp_path / "absent")
    output, _ = process.communicate(timeout=300)
    assert process.returncode != 0
    assert "does not exist" in output and "TMPDIR" in output
    assert not (tmp_path / "om_fill_1.gds").exists()


@pytest.mark.xdist_group("shared_temporary_folder")
def test_generator_with_unset_tmpdir_fails(tmp_path):
    process = start("om_fill_1", tmp_path / "om_fill_1.gds", None)
    output, _ = process.communicate(timeout=300)
    assert process.returncode != 0
    assert "TMPDIR is not set" in output
    assert not (tmp_path / "om_fill_1.gds").exists()


@pytest.mark.xdist_group("shared_temporary_folder")
def test_generator_with_shared_tmpdir_fails(tmp_path):
    process = start("om_fill_1", tmp_path / "om_fill_1.gds", "/tmp")
    output, _ = process.communicate(timeout=300)
    assert process.returncode != 0
    assert "shared folder" in output


def test_own_temp_folder_accepts_its_own(own_tmp):
    assert own_temp_folder("om_probe") == os.path.realpath(own_tmp)


def test_own_temp_folder_refuses_a_fallback(tmp_path, monkeypatch):
    # TMPDIR names a folder but tempfile resolved another one
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    other = tmp_path / "other"
    other.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(other))
    with pytest.raises(RuntimeError, match="not TMPDIR"):
        own_temp_folder("om_probe")


@pytest.mark.long
@pytest.mark.parametrize("round_number", [1, 2])
def test_eight_generators_at_once_each_write_their_layout(tmp_path, round_number):
    cells = ["om_tap", "om_fill_1", "om_inv_1"] * 3
    runs = []
    for index, cell in enumerate(cells[:8]):
        folder = tmp_path / f"run{index}"
        (folder / "tmp").mkdir(parents=True)
        runs.append((cell, folder / f"{cell}.gds", start(cell, folder / f"{cell}.gds", folder / "tmp")))
    faults = []
    for cell, gds, process in runs:
        output, _ = process.communicate(timeout=300)
        if process.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
            faults.append(f"{gds.parent.name} {cell}: exit {process.returncode}\n{output}")
    assert not faults, "\n".join(faults)


def test_pcell_outside_the_kit_fails(own_tmp):
    # plain klayout.db has no SG13_dev library registered
    with pytest.raises(RuntimeError, match="SG13_dev"):
        RowCell("om_probe", 1).mos("nmosHV", 0.2, 0.34, 0.6)


def test_empty_box_fails(own_tmp):
    with pytest.raises(ValueError, match="empty"):
        RowCell("om_probe", 1).rect("Metal1", 0.5, 0.0, 0.5, 1.0)


def test_flip_flop_lef_covers_its_metal2_as_obstruction():
    text = (ROOT / "lef" / "om_dfrbp_1.lef").read_text()
    obstruction = text[text.index("  OBS"):]
    assert "LAYER Metal1 ;" in obstruction and "LAYER Metal2 ;" in obstruction
    assert "Metal2" not in text[:text.index("  OBS")]


# ----------------------------------------------------------------------------
# Antenna areas of the LEF pins
# ----------------------------------------------------------------------------

def test_inverter_antenna_areas_against_a_hand_calculation():
    text = (ROOT / "lef" / "om_inv_1.lef").read_text()
    gate = (0.60 + 2.04) * 0.45                     # both gates, W x L
    drain = (0.60 + 2.04) * tp.END_DIFF              # both drains reach the cell edge, W x 0.34
    assert f"ANTENNAGATEAREA {gate:.4f} ;" in text
    assert f"ANTENNADIFFAREA {drain:.4f} ;" in text


def test_antenna_needs_its_extracted_netlist(tmp_path):
    with pytest.raises(lef.LefError, match="no extracted netlist"):
        lef.antenna(tmp_path / "absent.spice", "om_inv_1", [("A", "I"), ("Y", "O")])


def test_antenna_refuses_a_device_without_its_areas(tmp_path):
    netlist = tmp_path / "om_probe.spice"
    netlist.write_text(".subckt om_probe A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u\n.ends\n")
    with pytest.raises(lef.LefError, match="lacks"):
        lef.antenna(netlist, "om_probe", [("A", "I"), ("Y", "O")])


@pytest.mark.parametrize("gate", [True, False], ids=["gate_and_diffusion", "diffusion_only"])
def test_antenna_of_an_input_on_diffusion(gate, tmp_path):
    # an input that reaches a gate keeps its gate area, one on diffusion alone gets that area
    netlist = tmp_path / "om_probe.spice"
    gate_net = "I" if gate else "G"
    netlist.write_text(".subckt om_probe I G Y VDD VSS\n"
                       f"X0 I {gate_net} Y VSS sg13_hv_nmos ad=0.3p pd=1u as=0.2p ps=1u w=0.6u l=0.45u\n.ends\n")
    found = lef.antenna(netlist, "om_probe", [("I", "I"), ("Y", "O")])
    if gate:
        assert found["I"] == ("ANTENNAGATEAREA", pytest.approx(0.6 * 0.45))
    else:
        assert found["I"] == ("ANTENNADIFFAREA", pytest.approx(0.3))
    assert found["Y"] == ("ANTENNADIFFAREA", pytest.approx(0.2))


def test_antenna_refuses_a_pin_with_no_area(tmp_path):
    netlist = tmp_path / "om_probe.spice"
    netlist.write_text(".subckt om_probe A B Y VDD VSS\n"
                       "X0 Y A VSS VSS sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=0.6u l=0.45u\n.ends\n")
    with pytest.raises(lef.LefError, match="no gate area on pin B"):
        lef.antenna(netlist, "om_probe", [("A", "I"), ("B", "I"), ("Y", "O")])


# ----------------------------------------------------------------------------
# Current-mode blocks
# ----------------------------------------------------------------------------

BLOCK_PINS = {"om_cmos2cml": {"A", "A_N", "VBN", "Y", "Y_N", "VDD", "VSS"},
              "om_cmlmaj3_eds": {"A", "A_N", "B", "B_N", "C", "C_N", "VBN", "Y", "Y_N", "VDD", "VSS"},
              "om_cmlmaj3_bdd": {"A", "A_N", "B", "B_N", "C", "C_N", "VBN", "Y", "Y_N", "VDD", "VSS"},
              "om_cmlbias": {"IREF", "VBN", "VDD", "VSS"}}


@pytest.mark.parametrize("cell", sorted(BLOCK_PINS))
def test_block_generator_draws_its_pins_and_boundary(cell, tmp_path):
    layout, labels = drawn(cell, tmp_path)
    top = layout.top_cell()
    assert labels == BLOCK_PINS[cell]
    boundary = db.Region(top.shapes(layout.find_layer(*tp.LAYERS["prBoundary"]))).bbox()
    assert boundary.height() * layout.dbu == pytest.approx(cmldraw.HEIGHT)


@pytest.mark.parametrize("cell", sorted(BLOCK_PINS))
def test_committed_block_lef_is_a_block_of_whole_tracks(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    width, height, _ = lef.read_macros(text)[cell]
    assert "CLASS BLOCK ;" in text
    assert "SITE" not in text and "SHAPE ABUTMENT" not in text
    assert height == pytest.approx(cmldraw.HEIGHT)
    assert width == pytest.approx(round(width / tp.SITE_WIDTH) * tp.SITE_WIDTH)


@pytest.mark.parametrize("cell", sorted(BLOCK_PINS))
def test_block_lef_written_now_is_a_block_and_equals_the_committed_one(cell, tmp_path):
    # the writer, run now on the built layout and netlists, not the committed file alone
    build = ROOT / "build"
    path = lef.write(cell, build / "gds" / f"{cell}.gds", build / "netlist" / f"{cell}.spice",
                     tmp_path / f"{cell}.lef", build / "extracted" / f"{cell}.spice")
    text = path.read_text()
    assert "  CLASS BLOCK ;" in text and "CLASS CORE" not in text
    assert "SITE" not in text and "SHAPE ABUTMENT" not in text
    assert set(lef.read_macros(text)) == {cell}
    assert text == (ROOT / "lef" / f"{cell}.lef").read_text()


def test_block_height_off_the_rows_is_refused():
    # 30 Metal1 tracks, a whole number of tracks but not of rows
    boundary = db.Box(0, 0, 9120, 12600)
    with pytest.raises(lef.LefError, match="12.6 um high, not a whole number of 4.62 um rows"):
        lef.lef_text("om_cmos2cml", [("VDD", "B")], boundary, 0.001, {"VDD": []}, [], "probe")


def test_block_height_on_the_rows_is_accepted():
    boundary = db.Box(0, 0, 9120, 13860)
    rail = db.Polygon(db.Box(0, 13700, 9120, 14020))
    text = lef.lef_text("om_cmos2cml", [("VDD", "B")], boundary, 0.001, {"VDD": [rail]}, [], "probe")
    assert "SIZE 9.120 BY 13.860 ;" in text


def test_stage_antenna_areas_against_a_hand_calculation():
    text = (ROOT / "lef" / "om_cmos2cml.lef").read_text()
    gate = 4.0 * 0.45                               # MN1, W x L
    tail = 4.0 * 4.0                                # MNT
    drain = 4.0 * tp.END_DIFF + 0.55 * tp.END_DIFF  # pair and load drains at the strip ends
    assert text.count(f"ANTENNAGATEAREA {gate:.4f} ;") == 2
    assert f"ANTENNAGATEAREA {tail:.4f} ;" in text
    assert text.count(f"ANTENNADIFFAREA {drain:.4f} ;") == 2


def test_bias_antenna_areas_against_a_hand_calculation():
    macro = lef.read_abstracts((ROOT / "lef" / "om_cmlbias.lef").read_text())["om_cmlbias"]
    text = (ROOT / "lef" / "om_cmlbias.lef").read_text()
    iref = 4.0 * tp.END_DIFF + 1.0 * tp.END_DIFF    # MNR and MNS drains at the strip ends
    vbn = 1.0 * tp.END_DIFF                         # MNS source
    assert set(macro.pins) == {"IREF", "VBN", "VDD", "VSS"}
    assert f"  PIN IREF\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA {iref:.4f} ;" in text
    assert f"  PIN VBN\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA {vbn:.4f} ;" in text


def test_bias_is_at_least_the_strap_width_and_one_nmos_device_wide():
    from omvote import platform

    width, height, _ = lef.read_macros((ROOT / "lef" / "om_cmlbias.lef").read_text())["om_cmlbias"]
    assert platform.strap_faults({"om_cmlbias": (width, height)}) == []
    # MNR, 4 um long, with SIDE on both sides, rounded up to whole sites
    assert width == pytest.approx(7.20)


def test_row_reaches_its_span_past_the_last_via(own_tmp):
    block = cmldraw.Block("om_probe", 20.0)
    block.row(4.0, [5.0, 6.0], (2.0, 9.0))
    block.row(5.0, [5.0, 6.0])
    layer = block.layout.layer(*tp.LAYERS["Metal2"])
    spans = sorted((box.bottom, box.left, box.right) for box in
                   (shape.dbox for shape in block.cell.shapes(layer).each()) if box.width() > cmldraw.VIA_PAD + 1e-6)
    pad = cmldraw.VIA_PAD / 2
    assert [(round(left, 3), round(right, 3)) for _, left, right in spans] == \
        [(round(2.0 - pad, 3), round(9.0 + pad, 3)), (round(5.0 - pad, 3), round(6.0 + pad, 3))]


def test_bdd_output_rows_span_alike(tmp_path):
    layout, _ = drawn("om_cmlmaj3_bdd", tmp_path)
    metal2 = db.Region(layout.top_cell().shapes(layout.find_layer(*tp.LAYERS["Metal2"]))).merged()
    spans = []
    for row in (4, 5):                              # Y_N and Y
        y = round((cmldraw.ROW_Y0 + row * cmldraw.ROW_PITCH) / layout.dbu)
        band = metal2 & db.Region(db.Box(0, y - 5, round(60.0 / layout.dbu), y + 5))
        assert band.count() == 1
        spans.append((band.bbox().left, band.bbox().right))
    assert spans[0] == spans[1]


@pytest.mark.parametrize("middle", ["C0", "C2"])
def test_voter_plan_without_a_strip_after_the_loads_gap_is_refused(middle):
    strips = [("A", "tail", ("A", "n1"), ("A_N", "n0")), ("C1", "n1", ("C", "Y_N"), ("C_N", "Y")),
              ("C0", "n0", ("C_N", "Y"), ("C", "Y_N"))]
    assert cmldraw.voter_plan(strips, "C1")[1] > cmldraw.voter_plan(strips, "A")[1]
    with pytest.raises(ValueError, match=f"no strip {middle} with a strip after it for the loads' gap"):
        cmldraw.voter_plan(strips, middle)


def test_vss_line_right_of_the_loads_is_refused(own_tmp):
    block = cmldraw.Block("om_probe", 10.0)
    with pytest.raises(ValueError, match="VSS strap must stand left of the loads"):
        block.vss_line(6.0, 5.5)


def test_ties_before_the_loads_are_refused(own_tmp):
    block = cmldraw.Block("om_probe", 10.0)
    with pytest.raises(ValueError, match="loads are drawn before the ties"):
        block.finish()


def test_loads_in_a_block_without_loads_are_refused(own_tmp):
    block = cmldraw.Block("om_probe", 10.0, loads=False)
    block.loads(5.0)
    with pytest.raises(ValueError, match="loads drawn in a block declared without loads"):
        block.finish()


@pytest.mark.parametrize("width, strip", [(3.48, 1.00), (3.47, None)], ids=["least_strip", "one_grid_short"])
def test_ntap_across_a_block_without_loads(width, strip, own_tmp, monkeypatch):
    placed = []
    monkeypatch.setattr(cmldraw.Block, "pcell", lambda self, kind, x, y, **params: placed.append((kind, x, params)))
    block = cmldraw.Block("om_probe", width, loads=False)
    if strip is None:
        with pytest.raises(ValueError, match="no room for an ntap1 across the third row"):
            block.finish()
        return
    block.finish()
    ntaps = [(x, params["w"]) for kind, x, params in placed if kind == "ntap1"]
    assert ntaps == [(cmldraw.NTAP_EDGE, f"{strip:.3f}u")]


def test_block_with_no_room_for_an_ntap_beside_the_loads_is_refused(own_tmp):
    block = cmldraw.Block("om_probe", 4.32)
    block.loads(2.16)
    with pytest.raises(ValueError, match="no room for an ntap1 beside the loads"):
        block.finish()


def test_block_floor_plan_sits_on_three_rows():
    assert cmldraw.HEIGHT == pytest.approx(3 * tp.HEIGHT)
    assert cmldraw.VSS_RAIL == pytest.approx((-tp.RAIL_HALF, tp.RAIL_HALF))
    assert cmldraw.VDD_RAIL == pytest.approx((cmldraw.HEIGHT - tp.RAIL_HALF, cmldraw.HEIGHT + tp.RAIL_HALF))
    # the third row's NWell band and om_tap's ntap1 height in that row
    assert cmldraw.NWELL_Y == pytest.approx(2 * tp.HEIGHT + tp.NWELL_Y)
    assert cmldraw.NTAP == pytest.approx((2 * tp.HEIGHT + tp.NTAP_BOX[1], 2 * tp.HEIGHT + tp.NTAP_BOX[3]))


@pytest.mark.parametrize("cell", sorted(BLOCK_PINS))
def test_block_lef_symmetry_names_the_flips_composed_on_the_grid(cell):
    from omvote import abut

    # SYMMETRY X allows MX, Y allows MY, and both allow R180 as well
    line = next(line for line in (ROOT / "lef" / f"{cell}.lef").read_text().splitlines() if "SYMMETRY" in line)
    axes = set(line.replace(";", " ").split()[1:])
    allowed = {"R0"} | {"MX" for _ in axes & {"X"}} | {"MY" for _ in axes & {"Y"}}
    if {"X", "Y"} <= axes:
        allowed.add("R180")
    assert allowed == {flip for flips in abut.FLIPS for flip in flips}
