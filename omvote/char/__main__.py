# ============================================================================
# __main__.py : characterise the row cells and write their Liberty
# ============================================================================

import argparse
import concurrent.futures
import os
import pathlib
import shutil
import sys
import time

from omvote import corners, lef, ngspice
from omvote.char import cells, deck, flop, liberty, measure

EXTRACTED = "build/extracted"
RUNS      = "build/run/char"


class CharError(Exception):
    pass


# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------

def run(cell, folder, text, root):
    """Run one deck in a fresh folder beside the cell's extracted netlist."""
    netlist = pathlib.Path(root) / EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise CharError(f"no extracted netlist {netlist}; run signoff extract first")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copyfile(netlist, folder / f"{cell}.spice")
    (folder / "deck.sp").write_text(text)
    start = time.monotonic()
    output = ngspice.run(folder / "deck.sp", folder)
    return output, time.monotonic() - start


def job(cell, corner, point, root):
    """One deck of a cell; point is a slew index or 'leakage'."""
    root = pathlib.Path(root)
    header = corners.header(corner, root / corners.LIMITS)
    sequential = cell in cells.SEQUENTIAL
    if point == "leakage":
        text, placed = (flop if sequential else deck).leakage_deck(cell, header)
        kinds = ("i", "q") if sequential else ("i",)
        wanted = [f"s{s}_{kind}" for s in range(len(placed)) for kind in kinds]
    elif sequential:
        text, placed = flop.timing_deck(cell, header, deck.SLEWS_NS[point])
        wanted = [name for instance in placed for name in flop.timing_names(instance.index)]
    else:
        text, placed = deck.transition_deck(cell, header, deck.SLEWS_NS[point])
        wanted = [name for instance in placed for name in deck.names(instance)]
    folder = root / RUNS / cell / corner / (point if point == "leakage" else f"slew{point}")
    output, seconds = run(cell, folder, text, root)
    return placed, measure.parse(output, wanted), seconds


def flop_search(cell, corner, root, references):
    """Every constraint search of the flip-flop, one deck a step."""
    root = pathlib.Path(root)
    header = corners.header(corner, root / corners.LIMITS)
    vdd = corners.read(root / corners.LIMITS)[corner]["vdd"]
    searches = {test: flop.Search(test.good, test.bad) for test in flop.tests()}
    deadlines = {test: flop.deadline(test, references) for test in searches}
    seconds = 0.0
    for step in range(flop.SEARCH_STEPS):
        probes = {test: search.probe() for test, search in searches.items()}
        text, order = flop.search_deck(cell, header, probes, deadlines)
        output, taken = run(cell, root / RUNS / cell / corner / f"search{step}", text, root)
        seconds += taken
        found = measure.parse(output, flop.search_names(order))
        for k, test in enumerate(order):
            searches[test].record(flop.passes(found, k, test, vdd))
    return {test: search.result() for test, search in searches.items()}, flop.SEARCH_STEPS, seconds


# ----------------------------------------------------------------------------
# Tables of one cell at one corner
# ----------------------------------------------------------------------------

def assemble(cell, vdd, outputs):
    """Characterisation result from the parsed runs, keyed by slew index and 'leakage'."""
    inputs, _, _ = cells.LOGIC[cell]
    arcs = {pin: {edge: {kind: [[None] * len(deck.LOADS_PF) for _ in deck.SLEWS_NS]
                         for kind in ("delay", "transition", "energy")}
                  for edge in ("rise", "fall")} for pin in inputs}
    charges = {pin: [] for pin in inputs}

    for i, slew in enumerate(deck.SLEWS_NS):
        placed, found, _ = outputs[i]
        points = {}
        for instance in placed:
            result = measure.instance(found, instance, slew, vdd)
            j = deck.LOADS_PF.index(instance.load)
            points.setdefault((instance.pin, j), {})[instance.side] = result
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
    for cell in list(cells.PHYSICAL) + list(cells.LOGIC) + list(cells.SEQUENTIAL):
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
        points = list(range(len(deck.SLEWS_NS))) + ["leakage"]
        work = [(cell, corner, point) for corner in names for cell in list(cells.LOGIC) + list(cells.SEQUENTIAL)
                for point in points]
        with concurrent.futures.ThreadPoolExecutor(max(1, args.workers)) as pool:
            futures = {key: pool.submit(job, *key, root) for key in work}
            outputs = {key: future.result() for key, future in futures.items()}

            # the searches need the CLK to Q delays of their own corner
            timing = {}
            for corner in names:
                for cell in cells.SEQUENTIAL:
                    mine = {i: outputs[(cell, corner, i)] for i in range(len(deck.SLEWS_NS))}
                    timing[(cell, corner)] = flop.assemble_timing(mine, locked[corner]["vdd"])
            searches = {key: pool.submit(flop_search, *key, root, flop.references(value[0]))
                        for key, value in timing.items()}
            constraints = {key: future.result() for key, future in searches.items()}

        record = ["| cell | corner | ngspice runs | ngspice time (s) |", "|---|---|---|---|"]
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in names:
            vdd = locked[corner]["vdd"]
            results, flops = {}, {}
            for cell in cells.LOGIC:
                mine = {point: outputs[(cell, corner, point)] for point in points}
                results[cell] = assemble(cell, vdd, mine)
                record.append(f"| {cell} | {corner} | {results[cell]['runs']} | {results[cell]['seconds']:.1f} |")
            for cell in cells.SEQUENTIAL:
                arcs, energy, capacitance = timing[(cell, corner)]
                values, steps, search_seconds = constraints[(cell, corner)]
                placed, found, leak_seconds = outputs[(cell, corner, "leakage")]
                flops[cell] = {"arcs": arcs, "energy": energy, "capacitance": capacitance,
                               "constraints": flop.constraint_tables(values),
                               "leakage": flop.leakage_check(found, placed, vdd)}
                runs = len(points) + steps
                seconds = sum(outputs[(cell, corner, point)][2] for point in points) + search_seconds
                record.append(f"| {cell} | {corner} | {runs} | {seconds:.1f} |")
            name = f"omvote_row_{corner}"
            text = liberty.library(name, locked[corner], results, sizes, f"{EXTRACTED}/*.spice", flops)
            (out / f"{name}.lib").write_text(text)
            print(out / f"{name}.lib")
    except (CharError, corners.CornerError, measure.MeasureError, cells.CellError, lef.LefError,
            flop.SearchError, ngspice.SimulationError, OSError) as error:
        print(f"omvote.char: {error}", file=sys.stderr)
        return 1

    record.append("")
    total = len(work) + sum(steps for _, steps, _ in constraints.values())
    record.append(f"{total} ngspice runs on {args.workers} workers, wall time {time.monotonic() - start:.1f} s")
    path = pathlib.Path(args.record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(record) + "\n")
    print("\n".join(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
