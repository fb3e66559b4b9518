# ============================================================================
# flop.py : decks, measures and searches of the flip-flop
# ============================================================================

from dataclasses import dataclass

from omvote.char import cells, deck
from omvote.char import measure
from omvote.char.measure import MeasureError

# ----------------------------------------------------------------------------
# Grids and timing
# ----------------------------------------------------------------------------

CONSTRAINT_SLEWS = (0.05, 0.2, 0.8)        # ns, constrained and related pin
CONSTRAINT_LOAD  = deck.LOADS_PF[2]        # pF on Q and on Q_N during a search
SEARCH_STEPS     = 8
SEARCH_RANGE     = (-0.5, 1.5)             # ns, setup, hold, recovery, removal
WIDTH_RANGE      = (0.05, 2.5)             # ns, pulse widths
PUSHOUT          = 1.10                    # an output this much later than the table fails
SEARCH_STEP_NS   = 0.05                    # longest step of the search decks
EVENT_GAP_NS     = 3.0                     # quiet time between events of a timing deck
RELEASE_NS       = 0.8                     # RESET_B rises at the start of a search deck
FIRST_EDGE_NS    = 2.5                     # CLK edge that stores a 1 before the test
FIRST_FALL_NS    = 4.0
TEST_NS          = 7.0                     # the edge under test
STOP_NS          = 9.5

SETUP_HOLD = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
RESET      = ("recovery", "removal")
WIDTHS     = ("width_clk_high", "width_clk_low", "width_reset_low")


class SearchError(Exception):
    pass


def pwl(start, events, ramp):
    """PWL text of a rail-to-rail signal; events are (50 % time, level) in ns.

    Two edges closer than one ramp meet before either reaches its rail, and
    the signal turns where they meet, as a narrow pulse does.
    """
    times = [time for time, _ in events]
    if len(set(times)) != len(times):
        raise SearchError(f"two edges at one time among {sorted(times)}")
    points, level, previous = [(0.0, float(start))], start, None
    for time, target in sorted(events):
        if target == level:
            continue
        begin, end = time - ramp / 2, time + ramp / 2
        if previous is not None and begin < previous + ramp / 2:
            if time <= previous:
                raise SearchError(f"two edges at {previous:g} and {time:g} ns")
            meet = (previous + time) / 2
            start_time, start_level = points[-2]
            share = (meet - start_time) / ramp
            points[-1] = (meet, start_level + (level - start_level) * share)
        else:
            points.append((begin, float(level)))
        points.append((end, float(target)))
        level, previous = target, time
    return "pwl(" + " ".join(f"{t:.6g}n {{vsupply * {v:.6g}}}" for t, v in points) + ")"


# ----------------------------------------------------------------------------
# Timing deck: CLK to Q and Q_N, RESET_B to Q and Q_N, energy, input charge
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timed:
    index: int
    load:  float            # pF on Q and on Q_N
    clock: int              # CLK level while RESET_B falls


def timeline(slew_ns):
    """50 % times of the events of a timing deck, one gap apart."""
    gap = deck.ramp(slew_ns) + EVENT_GAP_NS
    return [round(RELEASE_NS + k * gap, 6) for k in range(9)]


def timing_names(k):
    names = []
    for arc in ("cq_r", "cq_f", "cqn_r", "cqn_f", "rq_f", "rqn_r"):
        names += [f"f{k}_{arc}_d", f"f{k}_{arc}_t"]
    return names + [f"f{k}_{w}" for w in ("q1", "q2", "q3", "cclk", "cd", "crb")]


