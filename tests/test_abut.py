# ============================================================================
# test_abut.py : current-mode blocks on the row grid, kit DRC
# ============================================================================

import itertools
import os
import pathlib
import signal
import threading
import time

import klayout.db as db
import klayout.rdb as rdb
import pytest

from omvote import abut
from omvote import template as tp

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS  = ROOT / "build" / "gds"
ROW  = round(tp.HEIGHT / abut.DBU)

# widths in sites of the drawn cells, for the synthetic ones
SITES = {"om_cmos2cml": 22, "om_cmlmaj3_eds": 134, "om_cmlmaj3_bdd": 101, "om_cmlbias": 15, "om_tap": 6, "om_inv_1": 3, "om_dfrbp_1": 34, "om_fill_1": 1}

# probe layers of the synthetic rails
VSS = (200, 0)
VDD = (201, 0)


def sizes(block_rows=3):
    width = round(tp.SITE_WIDTH / abut.DBU)
    return {cell: (sites * width, (block_rows if cell in abut.BLOCKS else 1) * ROW) for cell, sites in SITES.items()}


def synthetic(folder, heights=None):
    """Boxes of the drawn sizes with a VSS rail at the foot and a VDD rail at the head."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, (width, height) in sizes().items():
        height = (heights or {}).get(cell, height)
        layout = db.Layout()
        layout.dbu = abut.DBU
        top = layout.create_cell(cell)
        top.shapes(layout.layer(*tp.LAYERS["prBoundary"])).insert(db.Box(0, 0, width, height))
        top.shapes(layout.layer(*VSS)).insert(db.Box(0, -160, width, 160))
        top.shapes(layout.layer(*VDD)).insert(db.Box(0, height - 160, width, height + 160))
        layout.write(str(folder / f"{cell}.gds"))
    return folder


def stand_ins(folder):
    """Blocks drawn as three rows of row cells, with the drawn row cells beside them."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in abut.ROW_CELLS:
        (folder / f"{cell}.gds").write_bytes((GDS / f"{cell}.gds").read_bytes())
    for name, cells in ((abut.STAGE, ("om_tap", "om_inv_1", "om_tap")),
                        (abut.VOTER, ("om_tap", "om_dfrbp_1", "om_tap")),
                        (abut.BDD, ("om_tap", "om_inv_1", "om_dfrbp_1", "om_tap")),
                        (abut.BIAS, ("om_tap", "om_inv_1", "om_tap"))):
        layout = db.Layout()
        layout.dbu = abut.DBU
        block = layout.create_cell(name)
        boundary = layout.layer(*tp.LAYERS["prBoundary"])
        x = 0
        for cell in cells:
            child = layout.cell(cell)
            if child is None:
                source = db.Layout()
                source.read(str(GDS / f"{cell}.gds"))
                child = layout.create_cell(cell)
                child.copy_tree(source.cell(cell))
            width = db.Region(child.begin_shapes_rec(boundary)).bbox().width()
            for row in range(3):
                trans = abut.placement(abut.ROW_FLIP[row % 2], width, ROW, x, row * ROW)
                block.insert(db.CellInstArray(child.cell_index(), trans))
            x += width
        block.flatten(True)
        block.shapes(boundary).insert(db.Box(0, 0, x, 3 * ROW))
        layout.write(str(folder / f"{name}.gds"))
    return folder


def report_with(path, rules, where=db.DBox(0, 0, 1, 1)):
    """KLayout report database with the given count of markers for each rule."""
    database = rdb.ReportDatabase("probe")
    cell = database.create_cell(abut.TOP)
    for rule, count in rules.items():
        category = database.create_category(rule)
        for _ in range(count):
            item = database.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(where)
    database.save(str(path))
    return path


def rule_lines(out):
    """The rule counts that main prints after its DRC result."""
    lines = out.splitlines()
    start = next(i for i, line in enumerate(lines) if line.endswith("violations"))
    return [line.strip() for line in lines[start + 1:] if line.startswith("  ") and not line.startswith("   ")]


