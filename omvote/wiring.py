# ============================================================================
# wiring.py : output wiring capacitance of the extracted blocks
# ============================================================================

import argparse
import pathlib
import sys

from omvote import lef
from omvote.cml import CELLS

OUTPUTS = ("Y", "Y_N")
FOLDER  = "build/extracted"

# Y against Y_N, the larger over the smaller
BALANCE_LIMIT_PCT = 5.0


class WiringError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def capacitors(text, cell):
    """[(net, net, fF)] of every capacitor in .subckt CELL.

    A second definition of CELL, or a subcircuit opened inside it, is
    refused, so that no capacitor of another subcircuit is counted.
    """
    found, inside, seen = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise WiringError(f"{cell}: line {number} opens a subcircuit inside .subckt {cell}")
            inside = len(words) > 1 and words[1] == cell
            if inside and seen:
                raise WiringError(f"{cell}: line {number} defines .subckt {cell} a second time")
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) != 4:
            raise WiringError(f"{cell}: line {number} is no two-node capacitor: {line.strip()}")
        try:
            value = lef.si(words[3]) * 1e15
        except lef.LefError:
            raise WiringError(f"{cell}: line {number} has an unparsed value {words[3]}") from None
        if value < 0:
            raise WiringError(f"{cell}: line {number} has a negative capacitance {words[3]}")
        found.append((words[1], words[2], value))
    if not seen:
        raise WiringError(f"the netlist has no .subckt {cell}")
    return found


def net_totals(caps):
    """{net: fF}, each capacitor counted on both of its nets."""
    totals = {}
    for first, second, value in caps:
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
    return totals


def total(caps):
    """All wiring capacitance of the cell, each capacitor once, in fF."""
    return sum(value for _, _, value in caps)


def balance_pct(first, second):
    """The larger of two capacitances over the smaller, less one, in %."""
    small, large = sorted((first, second))
    if small <= 0:
        raise WiringError(f"no capacitance to compare: {first} and {second} fF")
    return 100 * (large / small - 1)


def outputs(text, cell):
    """(Y fF, Y_N fF, balance %) of one extracted cell."""
    totals = net_totals(capacitors(text, cell))
    missing = [net for net in OUTPUTS if totals.get(net, 0.0) <= 0]
    if missing:
        raise WiringError(f"{cell}: no wiring capacitance on {' '.join(missing)}")
    y, y_n = (totals[net] for net in OUTPUTS)
    return y, y_n, balance_pct(y, y_n)


def judge(cell, y, y_n):
    """A message when Y and Y_N differ by the limit or more, else None."""
    pct = balance_pct(y, y_n)
    if pct >= BALANCE_LIMIT_PCT:
        return f"{cell}: Y and Y_N differ by {pct:.2f} %, the limit is {BALANCE_LIMIT_PCT:g} %"
    return None


def read(cell, root="."):
    path = pathlib.Path(root) / FOLDER / f"{cell}.spice"
    if not path.is_file():
        raise WiringError(f"no extracted netlist {path}; run make extract-cml")
    return path.read_text()


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(root="."):
    """Markdown table of both cells, and the cells past the limit."""
    lines = ["# Output wiring capacitance", "",
             f"Written by omvote.wiring (make cml-wiring) from {FOLDER}, the netlists of "
             "signoff extract. Each capacitor counts on both of its nets.", "",
             "| cell | Y fF | Y_N fF | balance % | all wiring fF |", "|---|---|---|---|---|"]
    past = []
    for cell in CELLS:
        text = read(cell, root)
        y, y_n, pct = outputs(text, cell)
        lines.append(f"| {cell} | {y:.3f} | {y_n:.3f} | {pct:.2f} | {total(capacitors(text, cell)):.3f} |")
        message = judge(cell, y, y_n)
        if message:
            past.append(message)
    return "\n".join(lines) + "\n", past


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.wiring", description="Y and Y_N wiring capacitance")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        text, past = report(args.root)
    except WiringError as error:
        print(f"omvote.wiring: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    for line in past:
        print(f"omvote.wiring: {line}", file=sys.stderr)
    return 1 if past else 0


if __name__ == "__main__":
    sys.exit(main())