def timing_deck(cell, header, slew_ns, loads=deck.LOADS_PF):
    data, clock, clear, (q, q_n) = cells.SEQUENTIAL[cell]
    ramp = deck.ramp(slew_ns)
    t = timeline(slew_ns)
    placed = [Timed(k, load, level) for k, (load, level) in
              enumerate((load, level) for load in loads for level in (0, 1))]
    lines = [f"* {cell} at a related slew of {slew_ns} ns: clock and clear arcs, energy, input charge",
             header, f".include {cell}.spice",
             ".param half = {vsupply / 2}", ".param low = {0.2 * vsupply}", ".param high = {0.8 * vsupply}", ""]
    for p in placed:
        k = p.index
        clock_events = [(t[1], 1), (t[2], 0), (t[3], 1), (t[4], 0), (t[5], 1)] + ([(t[6], 0)] if p.clock == 0 else [])
        lines += [f"vdd{k} vdd{k} 0 {{vsupply}}",
                  f"vrb{k} rb{k} 0 {pwl(0, [(t[0], 1), (t[7], 0)], ramp)}",
                  f"vck{k} ck{k} 0 {pwl(0, clock_events, ramp)}",
                  f"vd{k} d{k} 0 {pwl(1, [((t[2] + t[3]) / 2, 0), ((t[4] + t[5]) / 2, 1)], ramp)}",
                  f"x{k} d{k} ck{k} rb{k} q{k} qn{k} vdd{k} 0 {cell}",
                  f"cq{k} q{k} 0 {p.load}p", f"cqn{k} qn{k} 0 {p.load}p"]
    lines += ["", f".tran {deck.STEP_NS}n {t[8]}n", ""]

    for p in placed:
        k = p.index
        # (measure, trigger, trigger edge, output, output edge, crossing number)
        for arc, trig, trig_edge, out, edge, n in (
                ("cq_r", f"ck{k}", "rise=1", f"q{k}", "rise", 1), ("cqn_f", f"ck{k}", "rise=1", f"qn{k}", "fall", 1),
                ("cq_f", f"ck{k}", "rise=2", f"q{k}", "fall", 1), ("cqn_r", f"ck{k}", "rise=2", f"qn{k}", "rise", 1),
                ("rq_f", f"rb{k}", "fall=1", f"q{k}", "fall", 2), ("rqn_r", f"rb{k}", "fall=1", f"qn{k}", "rise", 2)):
            first, last = ("low", "high") if edge == "rise" else ("high", "low")
            lines += [f".meas tran f{k}_{arc}_d trig v({trig}) val=half {trig_edge} targ v({out}) val=half {edge}={n}",
                      f".meas tran f{k}_{arc}_t trig v({out}) val={first} {edge}={n} targ v({out}) val={last} {edge}={n}"]
        for w, (start, end) in enumerate(((t[1], t[2]), (t[3], t[4]), (t[7], t[8] + ramp / 2)), 1):
            lines.append(f".meas tran f{k}_q{w} integ i(vdd{k}) from={start - ramp / 2:.6g}n to={end - ramp / 2:.6g}n")
        lines += [f".meas tran f{k}_cclk integ i(vck{k}) from={t[1] - ramp / 2:.6g}n to={t[2] - ramp / 2:.6g}n",
                  f".meas tran f{k}_cd integ i(vd{k}) from={(t[2] + t[3]) / 2 - ramp / 2:.6g}n "
                  f"to={t[3] - ramp / 2:.6g}n",
                  f".meas tran f{k}_crb integ i(vrb{k}) from={t[0] - ramp / 2:.6g}n to={t[1] - ramp / 2:.6g}n"]
    lines += [".end", ""]
    return "\n".join(lines), placed