def clean_runner(monkeypatch, tmp_path, rules=None, where=db.DBox(0, 0, 1, 1)):
    report = report_with(tmp_path / "runner.lyrdb", rules or {}, where)
    monkeypatch.setattr(abut, "run_drc", lambda gds, run: (report, 1 if rules else 0))


def by_key(found):
    return {composition.key: composition for composition in found}


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------

def test_count_of_compositions():
    found = abut.compositions(sizes())
    surround = [c for c in found if c.key[0] == "surround"]
    staggered = [c for c in found if c.key[0] == "stagger"]
    stacked = [c for c in found if c.key[0] == "stack"]
    assert len(surround) == 4 * 4 * 3
    assert len(staggered) == 4 * 4 * 4 * 5 * 2
    assert len(stacked) == 4 * 4 * 4 * 2
    assert len(found) == len(by_key(found)) == 816


def test_blocks_composed_hold_both_voters_and_the_tail_bias():
    assert abut.BLOCKS == ("om_cmos2cml", "om_cmlmaj3_eds", "om_cmlmaj3_bdd", "om_cmlbias")
    surrounded = {c.key[1] for c in abut.compositions(sizes()) if c.key[0] == "surround"}
    assert surrounded == set(abut.BLOCKS)


def test_flips_composed_per_row_parity():
    assert abut.FLIPS == (("R0", "MY"), ("MX", "R180"))
    for composition in abut.compositions(sizes()):
        for part in composition.parts:
            if part.cell in abut.BLOCKS:
                assert part.flip in abut.FLIPS[part.row % 2]
            else:
                assert part.flip == abut.ROW_FLIP[part.row % 2]
    blocks = {(c.parts[0].flip, c.parts[0].row) for c in abut.compositions(sizes()) if c.key[0] == "surround"}
    assert blocks == {("R0", 0), ("MY", 0), ("MX", 1), ("R180", 1)}


@pytest.mark.parametrize("flip", ["R0", "MY", "MX", "R180"])
def test_flip_keeps_the_block_in_its_place(flip):
    box = db.Box(0, 0, 9120, 13860)
    placed = box.transformed(abut.placement(flip, 9120, 13860, 500, 700))
    assert placed == db.Box(500, 700, 9620, 14560)


def test_block_rails_on_row_rails_in_every_flip(tmp_path):
    gds, frames = abut.compose(synthetic(tmp_path / "gds"), tmp_path / "abut.gds")
    layout = db.Layout()
    layout.read(str(gds))
    rails = {"block": {"VSS": set(), "VDD": set()}, "row": {"VSS": set(), "VDD": set()}}
    flips = set()
    for instance in layout.cell(abut.TOP).each_inst():
        kind = "block" if instance.cell.name in abut.BLOCKS else "row"
        for name, probe in (("VSS", VSS), ("VDD", VDD)):
            for shape in instance.cell.shapes(layout.layer(*probe)).each():
                rails[kind][name].add(shape.box.transformed(instance.trans).center().y)
        if kind == "block":
            flips.add(instance.trans.rot)
    # VSS lines of the row grid lie at even multiples of the row height, VDD lines at odd ones
    assert len(flips) == 4
    for kind in ("block", "row"):
        assert rails[kind]["VSS"] and {y % (2 * ROW) for y in rails[kind]["VSS"]} == {0}
        assert rails[kind]["VDD"] and {y % (2 * ROW) for y in rails[kind]["VDD"]} == {ROW}


