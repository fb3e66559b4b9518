# ============================================================================
# measure.py : ngspice measures of the characteriser, read and judged
# ============================================================================

import math
import re

from omvote.char import deck

LINE  = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)(.*)$", re.I)
TARG  = re.compile(r"\btarg\s*=\s*(\S+)", re.I)

# A tie cell has no biased junction in either state, and ngspice gives its
# supply current as noise of either sign near 1e-17 A, 4 decades under
# om_inv_1's. Currents under this floor are taken as no leakage at all.
RESOLUTION_A = 1e-15


class MeasureError(Exception):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"unparsed value in: {line.strip()}") from None
    if not math.isfinite(value):
        raise MeasureError(f"value is not finite in: {line.strip()}")
    return value


def parse(text, wanted):
    """{name: (value, targ or None)} of every wanted measure in ngspice output."""
    wanted, found = set(wanted), {}
    for line in text.splitlines():
        head = line.strip().split("=")[0].strip().lower()
        if head not in wanted:
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed measure line: {line.strip()}")
        targ = TARG.search(match.group(3))
        if head in found:
            raise MeasureError(f"{head} printed twice")
        found[head] = (number(match.group(2), line), number(targ.group(1), line) if targ else None)
    missing = sorted(wanted - set(found))
    if missing:
        shown = " ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        raise MeasureError(f"no value for {len(missing)} missing measures: {shown}")
    return found


# ----------------------------------------------------------------------------
# One instance of a transition deck
# ----------------------------------------------------------------------------

def instance(found, placed, slew_ns, vdd):
    """Delays, transitions and energies of one instance, in s, J and F.

    Each crossing must fall inside the window of its edge, so that an output
    still moving when the next input edge starts is refused, not measured.
    """
    k = placed.index
    first, second, stop = deck.timing(slew_ns)
    ends = {placed.first: second * 1e-9, placed.second: stop * 1e-9}
    starts = {placed.first: first * 1e-9, placed.second: second * 1e-9}
    result = {}
    for edge in ("rise", "fall"):
        e = edge[0]
        for kind in ("d", "t"):
            value, targ = found[f"k{k}_{kind}{e}"]
            if value <= 0:
                raise MeasureError(f"k{k}_{kind}{e} is {value:g} s, not a time")
            if targ is None or not starts[edge] < targ < ends[edge]:
                raise MeasureError(f"k{k}_{kind}{e}: the output crosses at {targ} s, "
                                   f"outside its window {starts[edge]:g} to {ends[edge]:g} s")
        window = ends[edge] - starts[edge]
        charge = -found[f"k{k}_q{e}"][0]
        leakage = -found[f"k{k}_l{e}"][0] * window
        load = placed.load * 1e-12 * vdd if edge == "rise" else 0.0
        result[edge] = {
            "delay":      found[f"k{k}_d{e}"][0],
            "transition": found[f"k{k}_t{e}"][0],
            # supply energy less leakage, and less the load's CV2 where the supply charges it
            "energy":     vdd * (charge - leakage - load),
        }
    result["capacitance"] = {"rise": abs(found[f"k{k}_cinr"][0]) / vdd,
                             "fall": abs(found[f"k{k}_cinf"][0]) / vdd}
    return result


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def slowest(by_state, edge):
    """The delay and transition of an arc at the slowest side state.

    by_state maps each side state that the arc allows to its instance
    result at one table point; the state with the longest delay wins, and
    the transition is the longest of all states.
    """
    if not by_state:
        raise MeasureError("no side state to choose from")
    state = max(by_state, key=lambda key: by_state[key][edge]["delay"])
    return {"state": state,
            "delay": by_state[state][edge]["delay"],
            "transition": max(result[edge]["transition"] for result in by_state.values())}


def mean_energy(by_state, edge):
    return sum(result[edge]["energy"] for result in by_state.values()) / len(by_state)


def leakage(found, count, vdd):
    """Leakage power in W of each input state of a leakage deck."""
    powers = []
    for s in range(count):
        current = found[f"s{s}_i"][0]
        if abs(current) < RESOLUTION_A:
            current = 0.0
        if current > 0:
            raise MeasureError(f"s{s}_i is {current:g} A: the supply sinks current in state {s}")
        powers.append(-current * vdd)
    return powers