def timing_result(found, placed, slew_ns, vdd):
    """Delays, transitions, energies and input charges of one timing instance."""
    t = timeline(slew_ns)
    ramp = deck.ramp(slew_ns)
    k = placed.index
    windows = {"cq_r": (t[1], t[2]), "cqn_f": (t[1], t[2]), "cq_f": (t[3], t[4]), "cqn_r": (t[3], t[4]),
               "rq_f": (t[7], t[8]), "rqn_r": (t[7], t[8])}
    result = {}
    for arc, (start, end) in windows.items():
        start, end = (start - ramp / 2) * 1e-9, (end - ramp / 2 if end != t[8] else end) * 1e-9
        for kind in ("d", "t"):
            value, targ = found[f"f{k}_{arc}_{kind}"]
            if value <= 0:
                raise MeasureError(f"f{k}_{arc}_{kind} is {value:g} s, not a time")
            if targ is None or not start < targ < end:
                raise MeasureError(f"f{k}_{arc}_{kind}: the output crosses at {targ} s, outside {start:g} to {end:g} s")
        result[arc] = {"delay": found[f"f{k}_{arc}_d"][0], "transition": found[f"f{k}_{arc}_t"][0]}

    # energy of each event, in which one output rises and charges its load
    # No leakage is taken off: the supply current at the end of a window
    # still carries the slow discharge of floating stack nodes, and the
    # leakage of a held state (pW) is below a thousandth of an event's energy
    # over a window of a few ns.
    load = placed.load * 1e-12 * vdd * vdd
    for w, name in ((1, "clock_rise"), (2, "clock_fall"), (3, "clear")):
        result[name] = vdd * -found[f"f{k}_q{w}"][0] - load
    result["capacitance"] = {pin: abs(found[f"f{k}_{name}"][0]) / vdd
                             for pin, name in (("CLK", "cclk"), ("D", "cd"), ("RESET_B", "crb"))}
    return result


# ----------------------------------------------------------------------------
# Leakage states
# ----------------------------------------------------------------------------

def leakage_states(cell):
    """(D, CLK, RESET_B, Q) of every state the cell can hold."""
    states = []
    for q in (0, 1):
        for clock in (0, 1):
            for data in (0, 1):
                states.append({"D": data, "CLK": clock, "RESET_B": 1, "Q": q})
    for clock in (0, 1):
        for data in (0, 1):
            states.append({"D": data, "CLK": clock, "RESET_B": 0, "Q": 0})
    return states


def held_nodes(state):
    """Levels of the storage nodes m1, m2, s1 and s2 in a held state."""
    if not state["RESET_B"]:
        m1 = state["D"] if not state["CLK"] else 0
        return {"m1": m1, "m2": 1, "s1": 0, "s2": 1}
    m1 = state["Q"] if state["CLK"] else state["D"]
    return {"m1": m1, "m2": 1 - m1, "s1": state["Q"], "s2": 1 - state["Q"]}


def leakage_deck(cell, header):
    """Operating point of every held state, each latch started at its stored level.

    A transient leaves the floating nodes of the series stacks bootstrapped
    beyond the rails for longer than a run can wait, so the supply current
    of a held state is read from a DC solution instead.
    """
    every = leakage_states(cell)
    lines = [f"* {cell} supply current in every held state", header, f".include {cell}.spice",
             "vsweep sweep 0 0", ""]
    for s, state in enumerate(every):
        levels = ["{vsupply}" if state[pin] else "0" for pin in ("D", "CLK", "RESET_B")]
        lines += [f"vdd{s} vdd{s} 0 {{vsupply}}",
                  f"vd{s} d{s} 0 {levels[0]}", f"vck{s} ck{s} 0 {levels[1]}", f"vrb{s} rb{s} 0 {levels[2]}",
                  f"x{s} d{s} ck{s} rb{s} q{s} qn{s} vdd{s} 0 {cell}",
                  ".nodeset " + " ".join(f"v(x{s}.{node})={{vsupply * {level}}}"
                                         for node, level in held_nodes(state).items())]
    lines += ["", ".dc vsweep 0 1 0.5", ""]
    for s in range(len(every)):
        lines += [f".meas dc s{s}_i find i(vdd{s}) at=0.5", f".meas dc s{s}_q find v(q{s}) at=0.5"]
    lines += [".end", ""]
    return "\n".join(lines), every