def test_each_row_cell_beside_each_block_row_on_each_side():
    found = [c for c in abut.compositions(sizes()) if c.key[0] == "surround"]
    for block, flip in itertools.product(abut.BLOCKS, [f for flips in abut.FLIPS for f in flips]):
        variants = [c for c in found if c.key[1:3] == (block, flip)]
        assert len(variants) == 3
        row = variants[0].parts[0].row
        width = sizes()[block][0]
        for side in ("left", "right"):
            for line in range(row - 1, row + 4):
                beside = [part for c in variants for part in c.parts if part.role == side and part.row == line]
                assert sorted(part.cell for part in beside) == sorted(abut.BESIDE)
                for part in beside:
                    edge = part.x + sizes()[part.cell][0] if side == "left" else part.x
                    assert edge == (0 if side == "left" else width)


def test_rows_over_and_under_fill_the_block_width_exactly():
    for composition in abut.compositions(sizes()):
        if composition.key[0] != "surround":
            continue
        block = composition.parts[0]
        for role, line in (("below", block.row - 1), ("above", block.row + 3)):
            parts = sorted((p for p in composition.parts if p.role == role), key=lambda p: p.x)
            assert {p.row for p in parts} == {line}
            assert parts[0].x == 0
            for first, second in zip(parts, parts[1:]):
                assert first.x + sizes()[first.cell][0] == second.x
            assert parts[-1].x + sizes()[parts[-1].cell][0] == sizes()[block.cell][0]
            assert abut.FILLER in {p.cell for p in parts}


def test_staggered_offsets_in_both_orders():
    found = [c for c in abut.compositions(sizes()) if c.key[0] == "stagger"]
    for first, second in itertools.product(abut.BLOCKS, abut.BLOCKS):
        for flip in (f for flips in abut.FLIPS for f in flips):
            pairs = [c for c in found if c.key[1:4] == (first, flip, second)]
            assert sorted(c.key[5] for c in pairs) == [-2, -2, -1, -1, 0, 0, 1, 1, 2, 2]
            for composition in pairs:
                left, right = composition.parts
                assert right.x == sizes()[first][0]
                assert right.row - left.row == composition.key[5]
    orders = {(c.key[1], c.key[3]) for c in found}
    assert orders == set(itertools.product(abut.BLOCKS, abut.BLOCKS))


def test_stacked_blocks_meet_head_to_head_and_foot_to_foot():
    found = [c for c in abut.compositions(sizes()) if c.key[0] == "stack"]
    meetings = set()
    for composition in found:
        lower, upper = composition.parts
        assert upper.row == lower.row + 3 and upper.x == lower.x == 0
        assert upper.flip in abut.FLIPS[upper.row % 2]
        # an even row's block has its VDD head on top, an odd row's its VSS foot
        meetings.add("VDD" if lower.row % 2 == 0 else "VSS")
    assert meetings == {"VDD", "VSS"}
    orders = {(c.key[1], c.key[3]) for c in found}
    assert orders == set(itertools.product(abut.BLOCKS, abut.BLOCKS))


def test_stacked_flip_of_the_wrong_row_refused():
    with pytest.raises(abut.AbutError, match="R0 is not a flip of row 3"):
        abut.stack(abut.STAGE, "R0", abut.VOTER, "R0", sizes())


def test_compositions_abut_and_stand_apart(tmp_path):
    _, frames = abut.compose(synthetic(tmp_path / "gds"), tmp_path / "abut.gds")
    assert len(frames) == 816
    gap = round(abut.GAP / abut.DBU)
    boxes = [frame for _, frame in frames]
    for i, first in enumerate(boxes):
        for second in boxes[i + 1:]:
            assert not first.enlarged(gap - 1, gap - 1).overlaps(second)
    layout = db.Layout()
    layout.read(str(tmp_path / "abut.gds"))
    boundary = layout.layer(*tp.LAYERS["prBoundary"])
    placed = [instance.cell.bbox(boundary).transformed(instance.trans)
              for instance in layout.cell(abut.TOP).each_inst()]
    assert all(not a.overlaps(b) for i, a in enumerate(placed) for b in placed[i + 1:])


