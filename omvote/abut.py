# ============================================================================
# abut.py : current-mode blocks on the row grid, kit DRC
# ============================================================================

import argparse
import collections
import itertools
import os
import pathlib
import signal
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

from omvote import template as tp
from omvote.cml import BDD, BIAS, BLOCKS, STAGE, VOTER

TOP       = "om_cml_abut"
DBU       = 0.001       # um
GAP       = 20.0        # um between two compositions
RUNNER    = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
LIMIT     = 1800        # s a runner may take, where a run takes a few minutes
THREADS   = 1           # KLayout threads of each deck: with 2 or 8 the kit's
                        # sg13g2_maximal deck crashed (signal 11) or spun
                        # without end in some runs of one composition

# flips of a block composed on an even and on an odd row
FLIPS     = (("R0", "MY"), ("MX", "R180"))

# row cells
ROW_FLIP  = ("R0", "MX")                        # on an even and on an odd row
BESIDE    = ("om_tap", "om_inv_1", "om_dfrbp_1")
TAP       = "om_tap"
FILLER    = "om_fill_1"
ROW_CELLS = BESIDE + (FILLER,)

STAGGER   = (-2, -1, 0, 1, 2)                   # rows of a block beside another
CROWD     = 3           # compositions a marker may name before its cell is named instead

Part        = collections.namedtuple("Part", "cell flip row x role")
Composition = collections.namedtuple("Composition", "key parts")


class AbutError(RuntimeError):
    pass


def um(value):
    return f"{value * DBU:g}"


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------

def placement(flip, width, height, x, y):
    """Transformation that puts a block of this size flipped at (x, y), in dbu."""
    if flip == "R0":
        return db.Trans(db.Trans.R0, x, y)
    if flip == "MY":
        return db.Trans(db.Trans.M90, x + width, y)
    if flip == "MX":
        return db.Trans(db.Trans.M0, x, y + height)
    if flip == "R180":
        return db.Trans(db.Trans.R180, x + width, y + height)
    raise AbutError(f"unknown flip {flip}")


def home_row(flip):
    """Row 0 for a block flip of an even row, row 1 for one of an odd row."""
    for row, flips in enumerate(FLIPS):
        if flip in flips:
            return row
    raise AbutError(f"unknown flip {flip}")


def block_rows(cell, height):
    """Rows a block spans; its VSS foot and VDD head must meet the row rails."""
    rows, rest = divmod(height, round(tp.HEIGHT / DBU))
    if rest or rows < 1:
        raise AbutError(f"{cell} is {um(height)} um high, not a whole number of {tp.HEIGHT} um rows")
    if rows % 2 == 0:
        raise AbutError(f"{cell} is {rows} rows high, and an even number of rows puts its VDD head on a VSS rail")
    return rows


def filling(width, widths):
    """Row cells that fill a width exactly: the cells beside in turn, then fillers."""
    cells, left = [], width
    for cell in itertools.cycle(BESIDE):
        if widths[cell] > left:
            break
        cells.append(cell)
        left -= widths[cell]
    count, left = divmod(left, widths[FILLER])
    if left:
        raise AbutError(f"a width of {um(width)} um is not filled by whole {FILLER} cells")
    return cells + [FILLER] * count


def surround(block, flip, variant, sizes):
    """A block with a column of row cells on each side and rows over and under it.

    Each row beside ends in a tap, as a placed row does, so that the
    latch-up rules find a tie within reach of the row cells beside.
    """
    row, width = home_row(flip), sizes[block][0]
    widths = {cell: size[0] for cell, size in sizes.items()}
    span = range(row - 1, row + block_rows(block, sizes[block][1]) + 1)
    parts = [Part(block, flip, row, 0, "block")]
    for step, line in enumerate(span):
        cell, line_flip = BESIDE[(step + variant) % len(BESIDE)], ROW_FLIP[line % 2]
        parts += [Part(cell, line_flip, line, -widths[cell], "left"),
                  Part(TAP, line_flip, line, -widths[cell] - widths[TAP], "end"),
                  Part(cell, line_flip, line, width, "right"),
                  Part(TAP, line_flip, line, width + widths[cell], "end")]
    for line, role in ((span[0], "below"), (span[-1], "above")):
        x = 0
        for cell in filling(width, widths):
            parts.append(Part(cell, ROW_FLIP[line % 2], line, x, role))
            x += widths[cell]
    return Composition(("surround", block, flip, variant), tuple(parts))


