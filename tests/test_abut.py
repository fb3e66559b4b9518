# ============================================================================
# test_abut.py : current-mode blocks abutted, kit DRC
# ============================================================================

import pathlib

import klayout.db as db
import klayout.rdb as rdb
import pytest

from omvote import abut, cmldraw

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS  = ROOT / "build" / "gds"


def report_with(path, rules):
    """KLayout report database with the given count of markers for each rule."""
    database = rdb.ReportDatabase("probe")
    cell = database.create_cell(abut.TOP)
    for rule, count in rules.items():
        category = database.create_category(rule)
        for _ in range(count):
            item = database.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(db.DBox(0, 0, 1, 1))
    database.save(str(path))
    return path


def instance_boxes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(abut.TOP)
    return [inst.bbox() for inst in top.each_inst()], layout.dbu


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------

def test_every_pair_in_every_flip_once():
    found = abut.pairs()
    assert len(found) == len(set(found)) == 32
    assert sum(1 for pair in found if pair[0] == "side") == 16
    assert {pair[2] for pair in found if pair[0] == "stack"} == {"R0", "MX"}


@pytest.mark.parametrize("flip", ["R0", "MY", "MX"])
def test_flip_keeps_the_block_in_its_place(flip):
    box = db.Box(0, 0, 9120, 13020)
    placed = box.transformed(abut.placement(flip, 9120, 13020, 500, 700))
    assert placed == db.Box(500, 700, 9620, 13720)


def test_unknown_flip_refused():
    with pytest.raises(abut.AbutError, match="unknown flip R90"):
        abut.placement("R90", 1, 1, 0, 0)


def test_composition_abuts_each_pair_and_parts_the_pairs(tmp_path):
    boxes, dbu = instance_boxes(abut.compose(GDS, tmp_path / "abut.gds"))
    assert len(boxes) == 64
    touching = [(a, b) for i, a in enumerate(boxes) for b in boxes[i + 1:] if a.touches(b)]
    assert len(touching) == 32
    assert all(not a.overlaps(b) for a, b in touching)
    assert all(box.height() * dbu == pytest.approx(cmldraw.HEIGHT) for box in boxes)


def test_missing_layout_refused(tmp_path):
    with pytest.raises(abut.AbutError, match="no layout"):
        abut.compose(tmp_path, tmp_path / "abut.gds")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_one_marker_is_a_violation(tmp_path):
    report = report_with(tmp_path / "one.lyrdb", {"NW.b": 1, "M1.b": 0})
    assert abut.violations(report) == {"NW.b": 1}


def test_report_without_markers_has_no_violation(tmp_path):
    assert abut.violations(report_with(tmp_path / "none.lyrdb", {"NW.b": 0})) == {}


def test_missing_report_refused(tmp_path):
    with pytest.raises(abut.AbutError, match="no DRC report"):
        abut.violations(tmp_path / "absent.lyrdb")


def test_garbled_report_refused(tmp_path):
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories><category>")
    with pytest.raises(abut.AbutError, match="unreadable DRC report"):
        abut.violations(garbled)


def test_failed_runner_with_a_clean_report_refused(tmp_path):
    report = report_with(tmp_path / "none.lyrdb", {"NW.b": 0})
    with pytest.raises(abut.AbutError, match="exited with 1, and its report .* holds no violation"):
        abut.judged(report, 1)


def test_runner_exit_follows_its_report(tmp_path):
    assert abut.judged(report_with(tmp_path / "one.lyrdb", {"NW.b": 1}), 1) == {"NW.b": 1}
    assert abut.judged(report_with(tmp_path / "none.lyrdb", {}), 0) == {}


def test_missing_runner_refused(tmp_path):
    with pytest.raises(abut.AbutError, match="no kit DRC runner"):
        abut.run_drc(tmp_path / "abut.gds", tmp_path / "run", pdk_root=tmp_path)


def test_runner_past_its_time_out_is_killed_whole_and_fails(tmp_path):
    # a stand-in runner that starts a child, as the kit's starts klayout, and never ends
    runner = tmp_path.joinpath(*abut.RUNNER)
    runner.parent.mkdir(parents=True)
    runner.write_text("import pathlib, subprocess, sys, time\n"
                      "child = subprocess.Popen(['sleep', '600'])\n"
                      f"pathlib.Path({str(tmp_path / 'child.pid')!r}).write_text(str(child.pid))\n"
                      "time.sleep(600)\n")
    with pytest.raises(abut.AbutError, match="did not finish within 3 s and was killed"):
        abut.run_drc(tmp_path / "abut.gds", tmp_path / "run", pdk_root=tmp_path, timeout=3)
    pid = int((tmp_path / "child.pid").read_text())
    status = pathlib.Path(f"/proc/{pid}/status")
    assert not status.exists() or "State:\tZ" in status.read_text()


# ----------------------------------------------------------------------------
# Kit DRC runs
# ----------------------------------------------------------------------------

def test_stage_stacked_too_close_is_caught(tmp_path):
    # 0.3 um between the two ThickGateOx regions, TGO.e asks 0.86
    chosen = [("stack", "om_cmos2cml", "R0", "om_cmos2cml", "R0")]
    gds = abut.compose(GDS, tmp_path / "abut.gds", chosen, gap_um=0.3)
    found = abut.judged(*abut.run_drc(gds, tmp_path / "run"))
    assert found == {"TGO.e": 1}


def test_voter_beside_a_stage_too_close_fails_main_with_every_rule_named(tmp_path, monkeypatch, capsys):
    # 0.1 um between a voter and a stage: the wells (NW.b), the ThickGateOx
    # regions (TGO.e) and the Metal1 of the two edges (M1.b) come too close
    compose = abut.compose
    monkeypatch.setattr(abut, "compose", lambda gds, out: compose(
        gds, out, [("side", abut.VOTER, "R0", abut.STAGE, "R0")], gap_um=0.1))
    assert abut.main(["--gds", str(GDS), "--run", str(tmp_path / "run")]) == 1
    out = capsys.readouterr().out
    assert "6 violations" in out
    assert [line.strip() for line in out.splitlines()[1:]] == ["M1.b: 4", "NW.b: 1", "TGO.e: 1"]


def test_drawn_blocks_abut_clean(tmp_path):
    assert abut.main(["--gds", str(GDS), "--run", str(tmp_path / "run")]) == 0
