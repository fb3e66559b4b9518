# ============================================================================
# __main__.py : characterise the row cells, write every cell's Liberty
# ============================================================================

import argparse
import concurrent.futures
import os
import pathlib
import shutil
import sys
import time

from omvote import cml, corners, lef, ngspice
from omvote.char import blockpins, cells, deck, flop, liberty, measure

EXTRACTED = "build/extracted"
NETLISTS  = "build/netlist"
RUNS      = "build/run/char"


class CharError(Exception):
    pass


# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------

def run(cell, folder, text, root, extra=()):
    """Run one deck in a fresh folder beside the cell's extracted netlist and any extra netlists."""
    netlist = pathlib.Path(root) / EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise CharError(f"no extracted netlist {netlist}; run signoff extract first")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for path in (netlist,) + tuple(extra):
        shutil.copyfile(path, folder / pathlib.Path(path).name)
    (folder / "deck.sp").write_text(text)
    start = time.monotonic()
    output = ngspice.run(folder / "deck.sp", folder)
    return output, time.monotonic() - start


def job(cell, corner, point, root):
    """One deck of a cell; point is (slew index, load index) or 'leakage'."""
    root = pathlib.Path(root)
    header = corners.header(corner, root / corners.LIMITS)
    sequential = cell in cells.SEQUENTIAL
    if point == "leakage":
        text, placed = (flop if sequential else deck).leakage_deck(cell, header)
        kinds = ("i", "q") if sequential else ("i",)
        wanted = [f"s{s}_{kind}" for s in range(len(placed)) for kind in kinds]
        name = "leakage"
    elif sequential:
        text, placed = flop.timing_deck(cell, header, deck.SLEWS_NS[point[0]], (deck.LOADS_PF[point[1]],))
        wanted = [name for instance in placed for name in flop.timing_names(instance.index)]
        name = f"slew{point[0]}_load{point[1]}"
    else:
        text, placed = deck.transition_deck(cell, header, deck.SLEWS_NS[point[0]], (deck.LOADS_PF[point[1]],))
        wanted = [name for instance in placed for name in deck.names(instance)]
        name = f"slew{point[0]}_load{point[1]}"
    output, seconds = run(cell, root / RUNS / cell / corner / name, text, root)
    return placed, measure.parse(output, wanted), seconds


def block_job(cell, corner, root):
    """Input capacitance of a block's CMOS pins at one corner, {pin: {rise, fall}} in F."""
    root = pathlib.Path(root)
    header = corners.header(corner, root / corners.LIMITS)
    vdd = corners.read(root / corners.LIMITS)[corner]["vdd"]
    ports = lef.read_ports(root / NETLISTS / f"{cell}.spice", cell)
    bias_ports = lef.read_ports(root / NETLISTS / f"{blockpins.BIAS_CELL}.spice", blockpins.BIAS_CELL)
    text = blockpins.capacitance_deck(cell, ports, bias_ports, header)
    folder = root / RUNS / cell / corner / "capacitance"
    bias = root / EXTRACTED / f"{blockpins.BIAS_CELL}.spice"
    if not bias.is_file():
        raise CharError(f"no extracted netlist {bias}; run signoff extract first")
    output, seconds = run(cell, folder, text, root, extra=(bias,))
    return blockpins.capacitances(cell, measure.parse(output, blockpins.names(cell)), vdd), seconds


def points(cell):
    """Decks of one cell at one corner, a slew and a load each, the longest first.

    A deck's time grows faster than its instance count, because every
    instance steps at the edges of all the others. A constant cell has its
    leakage deck alone.
    """
    if cell in cells.CONSTANT:
        return ["leakage"]
    timed = [(i, j) for i in reversed(range(len(deck.SLEWS_NS))) for j in reversed(range(len(deck.LOADS_PF)))]
    return timed + ["leakage"]


def by_slew(outputs):
    """{slew index: [(placed, found, seconds) of each load]} of one cell's timing decks."""
    missing = [(i, j) for i in range(len(deck.SLEWS_NS)) for j in range(len(deck.LOADS_PF)) if (i, j) not in outputs]
    if missing:
        raise measure.MeasureError(f"no timing deck at slew and load index {missing[0]}")
    return {i: [outputs[(i, j)] for j in range(len(deck.LOADS_PF))] for i in range(len(deck.SLEWS_NS))}