def leakage_check(found, every, vdd):
    """Leakage power in W of each state, after checking that Q holds it."""
    powers = []
    for s, state in enumerate(every):
        q = found[f"s{s}_q"][0]
        if (q > vdd / 2) != bool(state["Q"]):
            raise MeasureError(f"state {s} should hold Q = {state['Q']}, but Q is at {q:.3f} V")
        current = found[f"s{s}_i"][0]
        if current > 0:
            raise MeasureError(f"s{s}_i is {current:g} A: the supply sinks current in state {s}")
        powers.append(-current * vdd)
    return powers


# ----------------------------------------------------------------------------
# Constraint searches
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Test:
    kind:    str
    point:   tuple              # (constrained slew, related slew) in ns, or (related slew,)
    good:    float              # the end of the range that must pass
    bad:     float

    @property
    def name(self):
        return f"{self.kind}_" + "_".join(f"{value:g}" for value in self.point).replace(".", "p")


def tests():
    """Every search of the flip-flop, with its range."""
    found = []
    for kind in SETUP_HOLD + RESET:
        for constrained in CONSTRAINT_SLEWS:
            for related in CONSTRAINT_SLEWS:
                found.append(Test(kind, (constrained, related), SEARCH_RANGE[1], SEARCH_RANGE[0]))
    for kind in WIDTHS:
        for related in CONSTRAINT_SLEWS:
            found.append(Test(kind, (related,), WIDTH_RANGE[1], WIDTH_RANGE[0]))
    return found


class Search:
    """Bisection between an end that passes and one that fails.

    After a fixed number of steps it returns the last value that passed. A
    search that saw no pass or no fail has no boundary inside its range, and
    fails rather than return an end.
    """

    def __init__(self, good, bad, steps=SEARCH_STEPS):
        if good == bad:
            raise SearchError("a search needs two different ends")
        self.good, self.bad, self.steps = good, bad, steps
        self.seen, self.taken = set(), 0

    def probe(self):
        return (self.good + self.bad) / 2

    def record(self, passed):
        if self.taken >= self.steps:
            raise SearchError(f"the search already took its {self.steps} steps")
        value = self.probe()
        if passed:
            self.good = value
        else:
            self.bad = value
        self.seen.add(bool(passed))
        self.taken += 1

    def result(self):
        if self.taken < self.steps:
            raise SearchError(f"the search took {self.taken} of {self.steps} steps")
        if self.seen != {True, False}:
            side = "passed" if True in self.seen else "failed"
            raise SearchError(f"every step {side}, so the boundary lies outside the range")
        return self.good


def expected(kind):
    """Q level that the cell must reach after the edge under test, or None for removal."""
    return {"setup_rise": 1, "setup_fall": 0, "hold_rise": 0, "hold_fall": 1, "recovery": 1,
            "width_clk_high": 1, "width_clk_low": 1, "width_reset_low": 0}.get(kind)


def stimulus(test, value):
    """({pin: (start level, events)}, {pin: ramp}) of one search instance, in ns."""
    kind, point = test.kind, test.point
    constrained, related = deck.ramp(point[0]), deck.ramp(point[-1])
    release = (0, [(RELEASE_NS, 1)])
    store_one = [(FIRST_EDGE_NS, 1), (FIRST_FALL_NS, 0)]
    edge = [(TEST_NS, 1)]
    ramps = {"D": constrained, "CLK": related, "RESET_B": related}
    if kind in RESET:
        ramps = {"D": related, "CLK": related, "RESET_B": constrained}
    signals = {
        "setup_rise":      {"D": (0, [(TEST_NS - value, 1)]), "CLK": (0, edge), "RESET_B": release},
        "setup_fall":      {"D": (1, [(TEST_NS - value, 0)]), "CLK": (0, store_one + edge), "RESET_B": release},
        "hold_rise":       {"D": (1, [(5.0, 0), (TEST_NS + value, 1)]), "CLK": (0, store_one + edge),
                            "RESET_B": release},
        "hold_fall":       {"D": (0, [(5.0, 1), (TEST_NS + value, 0)]), "CLK": (0, edge), "RESET_B": release},
        "recovery":        {"D": (1, []), "CLK": (0, edge), "RESET_B": (0, [(TEST_NS - value, 1)])},
        "removal":         {"D": (1, []), "CLK": (0, edge), "RESET_B": (0, [(TEST_NS + value, 1)])},
        "width_clk_high":  {"D": (1, []), "CLK": (0, [(TEST_NS, 1), (TEST_NS + value, 0)]), "RESET_B": release},
        "width_clk_low":   {"D": (0, [(5.0, 1)]), "CLK": (0, [(FIRST_EDGE_NS, 1), (TEST_NS - value, 0), (TEST_NS, 1)]),
                            "RESET_B": release},
        "width_reset_low": {"D": (1, []), "CLK": (0, store_one),
                            "RESET_B": (0, [(RELEASE_NS, 1), (TEST_NS, 0), (TEST_NS + value, 1)])},
    }
    if kind not in signals:
        raise SearchError(f"no stimulus for {kind}")
    return signals[kind], ramps


