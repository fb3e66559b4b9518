# ============================================================================
# figures.py : MCML voter bench figures and configured levels
# ============================================================================

import ast
import math
import operator
import pathlib
import re
import tomllib
from dataclasses import dataclass

from omvote.cml import CONFIG, INPUTS, LIMITS, VOTER

FIGURE = re.compile(r"^\s*(\w+)\s+=\s+(\S+)\s*$")

# tail current off its set value, as a share of it
TAIL_LIMIT_PCT = 5.0

# Replica loads against the supply current, as a share of I_SS. A mismatch
# sample gives the replicas their own offsets (5.1 % seen). A replica of
# half or twice the load's width lies far past the limit, as make
# cml-report shows at both corners.
REPLICA_LIMIT_PCT = 20.0

# Stated swing: least high-minus-low of dc_eds over the eight patterns at
# 30 uA on the xschem netlists (make cml-report)
STATED_SWING_V = {
    "typ_3p30V_25C":   0.2601,
    "slow_3p00V_125C": 0.4783,
}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Cases of dc_eds and dc_bdd
# ----------------------------------------------------------------------------

def cases():
    """{case: (kind, expected Y)} of the eight patterns and twelve upsets."""
    table = {}
    for n in range(8):
        bits = [(n >> 2) & 1, (n >> 1) & 1, n & 1]
        table[f"p{n}"] = ("pattern", sum(bits) >= 2)
    for copy in "abc":
        for kind in ("lo", "hi"):
            for agree in (0, 1):
                table[f"u{copy}_{kind}{agree}"] = ("upset", bool(agree))
    return table


@dataclass
class Point:
    name:           str
    kind:           str
    vsr_pct:        float
    tail_error_pct: float
    swing_v:        float


def vsr_min(path=LIMITS, name="vsr_eds"):
    """Least VSR of a locked row, vsr_eds or vsr_bdd, in %."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no limits file {path}")
    for row in tomllib.loads(path.read_text()).get("spec", []):
        if row.get("name") == name:
            return float(row["min"])
    raise BenchError(f"{path} has no {name} row")


def is_miss(point, least_vsr):
    return point.vsr_pct < least_vsr or abs(point.tail_error_pct) > TAIL_LIMIT_PCT


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def parse(text):
    """{name: value} of every 'name = number' line; a garbled value fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"figure {name} is not finite: {value}")
    return figures


def need(figures, name):
    if name not in figures:
        raise BenchError(f"measure {name} is missing")
    return figures[name]


def set_current(figures):
    iss = need(figures, "iss_set")
    if iss <= 0:
        raise BenchError(f"set current {iss} is not positive")
    return iss


def points(figures):
    """One Point a case of dc_eds or dc_bdd, with VSR against the set I_SS."""
    iss = set_current(figures)
    found = []
    for name, (kind, high) in cases().items():
        supply = need(figures, f"{name}_isup")
        load_y = need(figures, f"{name}_iy")
        load_n = need(figures, f"{name}_iyn")
        volt_y = need(figures, f"{name}_vy")
        volt_n = need(figures, f"{name}_vyn")

        # The replicas must carry what the cell draws, or their size is not the load's.
        if abs(replica_error_pct(figures, name)) > REPLICA_LIMIT_PCT:
            raise BenchError(f"{name}: replica loads carry {load_y + load_n:.4g} A "
                             f"against a supply current of {supply:.4g} A")

        # on branch by the expected output, so a wrong function reads low
        off_current = load_y if high else load_n
        swing       = volt_y - volt_n if high else volt_n - volt_y
        found.append(Point(name, kind,
                           vsr_pct=100 * (supply - off_current) / iss,
                           tail_error_pct=100 * (supply - iss) / iss,
                           swing_v=swing))
    return found


def replica_error_pct(figures, name):
    """Sum of the two replica currents less the supply current of one case, in % of I_SS."""
    load = need(figures, f"{name}_iy") + need(figures, f"{name}_iyn")
    return 100 * (load - need(figures, f"{name}_isup")) / set_current(figures)


def worst_replica_pct(figures):
    """Replica error of the case farthest off, with its sign."""
    return greatest_magnitude(replica_error_pct(figures, name) for name in cases())


def candidates(values):
    values = list(values)
    if not values:
        raise BenchError("no point to pick from")
    return values


def least(values):
    values = candidates(values)
    return min(values)


def greatest_magnitude(values):
    values = candidates(values)
    return max(values, key=abs)


def greatest(values):
    values = candidates(values)
    return max(values)


