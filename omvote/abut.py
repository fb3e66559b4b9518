# ============================================================================
# abut.py : current-mode blocks abutted in every flip, kit DRC
# ============================================================================

import argparse
import itertools
import os
import pathlib
import signal
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

from omvote import template as tp
from omvote.cml import CELLS, STAGE, VOTER

TOP    = "om_cml_abut"
GAP    = 20.0           # um between two pairs
RUNNER = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
LIMIT  = 1800           # s a runner may take, where a run takes under a minute

# flips of a block beside another, and of one above another
SIDE  = ("R0", "MY")
STACK = ("R0", "MX")


class AbutError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------

def pairs():
    """(way, first, its flip, second, its flip) of every pair in every flip."""
    found = []
    for way, flips in (("side", SIDE), ("stack", STACK)):
        for first, second in itertools.product(CELLS, CELLS):
            for flip_1, flip_2 in itertools.product(flips, flips):
                found.append((way, first, flip_1, second, flip_2))
    return found


def placement(flip, width, height, x, y):
    """Transformation that puts a block of this size flipped at (x, y), in dbu."""
    if flip == "R0":
        return db.Trans(db.Trans.R0, x, y)
    if flip == "MY":
        return db.Trans(db.Trans.M90, x + width, y)
    if flip == "MX":
        return db.Trans(db.Trans.M0, x, y + height)
    raise AbutError(f"unknown flip {flip}")


def compose(gds_folder, out, chosen=None, gap_um=0.0):
    """GDS of every pair, each pair GAP apart from the next.

    gap_um parts the two blocks of each pair, which only a test sets.
    """
    layout = db.Layout()
    sizes = {}
    for cell in CELLS:
        path = pathlib.Path(gds_folder) / f"{cell}.gds"
        if not path.is_file():
            raise AbutError(f"no layout {path}; run make gds")
        layout.read(str(path))
        found = layout.cell(cell)
        if found is None:
            raise AbutError(f"{path} has no cell {cell}")
        boundary = layout.find_layer(*tp.LAYERS["prBoundary"])
        box = db.Region(found.shapes(boundary)).bbox() if boundary is not None else db.Box()
        if box.empty():
            raise AbutError(f"{cell} has no prBoundary")
        sizes[cell] = (found.cell_index(), box.width(), box.height())

    top = layout.create_cell(TOP)
    gap, apart = round(GAP / layout.dbu), round(gap_um / layout.dbu)
    column = 2 * max(width for _, width, _ in sizes.values()) + apart + gap
    rows = {"side": 0, "stack": 0}
    for way, first, flip_1, second, flip_2 in chosen or pairs():
        index_1, width_1, height_1 = sizes[first]
        index_2, width_2, height_2 = sizes[second]
        tallest = max(height_1, height_2)
        if way == "side":
            x, y = 0, rows[way] * (tallest + gap)
            second_at = (x + width_1 + apart, y)
        else:
            x, y = column, rows[way] * (height_1 + height_2 + apart + gap)
            second_at = (x, y + height_1 + apart)
        rows[way] += 1
        top.insert(db.CellInstArray(index_1, placement(flip_1, width_1, height_1, x, y)))
        top.insert(db.CellInstArray(index_2, placement(flip_2, width_2, height_2, *second_at)))
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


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
                                f"--run_dir={run_dir}", "--no_density"],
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
        raise AbutError(f"the kit DRC runner failed (exit {result.returncode}); see {run_dir / 'runner.log'}")
    if len(reports) != 1:
        raise AbutError(f"{len(reports)} full DRC reports in {run_dir}, not one")
    return reports[0], result.returncode


def violations(report):
    """{rule: count} of every rule with a marker in a KLayout report database."""
    path = pathlib.Path(report)
    if not path.is_file():
        raise AbutError(f"no DRC report {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise AbutError(f"unreadable DRC report {path}: {error}") from None
    found = {}
    for category in database.each_category():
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.abut", description="kit DRC of the abutted blocks")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--run", default="build/run/abut")
    parser.add_argument("--picture", metavar="PNG", help="only write a picture of a stage beside a voter")
    args = parser.parse_args(argv)
    try:
        if args.picture:
            from omvote import block

            gds = compose(args.gds, pathlib.Path(args.run) / "om_cml_picture.gds",
                          [("side", STAGE, "R0", VOTER, "R0")])
            block.picture(gds, args.picture, 1600, 320)
            return 0
        gds = compose(args.gds, pathlib.Path(args.run) / f"{TOP}.gds")
        found = judged(*run_drc(gds, args.run))
    except AbutError as error:
        print(f"omvote.abut: {error}", file=sys.stderr)
        return 1
    ways = {way: sum(1 for pair in pairs() if pair[0] == way) for way in ("side", "stack")}
    print(f"{ways['side']} pairs side by side in flips {' '.join(SIDE)} and {ways['stack']} stacked "
          f"in flips {' '.join(STACK)} of {' '.join(CELLS)}, the kit's KLayout DRC without density: "
          f"{sum(found.values())} violations")
    for rule, count in sorted(found.items()):
        print(f"  {rule}: {count}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