def test_block_three_rows_high_accepted_and_just_past_refused():
    assert abut.block_rows(abut.STAGE, 3 * ROW) == 3
    with pytest.raises(abut.AbutError, match=r"om_cmos2cml is 13.865 um high, not a whole number of 4.62 um rows"):
        abut.block_rows(abut.STAGE, 3 * ROW + 5)


def test_block_of_todays_height_refused(tmp_path):
    gds = synthetic(tmp_path / "gds", {abut.VOTER: 13020})
    with pytest.raises(abut.AbutError, match=r"om_cmlmaj3_eds is 13.02 um high, not a whole number"):
        abut.compose(gds, tmp_path / "abut.gds")


def test_block_of_an_even_row_count_refused():
    with pytest.raises(abut.AbutError, match=r"om_cmlmaj3_eds is 2 rows high, .* VDD head on a VSS rail"):
        abut.block_rows(abut.VOTER, 2 * ROW)


def test_row_cell_not_one_row_high_refused(tmp_path):
    gds = synthetic(tmp_path / "gds", {"om_inv_1": ROW + 5})
    with pytest.raises(abut.AbutError, match=r"om_inv_1 is 4.625 um high, not one 4.62 um row"):
        abut.compose(gds, tmp_path / "abut.gds")


def test_width_not_of_whole_fillers_refused():
    widths = {cell: size[0] for cell, size in sizes().items()}
    assert abut.filling(9120, widths)[-1] == abut.FILLER
    with pytest.raises(abut.AbutError, match="a width of 9.125 um is not filled by whole om_fill_1"):
        abut.filling(9125, widths)


@pytest.mark.parametrize("call", [lambda: abut.placement("R90", 1, 1, 0, 0),
                                  lambda: abut.home_row("R90"),
                                  lambda: abut.surround(abut.STAGE, "R90", 0, sizes())])
def test_unknown_flip_refused(call):
    with pytest.raises(abut.AbutError, match="unknown flip R90"):
        call()


def test_flip_of_the_other_row_refused():
    with pytest.raises(abut.AbutError, match="R0 is not a flip of row 1"):
        abut.stagger(abut.STAGE, "R0", abut.VOTER, "R0", 1, sizes())


def redraw(folder, cell, dbu=abut.DBU, left=0.0):
    """One synthetic cell drawn again at another database unit, or its prBoundary moved right by left um."""
    width, height = (value * abut.DBU for value in sizes()[cell])
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*tp.LAYERS["prBoundary"])).insert(db.DBox(left, 0, left + width, height))
    layout.write(str(folder / f"{cell}.gds"))


def test_cell_at_another_database_unit_refused_by_its_unit(tmp_path):
    gds = synthetic(tmp_path / "gds")
    redraw(gds, abut.VOTER, dbu=0.0005)
    with pytest.raises(abut.AbutError, match=r"om_cmlmaj3_eds.gds has a database unit of 0.0005 um, not 0.001"):
        abut.compose(gds, tmp_path / "abut.gds")


def test_prboundary_off_the_origin_refused(tmp_path):
    gds = synthetic(tmp_path / "gds")
    redraw(gds, abut.STAGE, left=0.005)
    with pytest.raises(abut.AbutError, match=r"om_cmos2cml has its prBoundary at 0.005, 0 um, not at the origin"):
        abut.compose(gds, tmp_path / "abut.gds")


@pytest.mark.parametrize("cell", ["om_cmlmaj3_eds", "om_fill_1"])
def test_missing_layout_refused(cell, tmp_path):
    gds = synthetic(tmp_path / "gds")
    (gds / f"{cell}.gds").unlink()
    with pytest.raises(abut.AbutError, match=f"no layout .*{cell}.gds"):
        abut.compose(gds, tmp_path / "abut.gds")


def test_unknown_composition_refused(tmp_path):
    with pytest.raises(abut.AbutError, match="no composition"):
        abut.compose(synthetic(tmp_path / "gds"), tmp_path / "abut.gds",
                     [("stagger", abut.STAGE, "R0", abut.VOTER, "R0", 3)])