def least_swing_point(found):
    """Pattern with the least swing."""
    pattern = [p for p in found if p.kind == "pattern"]
    if not pattern:
        raise BenchError("no pattern to pick from")
    return min(pattern, key=lambda p: p.swing_v)


def summary(found, least_vsr):
    """Figures of dc_eds or dc_bdd that the specification rows judge."""
    pattern = [p for p in found if p.kind == "pattern"]
    upset   = [p for p in found if p.kind == "upset"]
    if len(pattern) != 8 or len(upset) != 12:
        raise BenchError(f"{len(pattern)} patterns and {len(upset)} upsets, not 8 and 12")
    return {
        "vsr_pct":        least(p.vsr_pct for p in pattern),
        "vsr_upset_pct":  least(p.vsr_pct for p in upset),
        "tail_error_pct": abs(greatest_magnitude(p.tail_error_pct for p in found)),
        "swing_v":        least_swing_point(pattern).swing_v,
        "misses":         sum(is_miss(p, least_vsr) for p in found),
    }


def swing_error(figures, corner):
    """Worse of Y and Y_N transient swing against the stated swing, in %."""
    if corner not in STATED_SWING_V:
        raise BenchError(f"no stated swing at corner {corner}")
    stated = STATED_SWING_V[corner]
    errors = [100 * abs(need(figures, name) - stated) / stated for name in ("swing_y", "swing_yn")]
    return max(errors)


# ----------------------------------------------------------------------------
# Output swings of the BDD voter
# ----------------------------------------------------------------------------

# Stated swing of each output of om_cmlmaj3_bdd: least high less greatest
# low of that output over the eight patterns of dc_bdd at 30 uA on the
# xschem netlists (make cml-report)
STATED_SWING_BDD_V = {
    "typ_3p30V_25C":   {"y": 0.2609, "yn": 0.2609},
    "slow_3p00V_125C": {"y": 0.4784, "yn": 0.4784},
}

OUTPUTS = ("y", "yn")


def output_swings(figures):
    """{output: least high less greatest low of that output} over the eight patterns."""
    patterns = [(name, high) for name, (kind, high) in cases().items() if kind == "pattern"]
    swings = {}
    for output in OUTPUTS:
        # Y is high where MAJ is 1, Y_N where it is 0
        high = [need(figures, f"{name}_v{output}") for name, y in patterns if y == (output == "y")]
        low  = [need(figures, f"{name}_v{output}") for name, y in patterns if y != (output == "y")]
        swings[output] = least(high) - greatest(low)
    return swings


def dc_summary(figures, least_vsr):
    """Figures of dc_eds or dc_bdd: the rows' figures and each output's swing."""
    found = summary(points(figures), least_vsr)
    for output, swing in output_swings(figures).items():
        found[f"swing_{output}_v"] = swing
    return found


# ----------------------------------------------------------------------------
# Swing and delays of tran_bdd
# ----------------------------------------------------------------------------

# each toggled copy under its two complementary backgrounds
BACKGROUNDS = {"a": ("b1c0", "b0c1"), "b": ("a1c0", "a0c1"), "c": ("a1b0", "a0b1")}
EDGES       = ("tplh", "tphl")


def paths():
    return [f"{copy}_{background}" for copy, pair in BACKGROUNDS.items() for background in pair]


def output_swing_tran(figures, output):
    """Least settled high less low of one output over the six paths, in V."""
    return least(need(figures, f"{path}_{output}_high") - need(figures, f"{path}_{output}_low")
                 for path in paths())


def swing_error_bdd(figures, corner):
    """Worse of Y and Y_N transient swing, each against its own stated swing, in %."""
    if corner not in STATED_SWING_BDD_V:
        raise BenchError(f"no stated swing at corner {corner}")
    errors = []
    for output in OUTPUTS:
        stated = STATED_SWING_BDD_V[corner][output]
        errors.append(100 * abs(output_swing_tran(figures, output) - stated) / stated)
    return greatest(errors)


def delay(figures, path, output, edge):
    """One delay of tran_bdd in s; a delay that is not positive fails."""
    value = need(figures, f"{path}_{output}_{edge}")
    if value <= 0:
        raise BenchError(f"{path}_{output}_{edge} is {value:.4g} s, not a delay")
    return value


def worst_delay(figures, output, edge):
    """Greatest delay of one output and edge over both backgrounds of every copy, in s."""
    return greatest(delay(figures, path, output, edge) for path in paths())