def stagger(left, flip, right, right_flip, offset, sizes, apart=0):
    """Two blocks side by side, the right one offset by whole rows."""
    row = home_row(flip)
    if right_flip not in FLIPS[(row + offset) % 2]:
        raise AbutError(f"{right_flip} is not a flip of row {row + offset}")
    parts = (Part(left, flip, row, 0, "block"),
             Part(right, right_flip, row + offset, sizes[left][0] + apart, "staggered"))
    return Composition(("stagger", left, flip, right, right_flip, offset), parts)


def stack(lower, flip, upper, upper_flip, sizes):
    """Two blocks one above the other, the upper one on the row above the lower's head."""
    row = home_row(flip)
    above = row + block_rows(lower, sizes[lower][1])
    if upper_flip not in FLIPS[above % 2]:
        raise AbutError(f"{upper_flip} is not a flip of row {above}")
    parts = (Part(lower, flip, row, 0, "block"), Part(upper, upper_flip, above, 0, "stacked"))
    return Composition(("stack", lower, flip, upper, upper_flip), parts)


def compositions(sizes, apart=0):
    """Every composition: each block surrounded, each pair staggered and each pair stacked.

    apart parts the two blocks of a staggered pair, which only a test sets.
    """
    every_flip = [flip for flips in FLIPS for flip in flips]
    found = []
    for block, flip in itertools.product(BLOCKS, every_flip):
        found += [surround(block, flip, variant, sizes) for variant in range(len(BESIDE))]
    for left, flip, right, offset in itertools.product(BLOCKS, every_flip, BLOCKS, STAGGER):
        for right_flip in FLIPS[(home_row(flip) + offset) % 2]:
            found.append(stagger(left, flip, right, right_flip, offset, sizes, apart))
    for lower, flip, upper in itertools.product(BLOCKS, every_flip, BLOCKS):
        above = home_row(flip) + block_rows(lower, sizes[lower][1])
        found += [stack(lower, flip, upper, upper_flip, sizes) for upper_flip in FLIPS[above % 2]]
    return found