def search_deck(cell, header, probes, deadlines):
    """One step of every search: probes maps a Test to its value, deadlines to ns after TEST_NS."""
    lines = [f"* {cell} constraint searches, one step", header, f".include {cell}.spice",
             ".param half = {vsupply / 2}", ""]
    order = list(probes)
    for k, test in enumerate(order):
        signals, ramps = stimulus(test, probes[test])
        lines += [f"vdd{k} vdd{k} 0 {{vsupply}}",
                  f"vd{k} d{k} 0 {pwl(*signals['D'], ramps['D'])}",
                  f"vck{k} ck{k} 0 {pwl(*signals['CLK'], ramps['CLK'])}",
                  f"vrb{k} rb{k} 0 {pwl(*signals['RESET_B'], ramps['RESET_B'])}",
                  f"x{k} d{k} ck{k} rb{k} q{k} qn{k} vdd{k} 0 {cell}",
                  f"cq{k} q{k} 0 {CONSTRAINT_LOAD}p", f"cqn{k} qn{k} 0 {CONSTRAINT_LOAD}p"]
    lines += ["", f".tran {SEARCH_STEP_NS}n {STOP_NS}n", ""]
    for k, test in enumerate(order):
        if test.kind == "removal":
            lines.append(f".meas tran k{k}_top max v(q{k}) from={TEST_NS}n to={STOP_NS}n")
        else:
            lines.append(f".meas tran k{k}_due find v(q{k}) at={TEST_NS + deadlines[test]:.6g}n")
        lines.append(f".meas tran k{k}_end find v(q{k}) at={STOP_NS}n")
    lines += [".end", ""]
    return "\n".join(lines), order


def search_names(order):
    names = []
    for k, test in enumerate(order):
        names += [f"k{k}_top" if test.kind == "removal" else f"k{k}_due", f"k{k}_end"]
    return names


def passes(found, k, test, vdd):
    """Whether instance k of a search deck did what the cell must do."""
    end = found[f"k{k}_end"][0]
    level = expected(test.kind)
    if level is None:
        return found[f"k{k}_top"][0] < 0.1 * vdd and end < 0.1 * vdd
    due = found[f"k{k}_due"][0]
    if level:
        return due > vdd / 2 and end > 0.9 * vdd
    return due < vdd / 2 and end < 0.1 * vdd


def deadline(test, tables):
    """Time after the edge under test by which Q must have crossed half the supply.

    tables gives the CLK to Q and RESET_B to Q delays at the search load, by
    output edge and related slew, from the timing decks of the same corner.
    """
    if test.kind == "removal":
        return None
    related = test.point[-1]
    if test.kind == "width_reset_low":
        return PUSHOUT * tables[("clear", related)] * 1e9
    edge = "rise" if expected(test.kind) else "fall"
    return PUSHOUT * tables[(edge, related)] * 1e9


# ----------------------------------------------------------------------------
# Tables of the flip-flop at one corner
# ----------------------------------------------------------------------------