def background_spread(figures, output, edge):
    """Greatest difference of one output's delay between the two backgrounds of a copy, in s."""
    return greatest(abs(delay(figures, f"{copy}_{first}", output, edge) -
                        delay(figures, f"{copy}_{second}", output, edge))
                    for copy, (first, second) in BACKGROUNDS.items())


def exchange_error(figures):
    """Greatest difference between Y on one background and Y_N on the other, in s.

    The BDD of MAJ is self-dual: with every line inverted, the tree maps
    onto itself with Y and Y_N exchanged, so each delay of Y on one
    background is that of Y_N on the complementary one.
    """
    differences = []
    for copy, (first, second) in BACKGROUNDS.items():
        for one, other in ((first, second), (second, first)):
            for edge in EDGES:
                differences.append(abs(delay(figures, f"{copy}_{one}", "y", edge) -
                                       delay(figures, f"{copy}_{other}", "yn", edge)))
    return greatest(differences)


def tran_summary(figures, corner):
    """Figures of tran_bdd: the row's swing error, and delays in ps, printed."""
    found = {"swing_error_pct": swing_error_bdd(figures, corner)}
    for output in OUTPUTS:
        found[f"swing_{output}_v"] = output_swing_tran(figures, output)
        for edge in EDGES:
            found[f"{output}_{edge}_ps"] = 1e12 * worst_delay(figures, output, edge)
            found[f"{output}_{edge}_spread_ps"] = 1e12 * background_spread(figures, output, edge)
    found["exchange_ps"] = 1e12 * exchange_error(figures)
    return found


# ----------------------------------------------------------------------------
# Mirror of om_cmlbias
# ----------------------------------------------------------------------------

# tail device of the voters over om_cmlbias's reference device, W/L over W/L
MIRROR_RATIO = 1.0

# reference currents of dc_bias, uA
REFERENCES_UA = tuple(range(10, 101, 10))


def mirror_errors(figures):
    """{IREF in uA: tail current off IREF x the mirror ratio, in %}."""
    return {ua: 100 * (need(figures, f"iss_{ua}") / (ua * 1e-6 * MIRROR_RATIO) - 1)
            for ua in REFERENCES_UA}


def bias_summary(figures):
    errors = mirror_errors(figures)
    return {"mirror_error_pct": abs(greatest_magnitude(errors.values())),
            "iss_30_ua": 1e6 * need(figures, "iss_30")}


def hand_mirror(figures, ratio):
    """Tail current of dc_bias at 30 uA against IREF times the mirror ratio."""
    hand = 30e-6 * ratio
    tail = need(figures, "iss_30")
    return {"hand_ua": hand * 1e6, "tail_ua": tail * 1e6, "error_pct": 100 * (tail - hand) / hand}


def vbn_step(figures):
    """Largest departure of VBN from rest after either edge, and 2 ns after it, in mV."""
    rest = need(figures, "vbn_rest")
    extremes = [need(figures, f"vbn_{edge}_{side}") for edge in ("rise", "fall") for side in ("low", "high")]
    later = [need(figures, f"vbn_{edge}_2ns") for edge in ("rise", "fall")]
    return {"step_mv": 1e3 * greatest_magnitude(v - rest for v in extremes),
            "after_2ns_mv": 1e3 * greatest_magnitude(v - rest for v in later)}


# ----------------------------------------------------------------------------
# Logic levels of the sign-off configuration
# ----------------------------------------------------------------------------

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
             ast.Mult: operator.mul, ast.Div: operator.truediv}


def level_value(expression, vdd):
    """Value of a level of the configuration, numbers and vdd under + - * / only."""
    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise BenchError(f"level '{expression}' is no expression") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return float(vdd)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise BenchError(f"level '{expression}' holds '{ast.unparse(node)}', "
                         "not a number, vdd or + - * /")
    return value(tree.body)


def input_low_levels(path=CONFIG, cell=VOTER):
    """{pin: low level} of a voter's six inputs in the sign-off configuration."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no configuration {path}")
    cells = [c for c in tomllib.loads(path.read_text()).get("cell", []) if c.get("name") == cell]
    if len(cells) != 1:
        raise BenchError(f"{path} has {len(cells)} [[cell]] entries of {cell}, not one")
    levels = cells[0].get("levels", {})
    found = {}
    for pin in INPUTS:
        if not isinstance(levels.get(pin), list) or len(levels[pin]) != 2:
            raise BenchError(f"{path} gives no low and high level of {cell} pin {pin}")
        found[pin] = levels[pin][0]
    return found
