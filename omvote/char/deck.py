# ============================================================================
# deck.py : ngspice decks of the characteriser
# ============================================================================

from dataclasses import dataclass

from omvote.char import cells

# ----------------------------------------------------------------------------
# Table grid and stimulus
# ----------------------------------------------------------------------------

SLEWS_NS   = (0.05, 0.1, 0.2, 0.4, 0.8)          # input transition, 20 to 80 %
LOADS_PF   = (0.002, 0.005, 0.01, 0.02, 0.05)    # output load
SLEW_SHARE = 0.6                                 # share of the swing from 20 to 80 %
START_NS   = 1.0                                 # first input edge
SETTLE_NS  = 3.0                                 # quiet time after each input ramp
STEP_NS    = 0.01                                  # longest step; 20 ps moved transitions 1.6 % from 5 ps
STEADY_NS  = 0.05                                # steady current read this long before a window ends


@dataclass(frozen=True)
class Instance:
    index: int
    pin:   str
    sense: str
    side:  tuple            # ((pin, level), ...)
    load:  float            # pF

    @property
    def first(self):
        """Output edge that follows the rising input edge."""
        return "fall" if self.sense == "negative_unate" else "rise"

    @property
    def second(self):
        return "rise" if self.first == "fall" else "fall"


def ramp(slew_ns):
    """Rail-to-rail time of the straight input ramp."""
    return round(slew_ns / SLEW_SHARE, 6)


def timing(slew_ns):
    """(first edge, second edge, stop) in ns; each window runs to the next edge."""
    first = START_NS
    second = round(first + ramp(slew_ns) + SETTLE_NS, 6)
    return first, second, round(second + ramp(slew_ns) + SETTLE_NS, 6)


def instances(cell, loads=LOADS_PF):
    found = []
    for pin, sense, sides in cells.arcs(cell):
        for side in sides:
            for load in loads:
                found.append(Instance(len(found), pin, sense, tuple(side.items()), load))
    return found


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def names(instance):
    """Measure names of one instance, by output edge: delay, transition,
    supply charge of the window, steady supply current at its end, and the
    input charge of the rising (cinr) and falling (cinf) input edge."""
    k = instance.index
    found = []
    for edge in ("rise", "fall"):
        found += [f"k{k}_d{edge[0]}", f"k{k}_t{edge[0]}", f"k{k}_q{edge[0]}", f"k{k}_l{edge[0]}"]
    return found + [f"k{k}_cinr", f"k{k}_cinf"]


def transition_deck(cell, header, slew_ns, loads=LOADS_PF):
    """Deck of every arc, side state and load at one input slew."""
    inputs, _, _ = cells.LOGIC[cell]
    first, second, stop = timing(slew_ns)
    rise = ramp(slew_ns)
    placed = instances(cell, loads)
    lines = [f"* {cell} at an input slew of {slew_ns} ns: delay, transition, energy, input charge",
             header,
             f".include {cell}.spice",
             ".param half = {vsupply / 2}",
             ".param low  = {0.2 * vsupply}",
             ".param high = {0.8 * vsupply}",
             ""]

    # one supply, driver and load an instance
    for instance in placed:
        k, side = instance.index, dict(instance.side)
        nodes = [f"in{k}" if pin == instance.pin else (f"vdd{k}" if side[pin] else "0") for pin in inputs]
        lines += [f"vdd{k} vdd{k} 0 {{vsupply}}",
                  f"vin{k} in{k} 0 pwl(0 0 {first}n 0 {first + rise:.6g}n {{vsupply}} "
                  f"{second}n {{vsupply}} {second + rise:.6g}n 0)",
                  f"x{k} {' '.join(nodes)} out{k} vdd{k} 0 {cell}",
                  f"c{k} out{k} 0 {instance.load}p"]
    lines += ["", f".tran {STEP_NS}n {stop}n", ""]

    # measures
    for instance in placed:
        k = instance.index
        windows = {instance.first: ("rise", first, second), instance.second: ("fall", second, stop)}
        for edge, (cause, start, end) in windows.items():
            e = edge[0]
            lines += [
                f".meas tran k{k}_d{e} trig v(in{k}) val=half {cause}=1 targ v(out{k}) val=half {edge}=1",
                f".meas tran k{k}_t{e} trig v(out{k}) val={'low' if edge == 'rise' else 'high'} {edge}=1 "
                f"targ v(out{k}) val={'high' if edge == 'rise' else 'low'} {edge}=1",
                f".meas tran k{k}_q{e} integ i(vdd{k}) from={start}n to={end}n",
                f".meas tran k{k}_l{e} find i(vdd{k}) at={end - STEADY_NS:.6g}n",
            ]
        lines += [f".meas tran k{k}_cinr integ i(vin{k}) from={first}n to={second}n",
                  f".meas tran k{k}_cinf integ i(vin{k}) from={second}n to={stop}n"]
    lines += [".end", ""]
    return "\n".join(lines), placed


def leakage_deck(cell, header):
    """Deck of the supply current in every input state."""
    inputs, _, _ = cells.pins(cell)
    every = cells.states(inputs)
    lines = [f"* {cell} supply current in every input state", header, f".include {cell}.spice", ""]
    for s, state in enumerate(every):
        nodes = [f"vdd{s}" if state[pin] else "0" for pin in inputs]
        lines += [f"vdd{s} vdd{s} 0 {{vsupply}}", f"x{s} {' '.join(nodes)} out{s} vdd{s} 0 {cell}"]
    lines += ["", ".tran 0.1n 2n", ""]
    lines += [f".meas tran s{s}_i find i(vdd{s}) at=2n" for s in range(len(every))]
    lines += [".end", ""]
    return "\n".join(lines), every