def test_main_prints_every_placement(tmp_path, monkeypatch, capsys):
    clean_runner(monkeypatch, tmp_path)
    assert abut.main(["--gds", str(synthetic(tmp_path / "gds")), "--run", str(tmp_path / "run")]) == 0
    lines = [line.strip() for line in capsys.readouterr().out.splitlines()]
    assert lines[0].startswith("816 compositions of om_cmos2cml om_cmlmaj3_eds om_cmlmaj3_bdd om_cmlbias")
    assert "om_cmos2cml MX row 1 | both sides, rows 0 to 4: om_tap R0, om_inv_1 MX, om_dfrbp_1 R0, " \
           "om_tap MX, om_inv_1 R0 | rows 0 and 4 over its width: 1 om_tap, 1 om_inv_1, 13 om_fill_1" in lines[1:]
    assert "om_cmlmaj3_eds R180 row 1 | right om_cmos2cml MX row -1 (-2)" in lines[1:]
    assert "om_cmlbias MY row 0 | both sides, rows -1 to 3: om_tap MX, om_inv_1 R0, om_dfrbp_1 MX, " \
           "om_tap R0, om_inv_1 MX | rows -1 and 3 over its width: 1 om_tap, 1 om_inv_1, 6 om_fill_1" in lines[1:]
    assert "om_cmlbias R0 row 0 | right om_cmlbias MX row 1 (+1)" in lines[1:]
    assert "om_cmlmaj3_bdd MX row 1 | both sides, rows 0 to 4: om_tap R0, om_inv_1 MX, om_dfrbp_1 R0, " \
           "om_tap MX, om_inv_1 R0 | rows 0 and 4 over its width: 3 om_tap, 3 om_inv_1, 2 om_dfrbp_1, " \
           "6 om_fill_1" in lines[1:]
    assert "om_cmlbias R180 row 1 | right om_cmlmaj3_bdd MX row -1 (-2)" in lines[1:]
    assert lines[-1] == "the kit's KLayout DRC without density: 0 violations"


def test_marker_named_by_its_composition(tmp_path, monkeypatch, capsys):
    gds = synthetic(tmp_path / "gds")
    _, frames = abut.compose(gds, tmp_path / "probe.gds")
    composition, frame = frames[100]
    clean_runner(monkeypatch, tmp_path, {"M1.b": 2}, frame.to_dtype(abut.DBU))
    assert abut.main(["--gds", str(gds), "--run", str(tmp_path / "run")]) == 1
    out = capsys.readouterr().out
    assert rule_lines(out) == ["M1.b: 2"]
    assert out.splitlines()[-1] == f"      2 in {abut.describe(composition)}"


def test_marker_outside_every_composition_named_so(tmp_path):
    _, frames = abut.compose(synthetic(tmp_path / "gds"), tmp_path / "probe.gds")
    report = report_with(tmp_path / "far.lyrdb", {"NW.b": 1}, db.DBox(-900, -900, -899, -899))
    assert abut.landings(report, frames) == {"NW.b": {"outside every composition": 1}}


@pytest.mark.parametrize("count", [1, abut.CROWD, abut.CROWD + 1])
def test_marker_of_a_cell_named_by_its_place_or_by_its_cell(tmp_path, count):
    # a cell that the crowd limit of compositions holds is still named by
    # each of them; one more, and the cell is named instead
    _, frames = abut.compose(synthetic(tmp_path / "gds"), tmp_path / "probe.gds")
    database = rdb.ReportDatabase("probe")
    top = database.create_cell(abut.TOP)
    cell = database.create_cell(abut.VOTER)
    for _, frame in frames[7:7 + count]:
        cell.add_reference(rdb.RdbReference(db.DCplxTrans(frame.to_dtype(abut.DBU).p1 - db.DPoint()), top.rdb_id()))
    category = database.create_category("NW.b")
    database.create_item(cell.rdb_id(), category.rdb_id()).add_value(db.DBox(1, 1, 2, 2))
    database.save(str(tmp_path / f"cell_{count}.lyrdb"))
    places = {abut.describe(composition): 1 for composition, _ in frames[7:7 + count]}
    assert len(places) == count
    if count > abut.CROWD:
        places = {f"inside om_cmlmaj3_eds, which {count} compositions hold": 1}
    assert abut.landings(tmp_path / f"cell_{count}.lyrdb", frames) == {"NW.b": places}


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


