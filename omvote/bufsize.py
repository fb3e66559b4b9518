# ============================================================================
# bufsize.py : om_buf_2 first stage against its path delay
# ============================================================================

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

from omvote import delay, sizing
from omvote.char import measure

DECK       = "bench/buf_size.sp"
CORNERS    = ("typ_3p30V_25C", "slow_3p00V_125C")
CHOSEN_AT  = "typ_3p30V_25C"
EDGES      = ("fall", "rise")
CANDIDATE  = re.compile(r"^n(\d{3})$")
WIDTH_TOL  = 0.0025                  # um, half the 5 nm grid


class SizeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

def stage_widths(line):
    """(wn, wp) in um of one stage instance line of the deck."""
    values = dict(word.split("=", 1) for word in line.split()[1:] if "=" in word)
    try:
        return float(values["wn"]), float(values["wp"])
    except (KeyError, ValueError):
        raise SizeError(f"the stage line names no wn and wp in um: {line.strip()}") from None


def candidates(deck_text):
    """First-stage NMOS finger widths in um, named as the deck's chains.

    Each chain's first stage must simulate the widths its name gives, at
    om_inv_1's P to N ratio, and its output stage the drawn output stage.
    """
    lines = {}
    for line in deck_text.splitlines():
        match = re.match(r"^x([so])_(\S+)\s", line)
        if match:
            lines.setdefault(match.group(2), {})[match.group(1)] = line
    found = {}
    for name in sorted(lines):
        match = CANDIDATE.match(name)
        if not match:
            raise SizeError(f"chain {name} of the deck names no finger width")
        finger = int(match.group(1)) / 1000
        if set(lines[name]) != {"s", "o"}:
            raise SizeError(f"chain {name} of the deck lacks its first or its output stage")
        wn, wp = stage_widths(lines[name]["s"])
        want = (sizing.BUF_FINGERS * finger, sizing.BUF_FINGERS * finger * sizing.INV_WP / sizing.INV_WN)
        if abs(wn - want[0]) > WIDTH_TOL or abs(wp - want[1]) > WIDTH_TOL:
            raise SizeError(f"chain {name} simulates a first stage of {wn}/{wp} um, its name gives "
                            f"{want[0]:.2f}/{want[1]:.2f} um")
        wn, wp = stage_widths(lines[name]["o"])
        if abs(wn - sizing.BUF_WN2) > WIDTH_TOL or abs(wp - sizing.BUF_WP2) > WIDTH_TOL:
            raise SizeError(f"chain {name} simulates an output stage of {wn}/{wp} um, the drawn one is "
                            f"{sizing.BUF_WN2}/{sizing.BUF_WP2} um")
        found[name] = finger
    if len(found) < 2:
        raise SizeError("the deck holds fewer than two candidates")
    return found


def drawn():
    """Name of the drawn first stage, or a fault if its ratio is not the deck's."""
    finger = round(sizing.BUF_WN1 / sizing.BUF_FINGERS, 3)
    if abs(sizing.BUF_WP1 / sizing.BUF_WN1 - sizing.INV_WP / sizing.INV_WN) > 1e-6:
        raise SizeError(f"the drawn first stage {sizing.BUF_WN1}/{sizing.BUF_WP1} um has another P to N ratio "
                        f"than om_inv_1")
    return f"n{round(finger * 1000):03d}"


# ----------------------------------------------------------------------------
# Output and judgement
# ----------------------------------------------------------------------------

def parse(text, names):
    """{candidate: {edge: delay in s}} from ngspice output."""
    wanted = [f"{name}_{edge}" for name in names for edge in EDGES]
    try:
        found = measure.parse(text, wanted)
    except measure.MeasureError as error:
        raise SizeError(str(error)) from None
    delays = {}
    for name in names:
        for edge in EDGES:
            value = found[f"{name}_{edge}"][0]
            if value <= 0:
                raise SizeError(f"{name}_{edge} is {value}, not a delay")
            delays.setdefault(name, {})[edge] = value
    return delays


def mean(delays):
    return (delays["fall"] + delays["rise"]) / 2


def least(delays):
    """The candidate of least mean delay; a tie is refused."""
    if not delays:
        raise SizeError("no candidate to judge")
    ranked = sorted(delays, key=lambda name: mean(delays[name]))
    if len(ranked) > 1 and mean(delays[ranked[0]]) == mean(delays[ranked[1]]):
        raise SizeError(f"{ranked[0]} and {ranked[1]} tie for the least delay")
    return ranked[0]


def faults(results, chosen):
    """The drawn first stage must be the least at the corner that chose it."""
    if CHOSEN_AT not in results:
        raise SizeError(f"no run at {CHOSEN_AT}")
    if chosen not in results[CHOSEN_AT]:
        return [f"the drawn first stage {chosen} is not a candidate of {DECK}"]
    best = least(results[CHOSEN_AT])
    if best != chosen:
        return [f"the drawn first stage {chosen} is not the least at {CHOSEN_AT}; {best} is"]
    return []


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_corner(corner, root="."):
    from omvote import ngspice

    run_dir = pathlib.Path(root) / "build" / "run" / "bufsize" / corner
    try:
        deck = delay.prepare(corner, run_dir, root, DECK, ("om_inv_1",))
    except delay.DelayError as error:
        raise SizeError(str(error)) from None
    names = candidates(deck.read_text())
    return parse(ngspice.run(deck, run_dir), names)


def table(results, chosen):
    first = next(iter(results.values()))
    rows = ["| first stage NMOS / PMOS (um) | " + " | ".join(f"{corner} fall / rise / mean (ps)" for corner in results)
            + " |", "|---|" + "---|" * len(results)]
    for name in sorted(first):
        finger = int(name[1:]) / 1000
        label = f"{2 * finger:.2f} / {2 * finger * sizing.INV_WP / sizing.INV_WN:.2f}"
        label += " (drawn)" if name == chosen else ""
        cells = [f"{delays[name]['fall'] * 1e12:.1f} / {delays[name]['rise'] * 1e12:.1f} / "
                 f"{mean(delays[name]) * 1e12:.1f}" for delays in results.values()]
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.bufsize", description="om_buf_2 first stage against its delay")
    parser.parse_args(argv)
    try:
        chosen = drawn()
        workers = max(1, min(len(CORNERS), len(os.sched_getaffinity(0))))
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            results = dict(zip(CORNERS, pool.map(run_corner, CORNERS)))
        found = faults(results, chosen)
    except (SizeError, RuntimeError, OSError) as error:
        print(f"omvote.bufsize: {error}", file=sys.stderr)
        return 1

    print("# om_buf_2 first stage, pre-layout\n")
    print(f"Written by omvote.bufsize from {DECK} on om_inv_1's xschem netlist. An om_inv_1 driver takes a straight "
          "ramp of 200 ps from 20 to 80 % and drives the first stage, and the output stage (1.20 / 4.08 um) drives "
          "10 fF. Each delay runs from the driver's input to X at half the supply.\n")
    print(table(results, chosen))
    print()
    for corner, delays in results.items():
        best = least(delays)
        print(f"- {corner}: least mean delay {mean(delays[best]) * 1e12:.1f} ps with an NMOS finger of "
              f"{int(best[1:]) / 1000} um")
    for fault in found:
        print(f"omvote.bufsize: {fault}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