# Liberty arc: (output, related pin, timing type, {edge: measure})
# A clear arc drives its output to 0 and a preset arc to 1, so RESET_B is a
# preset of Q_N. A clear arc with a rising table is dropped by STA.
ARCS = [
    ("Q", "CLK", "rising_edge", {"rise": "cq_r", "fall": "cq_f"}),
    ("Q_N", "CLK", "rising_edge", {"rise": "cqn_r", "fall": "cqn_f"}),
    ("Q", "RESET_B", "clear", {"fall": "rq_f"}),
    ("Q_N", "RESET_B", "preset", {"rise": "rqn_r"}),
]


def blank():
    return [[None] * len(deck.LOADS_PF) for _ in deck.SLEWS_NS]


def assemble_timing(outputs, vdd):
    """Arc tables, event energies and pin capacitances from the timing decks.

    outputs maps each slew index to a list of (placed, found, seconds), a
    deck of one or more loads each. An arc takes at each point the slowest
    of the CLK levels that its instances hold while RESET_B falls; CLK to Q
    arcs see the same stimulus at both levels.
    """
    arcs = {(out, related): {edge: {"delay": blank(), "transition": blank()} for edge in edges}
            for out, related, _, edges in ARCS}
    energy = {name: blank() for name in ("clock_rise", "clock_fall", "clear")}
    capacitance = {}
    for i, slew in enumerate(deck.SLEWS_NS):
        points = {}
        for placed, found, _ in outputs[i]:
            for instance in placed:
                result = timing_result(found, instance, slew, vdd)
                by_clock = points.setdefault(deck.LOADS_PF.index(instance.load), {})
                if instance.clock in by_clock:
                    raise MeasureError(f"two instances at {instance.load} pF and CLK {instance.clock}, slew {slew} ns")
                by_clock[instance.clock] = result
        if sorted(points) != list(range(len(deck.LOADS_PF))):
            raise MeasureError(f"the timing decks at slew {slew} ns lack some loads")
        for j, by_clock in points.items():
            for out, related, _, edges in ARCS:
                for edge, name in edges.items():
                    by_state = {level: {name: result[name]} for level, result in by_clock.items()}
                    chosen = measure.slowest(by_state, name)
                    arcs[(out, related)][edge]["delay"][i][j] = chosen["delay"]
                    arcs[(out, related)][edge]["transition"][i][j] = chosen["transition"]
            for name in energy:
                energy[name][i][j] = sum(result[name] for result in by_clock.values()) / len(by_clock)
            if i == len(deck.SLEWS_NS) // 2 and j == len(deck.LOADS_PF) // 2:
                samples = [result["capacitance"] for result in by_clock.values()]
                capacitance = {pin: sum(sample[pin] for sample in samples) / len(samples) for pin in samples[0]}
    return arcs, energy, capacitance


def references(arcs):
    """CLK to Q and RESET_B to Q delays at the search load, in s."""
    j = deck.LOADS_PF.index(CONSTRAINT_LOAD)
    found = {}
    for slew in CONSTRAINT_SLEWS:
        i = deck.SLEWS_NS.index(slew)
        found[("rise", slew)] = arcs[("Q", "CLK")]["rise"]["delay"][i][j]
        found[("fall", slew)] = arcs[("Q", "CLK")]["fall"]["delay"][i][j]
        found[("clear", slew)] = arcs[("Q", "RESET_B")]["fall"]["delay"][i][j]
    return found


def constraint_tables(values):
    """{kind: 3 x 3 table or list of 3} in s, from {Test: value in ns}."""
    tables = {}
    for test, value in values.items():
        if test.kind in WIDTHS:
            tables.setdefault(test.kind, [None] * len(CONSTRAINT_SLEWS))
            tables[test.kind][CONSTRAINT_SLEWS.index(test.point[0])] = value * 1e-9
        else:
            tables.setdefault(test.kind, [[None] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS])
            i, j = (CONSTRAINT_SLEWS.index(slew) for slew in test.point)
            tables[test.kind][i][j] = value * 1e-9
    return tables