def flop_search(cell, corner, test, due, root):
    """One constraint search of the flip-flop, a deck of one instance a step.

    A deck of many searches steps at the union of their edges, and its time
    grows faster than the count, so each search runs on its own.
    """
    root = pathlib.Path(root)
    header = corners.header(corner, root / corners.LIMITS)
    vdd = corners.read(root / corners.LIMITS)[corner]["vdd"]
    search = flop.Search(test.good, test.bad)
    seconds = 0.0
    for _ in range(flop.SEARCH_STEPS):
        text, order = flop.search_deck(cell, header, {test: search.probe()}, {test: due})
        output, taken = run(cell, root / RUNS / cell / corner / "search" / test.name, text, root)
        seconds += taken
        found = measure.parse(output, flop.search_names(order))
        search.record(flop.passes(found, 0, test, vdd))
    return search.result(), flop.SEARCH_STEPS, seconds


# ----------------------------------------------------------------------------
# Tables of one cell at one corner
# ----------------------------------------------------------------------------

def assemble(cell, vdd, outputs):
    """Characterisation result from the parsed runs, keyed by (slew, load) index and 'leakage'."""
    inputs, _, _ = cells.LOGIC[cell]
    arcs = {pin: {edge: {kind: [[None] * len(deck.LOADS_PF) for _ in deck.SLEWS_NS]
                         for kind in ("delay", "transition", "energy")}
                  for edge in ("rise", "fall")} for pin in inputs}
    charges = {pin: [] for pin in inputs}

    decks = by_slew(outputs)
    for i, slew in enumerate(deck.SLEWS_NS):
        points = {}
        for placed, found, _ in decks[i]:
            for instance in placed:
                result = measure.instance(found, instance, slew, vdd)
                j = deck.LOADS_PF.index(instance.load)
                by_state = points.setdefault((instance.pin, j), {})
                if instance.side in by_state:
                    raise measure.MeasureError(f"{cell}: two instances of pin {instance.pin} at {instance.load} pF "
                                               f"and slew {slew} ns")
                by_state[instance.side] = result
                if i == len(deck.SLEWS_NS) // 2 and j == len(deck.LOADS_PF) // 2:
                    charges[instance.pin].append(result["capacitance"])
        for (pin, j), by_state in points.items():
            for edge in ("rise", "fall"):
                chosen = measure.slowest(by_state, edge)
                arcs[pin][edge]["delay"][i][j] = chosen["delay"]
                arcs[pin][edge]["transition"][i][j] = chosen["transition"]
                arcs[pin][edge]["energy"][i][j] = measure.mean_energy(by_state, edge)

    placed, found, _ = outputs["leakage"]
    capacitance = {pin: {edge: sum(sample[edge] for sample in samples) / len(samples) for edge in ("rise", "fall")}
                   for pin, samples in charges.items()}
    return {"arcs": arcs, "capacitance": capacitance, "leakage": measure.leakage(found, len(placed), vdd),
            "runs": len(outputs), "seconds": sum(output[2] for output in outputs.values())}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def areas(root):
    found = {}
    for cell in list(cells.PHYSICAL) + list(cells.LOGIC) + list(cells.CONSTANT) + list(cells.SEQUENTIAL) \
            + list(cml.BLOCKS):
        path = pathlib.Path(root) / "build" / "lef" / f"{cell}.lef"
        if not path.is_file():
            raise CharError(f"no LEF {path}; run make lef")
        width, height, _ = lef.read_macros(path.read_text())[cell]
        found[cell] = width * height
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.char", description="characterise the row cells")
    parser.add_argument("--corner", action="append", help="default: every locked corner")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--record", default="build/reports/char.md")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    root = pathlib.Path(".")
    start = time.monotonic()
    try:
        locked = corners.read()
        names = args.corner or list(locked)
        unknown = [name for name in names if name not in locked]
        if unknown:
            raise CharError(f"no locked corner {' '.join(unknown)}")
        sizes = areas(root)
        blocks = {cell: lef.read_ports(root / NETLISTS / f"{cell}.spice", cell) for cell in cml.BLOCKS}
        every = list(cells.SEQUENTIAL) + list(cells.LOGIC) + list(cells.CONSTANT)
        work = [(cell, corner, point) for cell in every for corner in names for point in points(cell)]
        pool = concurrent.futures.ThreadPoolExecutor(max(1, args.workers))
        try:
            futures = {key: pool.submit(job, *key, root) for key in work}
            pins = {(cell, corner): pool.submit(block_job, cell, corner, root)
                    for cell in blockpins.CMOS_INPUTS for corner in names}

            # the searches need the CLK to Q delays of their own corner
            timing, searches = {}, {}
            for corner in names:
                for cell in cells.SEQUENTIAL:
                    mine = {point: futures[(cell, corner, point)].result()
                            for point in points(cell) if point != "leakage"}
                    timing[(cell, corner)] = flop.assemble_timing(by_slew(mine), locked[corner]["vdd"])
                    references = flop.references(timing[(cell, corner)][0])
                    for test in flop.tests():
                        searches[(cell, corner, test)] = pool.submit(flop_search, cell, corner, test,
                                                                     flop.deadline(test, references), root)
            outputs = {key: future.result() for key, future in futures.items()}
            constraints = {key: future.result() for key, future in searches.items()}
            block_pins = {key: future.result() for key, future in pins.items()}
        finally:
            pool.shutdown(wait=True, cancel_futures=True)

        record = ["| cell | corner | ngspice runs | ngspice time (s) |", "|---|---|---|---|"]
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in names:
            vdd = locked[corner]["vdd"]
            results, flops, constants = {}, {}, {}
            for cell in cells.LOGIC:
                mine = {point: outputs[(cell, corner, point)] for point in points(cell)}
                results[cell] = assemble(cell, vdd, mine)
                record.append(f"| {cell} | {corner} | {results[cell]['runs']} | {results[cell]['seconds']:.1f} |")
            for cell in cells.CONSTANT:
                placed, found, seconds = outputs[(cell, corner, "leakage")]
                constants[cell] = measure.leakage(found, len(placed), vdd)
                record.append(f"| {cell} | {corner} | 1 | {seconds:.1f} |")
            for cell in cells.SEQUENTIAL:
                arcs, energy, capacitance = timing[(cell, corner)]
                mine = {test: constraints[(cell, corner, test)] for test in flop.tests()}
                placed, found, _ = outputs[(cell, corner, "leakage")]
                flops[cell] = {"arcs": arcs, "energy": energy, "capacitance": capacitance,
                               "constraints": flop.constraint_tables({test: value for test, (value, _, _)
                                                                      in mine.items()}),
                               "leakage": flop.leakage_check(found, placed, vdd)}
                runs = len(points(cell)) + sum(steps for _, steps, _ in mine.values())
                seconds = (sum(outputs[(cell, corner, point)][2] for point in points(cell))
                           + sum(taken for _, _, taken in mine.values()))
                record.append(f"| {cell} | {corner} | {runs} | {seconds:.1f} |")
            for cell in blockpins.CMOS_INPUTS:
                record.append(f"| {cell} | {corner} | 1 | {block_pins[(cell, corner)][1]:.1f} |")
            loads = {cell: block_pins[(cell, corner)][0] for cell in blockpins.CMOS_INPUTS}
            name = f"omvote_{corner}"
            text = liberty.library(name, locked[corner], results, sizes, f"{EXTRACTED}/*.spice", flops, constants,
                                   blocks, loads)
            (out / f"{name}.lib").write_text(text)
            print(out / f"{name}.lib")
    except (CharError, corners.CornerError, measure.MeasureError, cells.CellError, lef.LefError,
            flop.SearchError, liberty.LibertyError, ngspice.SimulationError, blockpins.BlockPinError,
            OSError) as error:
        print(f"omvote.char: {error}", file=sys.stderr)
        return 1

    record.append("")
    total = len(work) + len(block_pins) + sum(steps for _, steps, _ in constraints.values())
    record.append(f"{total} ngspice runs on {args.workers} workers, wall time {time.monotonic() - start:.1f} s")
    path = pathlib.Path(args.record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(record) + "\n")
    print("\n".join(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