def stand_in_runner(root, text):
    """A Python file in place of the kit's DRC runner under root."""
    runner = root.joinpath(*abut.RUNNER)
    runner.parent.mkdir(parents=True)
    runner.write_text(text)


def test_missing_runner_refused(tmp_path):
    with pytest.raises(abut.AbutError, match="no kit DRC runner"):
        abut.run_drc(tmp_path / "abut.gds", tmp_path / "run", pdk_root=tmp_path)


def test_runner_that_breaks_off_fails_naming_its_last_line_and_runs_one_thread(tmp_path):
    # a stand-in runner that records its arguments and breaks off with no
    # report, as the kit's did when klayout crashed in its second deck
    stand_in_runner(tmp_path, "import pathlib, sys\n"
                              f"pathlib.Path({str(tmp_path / 'argv')!r}).write_text('\\n'.join(sys.argv[1:]))\n"
                              "print('Running checks')\n"
                              "print('returned non-zero exit status 11.')\n"
                              "sys.exit(1)\n")
    with pytest.raises(abut.AbutError, match=r"failed \(exit 1\): returned non-zero exit status 11\.; see"):
        abut.run_drc(tmp_path / "abut.gds", tmp_path / "run", pdk_root=tmp_path)
    assert "--density_thr=1" in (tmp_path / "argv").read_text().splitlines()


def test_last_line_of_a_silent_runner_says_so():
    assert abut.last_line("\n  \n") == "it printed nothing"
    failed = "Command 'klayout -b -r " + "x" * 400 + " tables=\"sg13g2_maximal\"' returned non-zero exit status 11."
    cut = abut.last_line("a\n" + failed + "\n\n")
    assert cut == "..." + failed[-300:] and cut.endswith("sg13g2_maximal\"' returned non-zero exit status 11.")
    assert abut.last_line("a\n" + "y" * 300 + "\n") == "y" * 300


def test_runner_that_leaves_two_full_reports_refused(tmp_path):
    stand_in_runner(tmp_path, "import pathlib, sys\n"
                              "run = pathlib.Path(next(a[10:] for a in sys.argv if a.startswith('--run_dir=')))\n"
                              "for name in ('a', 'b'):\n"
                              f"    (run / (name + '_{abut.TOP}_full.lyrdb')).write_text('')\n")
    with pytest.raises(abut.AbutError, match=r"2 full DRC reports in .*, not one"):
        abut.run_drc(tmp_path / "abut.gds", tmp_path / "run", pdk_root=tmp_path)


def test_runner_is_given_every_deck_but_density(tmp_path):
    # a stand-in runner that records its arguments and leaves one clean report
    stand_in_runner(tmp_path, "import pathlib, sys\n"
                              f"pathlib.Path({str(tmp_path / 'argv')!r}).write_text('\\n'.join(sys.argv[1:]))\n"
                              "run = pathlib.Path(next(a[10:] for a in sys.argv if a.startswith('--run_dir=')))\n"
                              f"(run / 'abut_{abut.TOP}_full.lyrdb').write_text('')\n")
    gds, run = tmp_path / "abut.gds", tmp_path / "run"
    report, returncode = abut.run_drc(gds, run, pdk_root=tmp_path)
    assert report == run / f"abut_{abut.TOP}_full.lyrdb" and returncode == 0
    assert (tmp_path / "argv").read_text().splitlines() == [
        f"--path={gds}", f"--topcell={abut.TOP}", f"--run_dir={run}", "--no_density", f"--density_thr={abut.THREADS}"]