def describe(composition):
    """One line naming every placement of a composition."""
    parts = composition.parts
    block = parts[0]
    head = f"{block.cell} {block.flip} row {block.row}"
    if composition.key[0] == "stagger":
        other = parts[1]
        return f"{head} | right {other.cell} {other.flip} row {other.row} ({other.row - block.row:+d})"
    if composition.key[0] == "stack":
        other = parts[1]
        return f"{head} | above {other.cell} {other.flip} row {other.row}"
    beside = [part for part in parts if part.role == "left"]
    column = ", ".join(f"{part.cell} {part.flip}" for part in beside)
    over = collections.Counter(part.cell for part in parts if part.role == "above")
    rows = f"rows {beside[0].row} and {beside[-1].row}"
    return (f"{head} | both sides, rows {beside[0].row} to {beside[-1].row}: {column} "
            f"| {rows} over its width: {', '.join(f'{count} {cell}' for cell, count in over.items())}")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def load(gds_folder, layout):
    """Each cell's index and prBoundary size in dbu, read into layout."""
    sizes, indices = {}, {}
    for cell in BLOCKS + ROW_CELLS:
        path = pathlib.Path(gds_folder) / f"{cell}.gds"
        if not path.is_file():
            raise AbutError(f"no layout {path}; run make gds")
        source = db.Layout()
        source.read(str(path))
        found = source.cell(cell)
        if found is None:
            raise AbutError(f"{path} has no cell {cell}")
        if abs(source.dbu - DBU) > 1e-12:
            raise AbutError(f"{path} has a database unit of {source.dbu} um, not {DBU}")
        boundary = source.find_layer(*tp.LAYERS["prBoundary"])
        box = db.Region(found.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
        if box.empty():
            raise AbutError(f"{cell} has no prBoundary")
        if box.left != 0 or box.bottom != 0:
            raise AbutError(f"{cell} has its prBoundary at {um(box.left)}, {um(box.bottom)} um, not at the origin")
        if cell in ROW_CELLS and box.height() != round(tp.HEIGHT / DBU):
            raise AbutError(f"{cell} is {um(box.height())} um high, not one {tp.HEIGHT} um row")

        # A copy of the tree, because a read into one layout merges cells of
        # the same name, and two files may both hold a PCell variant of one name.
        target = layout.create_cell(cell)
        target.copy_tree(found)
        sizes[cell], indices[cell] = (box.width(), box.height()), target.cell_index()
    return sizes, indices


def extent(composition, sizes):
    """Box of a composition's prBoundaries, in dbu, before it is placed."""
    height = round(tp.HEIGHT / DBU)
    box = db.Box()
    for part in composition.parts:
        width, tall = sizes[part.cell]
        box += db.Box(part.x, part.row * height, part.x + width, part.row * height + tall)
    return box


def arranged(chosen, sizes, gap):
    """(composition, dx, dy) of each, a line per block and flip, gap apart.

    Each line moves by whole pairs of rows, so that every composition keeps
    the row grid and its flips.
    """
    pitch = 2 * round(tp.HEIGHT / DBU)
    lines = collections.defaultdict(list)
    for composition in chosen:
        lines[composition.key[:3]].append(composition)
    found, top = [], None
    for line in lines.values():
        boxes = [extent(composition, sizes) for composition in line]
        bottom = min(box.bottom for box in boxes)
        dy = 0 if top is None else -(-(top + gap - bottom) // pitch) * pitch
        x = 0
        for composition, box in zip(line, boxes):
            found.append((composition, x - box.left, dy))
            x += box.width() + gap
        top = dy + max(box.top for box in boxes)
    return found


def compose(gds_folder, out, chosen=None, gap_um=0.0):
    """GDS of the compositions, or of those keyed in chosen; returns it and their frames.

    A frame is the box of a placed composition, in dbu.
    gap_um parts the two blocks of a staggered pair, which only a test sets.
    """
    layout = db.Layout()
    layout.dbu = DBU
    sizes, indices = load(gds_folder, layout)
    every = compositions(sizes, round(gap_um / DBU))
    if chosen:
        keyed = {composition.key: composition for composition in every}
        missing = [key for key in chosen if key not in keyed]
        if missing:
            raise AbutError(f"no composition {missing[0]}")
        every = [keyed[key] for key in chosen]

    top = layout.create_cell(TOP)
    height = round(tp.HEIGHT / DBU)
    frames = []
    for composition, dx, dy in arranged(every, sizes, round(GAP / DBU)):
        for part in composition.parts:
            width, tall = sizes[part.cell]
            trans = placement(part.flip, width, tall, dx + part.x, dy + part.row * height)
            top.insert(db.CellInstArray(indices[part.cell], trans))
        frames.append((composition, extent(composition, sizes).moved(dx, dy)))
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out, frames


# ----------------------------------------------------------------------------
# Kit DRC
# ----------------------------------------------------------------------------

def run_drc(gds, run_dir, pdk_root=None, timeout=LIMIT):
    """The kit's KLayout DRC runner on the composition; returns its report and exit code.

    The runner starts klayout as a child, so it runs in a process group of
    its own, and a run past the time-out is killed whole and fails.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    runner = pathlib.Path(pdk_root, *RUNNER)
    if not runner.is_file():
        raise AbutError(f"no kit DRC runner {runner}")
    run_dir = pathlib.Path(run_dir)
    (run_dir / "tmp").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", TMPDIR=str((run_dir / "tmp").resolve()))
    process = subprocess.Popen([sys.executable, str(runner), f"--path={gds}", f"--topcell={TOP}",
                                f"--run_dir={run_dir}", "--no_density", f"--density_thr={THREADS}"],
                               env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        (run_dir / "runner.log").write_text(output)
        raise AbutError(f"the kit DRC runner did not finish within {timeout} s and was killed; "
                        f"see {run_dir / 'runner.log'}") from None
    result = subprocess.CompletedProcess(process.args, process.returncode, output, "")
    (run_dir / "runner.log").write_text(result.stdout)
    reports = sorted(run_dir.glob(f"*{TOP}*_full.lyrdb"))
    if result.returncode != 0 and not reports:
        raise AbutError(f"the kit DRC runner failed (exit {result.returncode}): {last_line(result.stdout)}; "
                        f"see {run_dir / 'runner.log'}")
    if len(reports) != 1:
        raise AbutError(f"{len(reports)} full DRC reports in {run_dir}, not one")
    return reports[0], result.returncode


def last_line(output, width=300):
    """The runner's last printed line, which names why it broke off.

    A longer line keeps its end: the runner's last line is the failed
    klayout command, with the deck and the exit status at its end.
    """
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        return "it printed nothing"
    return lines[-1] if len(lines[-1]) <= width else "..." + lines[-1][-width:]


def loaded(report):
    path = pathlib.Path(report)
    if not path.is_file():
        raise AbutError(f"no DRC report {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise AbutError(f"unreadable DRC report {path}: {error}") from None
    return database


def violations(report):
    """{rule: count} of every rule with a marker in a KLayout report database."""
    found = {}
    for category in loaded(report).each_category():
        count = category.num_items()
        if count:
            found[category.name()] = count
    return found


def judged(report, returncode):
    """Violations of one run.

    The runner exits with 1 when it finds one, so a failed exit with a clean
    report is a run that broke off.
    """
    found = violations(report)
    if returncode != 0 and not found:
        raise AbutError(f"the kit DRC runner exited with {returncode}, and its report {report} holds no violation")
    return found


def marker_box(item):
    """Box in um around every value of a marker."""
    box = db.DBox()
    for value in item.each_value():
        for test, shape in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge", "edge"),
                            ("is_edge_pair", "edge_pair"), ("is_path", "path")):
            if getattr(value, test)():
                box += getattr(value, shape)().bbox()
    return box


def placings(database, cell):
    """Transformations from a report cell to the top cell."""
    if cell.name() == TOP:
        return [db.DCplxTrans()]
    found = []
    for reference in cell.each_reference():
        parent = database.cell_by_id(reference.parent_cell_id)
        found += [trans * reference.trans for trans in placings(database, parent)]
    return found


def landings(report, frames):
    """{rule: {place: count}} of the markers of a report.

    A place is the composition that a marker lies in, found by its centre in
    the top cell. A marker of a cell that more than CROWD compositions hold
    is named by its cell instead, and one outside every frame is named so.
    """
    database = loaded(report)
    margin = round(GAP / DBU / 2)
    found = collections.defaultdict(collections.Counter)
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        cell = database.cell_by_id(item.cell_id())
        box = marker_box(item)
        places = []
        for trans in placings(database, cell):
            centre = (trans * box).center().to_itype(DBU)
            places += [describe(composition) for composition, frame in frames
                       if frame.enlarged(margin, margin).contains(centre)]
        if cell.name() != TOP and not places:
            places = [f"inside {cell.name()}, placed nowhere in the report"]
        elif cell.name() != TOP and len(set(places)) > CROWD:
            places = [f"inside {cell.name()}, which {len(set(places))} compositions hold"]
        for place in sorted(set(places)) or ["outside every composition"]:
            found[rule][place] += 1
    return found


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.abut", description="kit DRC of the blocks on the row grid")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--run", default="build/run/abut")
    parser.add_argument("--picture", metavar="PNG", help="only write a picture of a stage beside a voter")
    args = parser.parse_args(argv)
    try:
        if args.picture:
            from omvote import block

            gds, _ = compose(args.gds, pathlib.Path(args.run) / "om_cml_picture.gds",
                             [("stagger", STAGE, "R0", VOTER, "R0", 0)])
            block.picture(gds, args.picture, 1600, 320)
            return 0
        gds, frames = compose(args.gds, pathlib.Path(args.run) / f"{TOP}.gds")
        print(f"{len(frames)} compositions of {' '.join(BLOCKS)} on the row grid, blocks in "
              f"{' '.join(FLIPS[0])} on an even row and {' '.join(FLIPS[1])} on an odd row")
        for composition, _ in frames:
            print(f"  {describe(composition)}")
        report, returncode = run_drc(gds, args.run)
        found = judged(report, returncode)
        places = landings(report, frames) if found else {}
    except AbutError as error:
        print(f"omvote.abut: {error}", file=sys.stderr)
        return 1
    print(f"the kit's KLayout DRC without density: {sum(found.values())} violations")
    for rule, count in sorted(found.items()):
        print(f"  {rule}: {count}")
        for place, landed in sorted(places[rule].items()):
            print(f"      {landed} in {place}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
