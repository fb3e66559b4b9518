# ============================================================================
# delay.py : om_maj3_1 pre-layout delay against om_inv_1
# ============================================================================

import argparse
import concurrent.futures
import os
import pathlib
import shutil
import sys

from omvote import corners, ngspice
from omvote.char import measure

DECK     = "bench/maj3_delay.sp"
CELLS    = ("om_inv_1", "om_maj3_1")
CORNERS  = ("typ_3p30V_25C", "slow_3p00V_125C")
CASES    = ("a_b0c1", "a_b1c0", "b_a0c1", "b_a1c0", "c_a0b1", "c_a1b0")
EDGES    = ("fall", "rise")
REFERENCE = "inv"
PENDING  = "signoff/pending"
KEY      = "maj3_delay"


class DelayError(Exception):
    pass


def names():
    """Every measure the deck must print, reference first."""
    return [f"{REFERENCE}_{edge}" for edge in EDGES] + [f"{case}_{edge}" for case in CASES for edge in EDGES]


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def parse(text):
    """{measure: delay in s} of every expected measure in ngspice output."""
    try:
        found = measure.parse(text, names())
    except measure.MeasureError as error:
        raise DelayError(str(error)) from None
    for name, (value, _) in found.items():
        if value <= 0:
            raise DelayError(f"{name} is {value}, not a delay")
    return {name: value for name, (value, _) in found.items()}


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def misses(delays):
    """Voter cases slower than the inverter's delay of the same output edge."""
    found = []
    for case in CASES:
        for edge in EDGES:
            value, limit = delays[f"{case}_{edge}"], delays[f"{REFERENCE}_{edge}"]
            if value > limit:
                found.append(f"{case}_{edge}")
    return found


def worst(delays):
    """The slowest voter case as (measure, delay)."""
    cases = [(name, value) for name, value in delays.items() if not name.startswith(REFERENCE + "_")]
    if not cases:
        raise DelayError("no voter case to judge")
    return max(cases, key=lambda item: item[1])


def listed(path=PENDING):
    """Keys of the pending rows of this bench."""
    if not pathlib.Path(path).is_file():
        raise DelayError(f"no pending list {path}")
    keys = set()
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and words[0].startswith(KEY + ":"):
            parts = words[0].split(":")
            if len(parts) != 3 or parts[1] not in CORNERS or parts[2] not in names()[len(EDGES):]:
                raise DelayError(f"{path}: {words[0]} names no corner and case of this bench")
            keys.add(words[0])
    return keys


def reconcile(results, keys):
    """Faults between the misses found and the rows listed for them."""
    found = {f"{KEY}:{corner}:{name}" for corner, delays in results.items() for name in misses(delays)}
    faults = [f"miss not in {PENDING}: {key}" for key in sorted(found - keys)]
    faults += [f"row in {PENDING} with no miss under it: {key}" for key in sorted(keys - found)]
    return faults


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def prepare(corner, run_dir, root=".", deck=DECK, cells=CELLS):
    """Run folder with a deck, its corner and the cells' netlists."""
    root = pathlib.Path(root)
    try:
        lines = corners.header(corner, root / corners.LIMITS)
    except corners.CornerError as error:
        raise DelayError(str(error)) from None
    netlists = {cell: root / "build" / "netlist" / f"{cell}.spice" for cell in cells}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise DelayError(f"no netlist {netlist}; run make netlist")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    (run_dir / "corner.inc").write_text(lines)
    shutil.copyfile(root / deck, run_dir / pathlib.Path(deck).name)
    for cell, netlist in netlists.items():
        try:
            text = ngspice.simulation_netlist(netlist.read_text())
        except ngspice.SimulationError as error:
            raise DelayError(str(error)) from None
        (run_dir / f"{cell}.spice").write_text(text)
    return run_dir / pathlib.Path(deck).name


def run_corner(corner, root="."):
    run_dir = pathlib.Path(root) / "build" / "run" / "delay" / "om_maj3_1" / corner / "tran"
    deck = prepare(corner, run_dir, root)
    return parse(ngspice.run(deck, run_dir))


def table(results):
    rows = ["| case | output | " + " | ".join(f"{corner} (ps) | om_inv_1 (ps) | ratio" for corner in results) + " |",
            "|---|---|" + "---|---|---|" * len(results)]
    for case in CASES:
        inputs = case.split("_")
        switching = inputs[0].upper()
        sides = ", ".join(f"{pin.upper()}={level}" for pin, level in zip(inputs[1][0::2], inputs[1][1::2]))
        for edge in EDGES:
            cells = []
            for delays in results.values():
                value, limit = delays[f"{case}_{edge}"], delays[f"{REFERENCE}_{edge}"]
                mark = " (miss)" if value > limit else ""
                cells.append(f"{value * 1e12:.1f}{mark} | {limit * 1e12:.1f} | {value / limit:.2f}")
            source = "rise" if edge == "fall" else "fall"
            rows.append(f"| {switching} {source}, {sides} | Y {edge} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.delay", description="om_maj3_1 delay against om_inv_1")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: both corners")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    try:
        keys = listed()
        workers = max(1, min(len(corners), len(os.sched_getaffinity(0))))
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            results = dict(zip(corners, pool.map(run_corner, corners)))
    except (DelayError, RuntimeError, OSError) as error:
        print(f"omvote.delay: {error}", file=sys.stderr)
        return 1

    print("# om_maj3_1 delay against om_inv_1, pre-layout\n")
    print("Written by omvote.delay from bench/maj3_delay.sp on the xschem netlists. "
          "Load 10 fF, straight input ramp of 250 ps from rail to rail, delay from input to output at half the supply.\n")
    print(table(results))
    print()
    for corner, delays in results.items():
        name, value = worst(delays)
        print(f"- {corner}: worst case {name}, {value * 1e12:.1f} ps; "
              f"{len(misses(delays))} of {len(CASES) * len(EDGES)} cases slower than om_inv_1")

    # only the cases of the corners run here are compared with the list
    keys = {key for key in keys if key.split(":")[1] in corners}
    faults = reconcile(results, keys)
    for fault in faults:
        print(f"omvote.delay: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