def ended(pid, polls=50):
    """True once a process is gone or a zombie, polled every 0.1 s a fixed number of times."""
    status = pathlib.Path(f"/proc/{pid}/status")
    for _ in range(polls):
        try:
            if "State:\tZ" in status.read_text():
                return True
        except FileNotFoundError:
            return True
        time.sleep(0.1)
    return False


def test_runner_past_its_time_out_is_killed_whole_and_fails(tmp_path):
    # A stand-in runner that starts a child, as the kit's starts klayout, and
    # never ends. The call, with a time-out of 3 s, must return within 20 s
    # of its start: a child left alive holds the runner's output open, and
    # the call waits.
    stand_in_runner(tmp_path, "import pathlib, subprocess, sys, time\n"
                              "child = subprocess.Popen(['sleep', '600'])\n"
                              f"pathlib.Path({str(tmp_path / 'child.pid')!r}).write_text(str(child.pid))\n"
                              "time.sleep(600)\n")
    errors = []

    def call():
        try:
            abut.run_drc(tmp_path / "abut.gds", tmp_path / "run", pdk_root=tmp_path, timeout=3)
        except abut.AbutError as error:
            errors.append(str(error))

    thread = threading.Thread(target=call, daemon=True)
    thread.start()
    thread.join(20)
    pid = int((tmp_path / "child.pid").read_text())
    if thread.is_alive():
        # kill the child here, so that the call returns and no sleep stays behind
        os.kill(pid, signal.SIGKILL)
        thread.join(5)
        pytest.fail("run_drc with a 3 s time-out did not return within 20 s: the runner's child outlived the kill")
    assert ended(pid), f"the runner's child {pid} still runs 5 s after run_drc returned"
    assert len(errors) == 1 and "did not finish within 3 s and was killed" in errors[0]


# ----------------------------------------------------------------------------
# Kit DRC runs
# ----------------------------------------------------------------------------

@pytest.mark.long
def test_row_cell_blocks_compose_clean(tmp_path, capsys):
    # blocks built of the row cells themselves, so that any marker comes
    # from the composition and not from a block
    gds = stand_ins(tmp_path / "gds")
    assert abut.main(["--gds", str(gds), "--run", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "the kit's KLayout DRC without density: 0 violations"


@pytest.mark.long
def test_row_cell_blocks_too_close_are_caught(tmp_path):
    # 0.1 um between the two blocks, so the four rails at their edges break M1.b
    chosen = [("stagger", abut.VOTER, "R0", abut.STAGE, "R0", 0)]
    gds, _ = abut.compose(stand_ins(tmp_path / "gds"), tmp_path / "abut.gds", chosen, gap_um=0.1)
    assert abut.judged(*abut.run_drc(gds, tmp_path / "run")) == {"M1.b": 8}


@pytest.mark.long
def test_voter_beside_a_stage_too_close_fails_main_with_every_rule_named(tmp_path, monkeypatch, capsys):
    # 0.1 um between a voter and a stage: the ThickGateOx regions (TGO.e) and
    # the rails at the two edges (M1.b) come too close; the wells overlap,
    # because each runs 0.62 um past its block's side
    compose = abut.compose
    monkeypatch.setattr(abut, "compose", lambda gds, out: compose(
        gds, out, [("stagger", abut.VOTER, "R0", abut.STAGE, "R0", 0)], gap_um=0.1))
    assert abut.main(["--gds", str(GDS), "--run", str(tmp_path / "run")]) == 1
    out = capsys.readouterr().out
    assert "5 violations" in out
    assert rule_lines(out) == ["M1.b: 4", "TGO.e: 1"]


@pytest.mark.long
def test_drawn_blocks_abut_clean(tmp_path):
    assert abut.main(["--gds", str(GDS), "--run", str(tmp_path / "run")]) == 0
