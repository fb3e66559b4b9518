# ============================================================================
# cml.py : MCML voter bench figures, deck checks and runs
# ============================================================================

import ast
import math
import operator
import os
import pathlib
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass

from omvote import corners, delay

LIMITS   = "signoff/omvote_cml.limits.toml"
CONFIG   = "signoff/omvote_cml.toml"
VOTER    = "om_cmlmaj3_eds"
STAGE    = "om_cmos2cml"
CELLS    = (STAGE, VOTER)
FIGURE   = re.compile(r"^\s*(\w+)\s+=\s+(\S+)\s*$")

# nets and source values at a rail
RAILS = ("0", "vdd", "{vdd}", "dc 0", "dc {vdd}")

# tail current off its set value, as a share of it
TAIL_LIMIT_PCT = 5.0

# Replica loads against the supply current, as a share of I_SS. A mismatch
# sample gives the replicas their own offsets (5.1 % seen). A replica of
# half or twice the load's width lies far past the limit, as make
# cml-report shows at both corners.
REPLICA_LIMIT_PCT = 20.0

# replica widths of the report's wrong-replica runs, against the load's
WRONG_REPLICAS = {"half": 0.5, "twice": 2.0}

# Stated swing: least high-minus-low of dc_eds over the eight patterns at
# 30 uA on the xschem netlists (make cml-report)
STATED_SWING_V = {
    "typ_3p30V_25C":   0.2601,
    "slow_3p00V_125C": 0.4783,
}


class BenchError(RuntimeError):
    pass


class DeckError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Cases of dc_eds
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


def vsr_min(path=LIMITS):
    """Least VSR of the locked vsr_eds row, in %."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no limits file {path}")
    for row in tomllib.loads(path.read_text()).get("spec", []):
        if row.get("name") == "vsr_eds":
            return float(row["min"])
    raise BenchError(f"{path} has no vsr_eds row")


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
    """One Point a case of dc_eds, with VSR against the set I_SS."""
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


def least_swing_point(found):
    """Pattern with the least swing."""
    pattern = [p for p in found if p.kind == "pattern"]
    if not pattern:
        raise BenchError("no pattern to pick from")
    return min(pattern, key=lambda p: p.swing_v)


def summary(found, least_vsr):
    """Figures of dc_eds that the specification rows judge."""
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
# Deck checks
# ----------------------------------------------------------------------------

INPUTS = ("A", "A_N", "B", "B_N", "C", "C_N")

# Nets of an element by its first letter: a count of words after the name,
# or for a device with a model every word but the last. An unknown kind
# gives all its words, so that no net of it is missed.
NODE_COUNT = {"r": 2, "l": 2, "c": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "w": 2,
              "e": 4, "g": 4, "s": 4, "t": 4, "o": 4, "u": 3, "k": 0}
MODELLED   = "djmnqxz"
KINDS      = {"r": "resistor",           "l": "inductor",           "c": "capacitor",
              "v": "voltage source",     "i": "current source",     "b": "behavioural source",
              "e": "controlled source",  "f": "controlled source",  "g": "controlled source",
              "h": "controlled source",  "d": "diode",              "m": "transistor",
              "q": "transistor",         "j": "transistor",         "z": "transistor",
              "s": "switch",             "w": "switch",             "t": "transmission line",
              "o": "transmission line",  "u": "transmission line"}

# sources whose value is a voltage
VOLTAGE_SOURCES = "veb"

# lines that read another file
READS = (".include", ".inc", ".lib")


@dataclass
class Scope:
    ports:    list
    elements: list


def logical_lines(text):
    """Words of each line after the title, continuations joined, .control blocks left out."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    # a .control block holds commands, not elements
    kept, control = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif not control:
            kept.append(words)
    return kept


def scopes(text):
    """Ports and element lines of the top level ("") and of each subcircuit."""
    found, current = {"": Scope([], [])}, None
    for words in logical_lines(text):
        if words[0] == ".subckt":
            ports   = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = found.setdefault(words[1], Scope(ports, []))
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (found[""] if current is None else current).elements.append(words)
    return found


def element_nets(words):
    """Nets of one element line, in the order of its pins."""
    letter = words[0][0]
    if letter in MODELLED:
        return [w for w in words[1:] if "=" not in w][:-1]
    if letter in NODE_COUNT:
        return words[1:1 + NODE_COUNT[letter]]
    return [w.strip("[]%") for w in words[1:] if "=" not in w]


def cell_of(words):
    """Subcircuit of an instance line, or None for any other element."""
    tokens = [w for w in words[1:] if "=" not in w]
    return tokens[-1] if words[0].startswith("x") and tokens else None


def check_input(pin, net, vbn, scope, scope_name, global_nets):
    """One voter input: exactly one om_cmos2cml output on the voter's VBN, and voter inputs."""
    where = f"{pin} of {VOTER}"
    if net in RAILS:
        raise DeckError(f"{where} is held at CMOS levels on the rail {net}, "
                        "which reads full VSR for any sizing")
    if net in global_nets:
        raise DeckError(f"{where} is on the global net {net}, which any subcircuit can hold")
    if net in scope.ports:
        raise DeckError(f"{where} is on {net}, a port of subcircuit {scope_name}, "
                        "which its caller can hold")

    # every element on the net
    drivers = []
    for words in scope.elements:
        nets = element_nets(words)
        places = [i for i, other in enumerate(nets) if other == net]
        if not places:
            continue
        cell = cell_of(words)
        if cell == VOTER.lower() and all(i < len(INPUTS) for i in places):
            continue
        if cell == STAGE.lower() and places in ([3], [4]):
            drivers.append(nets[2])
            continue
        line = " ".join(words)
        if words[0][0] in VOLTAGE_SOURCES and net in nets[:2]:
            if " ".join(words[3:]) in RAILS:
                raise DeckError(f"{where} is held at CMOS levels by '{line}', "
                                "which reads full VSR for any sizing")
            raise DeckError(f"{where} is held at a fixed swing by '{line}', "
                            "which is right at one I_SS only")
        kind = f"instance of {cell}" if cell else KINDS.get(words[0][0], "element")
        raise DeckError(f"{where} on net {net} carries the {kind} '{line}' "
                        f"beside its {STAGE} output")

    if not drivers:
        raise DeckError(f"{where} on net {net} is no output of {STAGE}")
    if len(drivers) > 1:
        raise DeckError(f"{where} on net {net} is driven by {len(drivers)} outputs of {STAGE}, "
                        "not one")
    if drivers[0] != vbn:
        raise DeckError(f"{where} comes from a stage biased on {drivers[0]}, "
                        f"not on the voter's {vbn}")


def check_deck(text):
    """Refuse a deck whose voter inputs are not each driven by one om_cmos2cml output alone."""
    lines = logical_lines(text)
    for words in lines:
        if words[0] in READS:
            raise DeckError(f"the deck reads another file ('{' '.join(words)}'), "
                            "whose elements this check can't see")
    global_nets = {net for words in lines if words[0] == ".global" for net in words[1:]}

    voters = 0
    for name, scope in scopes(text).items():
        for words in scope.elements:
            ports = element_nets(words)
            if cell_of(words) == STAGE.lower() and len(ports) != 7:
                raise DeckError(f"{STAGE} instance with {len(ports)} ports, not 7")
        for words in scope.elements:
            if cell_of(words) != VOTER.lower():
                continue
            voters += 1
            ports = element_nets(words)
            if len(ports) != 11:
                raise DeckError(f"{VOTER} instance with {len(ports)} ports, not 11")
            for pin, net in zip(INPUTS, ports):
                check_input(pin, net, ports[6], scope, name, global_nets)
    if not voters:
        raise DeckError(f"the deck holds no {VOTER}")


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


def input_low_levels(path=CONFIG):
    """{pin: low level} of the voter's six inputs in the sign-off configuration."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no configuration {path}")
    cells = [c for c in tomllib.loads(path.read_text()).get("cell", []) if c.get("name") == VOTER]
    if len(cells) != 1:
        raise BenchError(f"{path} has {len(cells)} [[cell]] entries of {VOTER}, not one")
    levels = cells[0].get("levels", {})
    found = {}
    for pin in INPUTS:
        if not isinstance(levels.get(pin), list) or len(levels[pin]) != 2:
            raise BenchError(f"{path} gives no low and high level of {VOTER} pin {pin}")
        found[pin] = levels[pin][0]
    return found


# ----------------------------------------------------------------------------
# Own runs on the xschem or the extracted netlists
# ----------------------------------------------------------------------------

# build folders of each kind of netlist, and the target that writes them
NETLISTS = {"schematic": ("netlist", "netlist"), "extracted": ("extracted", "extract-cml")}
EXTRACTED_DEVICE = re.compile(r"^X\S*\s.*\bsg13_hv_[np]mos\b", re.M | re.I)


def cell_netlist(text, kind):
    """A cell's netlist as ngspice runs it.

    The xschem netlist names the kit's transistors as M devices, which are
    subcircuits in the kit's models. Magic's extraction already calls them.
    """
    if kind == "schematic":
        return delay.simulation_netlist(text)
    if not EXTRACTED_DEVICE.search(text):
        raise BenchError("the extracted netlist holds no sg13_hv transistor")
    return text


def prepare(deck, corner, run_dir, root=".", params=None, netlist="schematic"):
    """Run folder with the deck under the corner's models and the cells' netlists."""
    root, deck = pathlib.Path(root), pathlib.Path(deck)
    if netlist not in NETLISTS:
        raise BenchError(f"no netlist kind {netlist}; the kinds are {' '.join(NETLISTS)}")
    folder, target_name = NETLISTS[netlist]
    try:
        table = corners.read(root / LIMITS)
    except corners.CornerError as error:
        raise BenchError(str(error)) from None
    if corner not in table:
        raise BenchError(f"no corner {corner} in {LIMITS}")
    if not deck.is_file():
        raise BenchError(f"no deck {deck}")
    entry = table[corner]
    lines = deck.read_text().splitlines()

    # parameter overrides replace the deck's own line
    for name, value in (params or {}).items():
        hits = [i for i, line in enumerate(lines) if re.match(rf"^\.param\s+{name}\s*=", line)]
        if len(hits) != 1:
            raise BenchError(f"{deck.name} has {len(hits)} '.param {name}' lines, not one")
        lines[hits[0]] = f".param {name} = {value}"

    # title line first, then models, supply and cells
    header = [lines[0],
              f".lib cornerMOShv.lib {corners.SECTIONS[entry['process']]}",
              f".temp {entry['temp']:g}",
              f".param vdd = {entry['vdd']:g}"]
    for cell in CELLS:
        path = root / "build" / folder / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"no netlist {path}; run make {target_name}")
        try:
            header.append(cell_netlist(path.read_text(), netlist))
        except (delay.DelayError, BenchError) as error:
            raise BenchError(f"{path}: {error}") from None
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    target = run_dir / deck.name
    target.write_text("\n".join(header + lines[1:]) + "\n")
    return target


def simulate(deck, corner, root=".", params=None, point="nominal", runs=None, netlist="schematic"):
    from omvote import ngspice

    root    = pathlib.Path(root)
    runs    = pathlib.Path(runs) if runs else root / "build" / "run" / "cml"
    folder  = point if netlist == "schematic" else f"{point}_{netlist}"
    run_dir = runs / VOTER / corner / folder / pathlib.Path(deck).stem
    return ngspice.run(prepare(root / deck, corner, run_dir, root, params, netlist), run_dir)


# ----------------------------------------------------------------------------
# Sizing report
# ----------------------------------------------------------------------------

LEVEL_ROWS = (
    ("top (C)",    "top"),
    ("middle (B)", "mid"),
    ("bottom (A)", "bot"),
)

# nominal range of the set current, in A
NOMINAL_ISS = {"low": 27e-6, "nominal": 30e-6, "high": 33e-6}


def dc_figures(corner, root=".", iss=None, point="nominal", runs=None, replica=None, netlist="schematic"):
    params = {"iss": f"{iss:g}"} if iss else {}
    if replica:
        params["wrep"] = replica
    return parse(simulate("bench/dc_eds.sp", corner, root, params or None, point, runs, netlist))


def worst_supply_current(figures):
    """Supply current of the case farthest off the set I_SS, in A."""
    error = greatest_magnitude(p.tail_error_pct for p in points(figures))
    return set_current(figures) * (1 + error / 100)


def operating_point(corner, root=".", iss=NOMINAL_ISS["nominal"], point="nominal", runs=None):
    return parse(simulate("bench/op_eds.sp", corner, root, {"iss": f"{iss:g}"}, point, runs))


def replica_width(root="."):
    """Width of the deck's replica load in um, from its '.param wrep' line."""
    deck = pathlib.Path(root) / "bench" / "dc_eds.sp"
    found = re.findall(r"^\.param\s+wrep\s*=\s*(\S+)\s*$", deck.read_text(), re.M)
    if len(found) != 1 or not re.fullmatch(r"\d+(\.\d+)?u", found[0]):
        raise BenchError(f"{deck} has no single '.param wrep' in um")
    return float(found[0][:-1])


def hand_swing(corner, root=".", runs=None):
    """Least DC swing against I_on times the load's large-signal R at I_on."""
    figures = dc_figures(corner, root, runs=runs)
    point = least_swing_point(points(figures))
    iss   = set_current(figures)
    ion   = point.vsr_pct / 100 * iss
    load  = parse(simulate("bench/load_eds.sp", corner, root, {"ion": f"{ion:.6g}"}, runs=runs))
    hand  = need(load, "ion_rd")
    return {"case": point.name, "ion_ua": ion * 1e6, "rd_kohm": hand / ion / 1e3,
            "hand_v": hand, "swing_v": point.swing_v,
            "error_pct": 100 * (point.swing_v - hand) / hand}


def report(root=".", corner_names=None):
    """Markdown of the sizing figures at both corners, from the xschem netlists.

    One section sets the xschem netlists against the extracted ones.
    """
    names = corner_names or list(corners.read(pathlib.Path(root) / LIMITS))
    least_vsr = vsr_min(pathlib.Path(root) / LIMITS)
    levels    = input_low_levels(pathlib.Path(root) / CONFIG)
    lines = ["# om_cmlmaj3_eds sizing figures", "",
             "Written by omvote.cml (make cml-report) from bench/dc_eds.sp, bench/op_eds.sp, "
             "bench/tran_eds.sp and bench/load_eds.sp on the xschem netlists, and "
             "bench/dc_eds.sp and bench/tran_eds.sp on the extracted ones.", ""]

    # levels of the tree
    lines += ["## Levels at A=1 B=0 C=1, 30 uA", "",
              "| corner | level | source V | on Vds V | off Vgs V | off Vth V | off margin V |",
              "|---|---|---|---|---|---|---|"]
    tails, outputs, stages = [], [], []
    for corner in names:
        vdd = corners.read(pathlib.Path(root) / LIMITS)[corner]["vdd"]
        for point, iss in NOMINAL_ISS.items():
            op = operating_point(corner, root, iss, point)
            if point == "nominal":
                low = need(op, "stage_low")
                errors = {pin: 1e3 * (level_value(line, vdd) - low) for pin, line in levels.items()}
                worst = greatest_magnitude(errors.values())
                stages.append(f"| {corner} | {low:.4f} | {level_value(levels['A'], vdd):.4f} | "
                              f"{worst:.1f} |")
                for label, key in LEVEL_ROWS:
                    vgs, vth = need(op, f"{key}_off_vgs"), need(op, f"{key}_off_vth")
                    lines.append(f"| {corner} | {label} | {need(op, f'{key}_source'):.3f} | "
                                 f"{need(op, f'{key}_on_vds'):.3f} | {vgs:.3f} | {vth:.3f} | {vth - vgs:.3f} |")
                vds, vdsat = need(op, "tail_vds"), need(op, "tail_vdsat")
                tails.append(f"| {corner} | {vds:.3f} | {vdsat:.3f} | {vds - vdsat:.3f} | "
                             f"{need(op, 'tail_ids') * 1e6:.2f} |")
            drop, vth0 = vdd - need(op, "out_low"), need(op, "vth_zero")
            outputs.append(f"| {corner} | {iss * 1e6:.0f} | {need(op, 'out_low'):.3f} | {drop:.3f} | "
                           f"{vth0:.3f} | {vth0 - drop:.3f} |")
    lines += ["", "## Tail device at 30 uA", "",
              "| corner | Vds V | Vdsat V | saturation margin V | current uA |", "|---|---|---|---|---|"]
    lines += tails
    lines += ["", "## Low output against one NMOS threshold", "",
              "| corner | I_SS uA | low output V | VDD less low V | zero-bias Vth V | margin V |",
              "|---|---|---|---|---|---|"]
    lines += outputs
    lines += ["", "## Input stage low output against the voter's low input level at 30 uA", "",
              f"The level is the low entry of the voter's inputs in {CONFIG}; the difference "
              "is the worst of the six pins.", "",
              "| corner | stage low output V | configured low level V | difference mV |",
              "|---|---|---|---|"]
    lines += stages

    # DC figures over the nominal range
    lines += ["", "## DC figures through three om_cmos2cml stages", "",
              "| corner | I_SS uA | VSR % | upset VSR % | tail error % | least swing V | misses |",
              "|---|---|---|---|---|---|---|"]
    runs = {}
    for corner in names:
        for point, iss in NOMINAL_ISS.items():
            dc = dc_figures(corner, root, iss, point)
            if point == "nominal":
                runs[corner, "schematic"] = [dc]
            figures = summary(points(dc), least_vsr)
            lines.append(f"| {corner} | {iss * 1e6:.0f} | {figures['vsr_pct']:.2f} | "
                         f"{figures['vsr_upset_pct']:.2f} | {figures['tail_error_pct']:.2f} | "
                         f"{figures['swing_v']:.4f} | {figures['misses']} |")

    # replica check against a wrong replica
    width = replica_width(root)
    lines += ["", "## Replica check against a wrong replica at 30 uA", "",
              f"The deck's replica is {width:g} um wide, the load's width; the check refuses "
              f"a replica error past {REPLICA_LIMIT_PCT:g} % of I_SS.", "",
              "| corner | replica | width um | worst replica error % | refused |",
              "|---|---|---|---|---|"]
    for corner in names:
        for label, factor in WRONG_REPLICAS.items():
            figures = dc_figures(corner, root, point=f"replica_{label}",
                                 replica=f"{width * factor:g}u")
            worst = worst_replica_pct(figures)
            refused = "yes" if abs(worst) > REPLICA_LIMIT_PCT else "no"
            lines.append(f"| {corner} | {label} | {width * factor:g} | {worst:.1f} | {refused} |")

    # transient swing
    lines += ["", "## Transient swing at 30 uA and 10 fF", "",
              "| corner | stated swing V | swing of Y V | swing of Y_N V | worse error % |",
              "|---|---|---|---|---|"]
    for corner in names:
        figures = parse(simulate("bench/tran_eds.sp", corner, root))
        runs[corner, "schematic"].append(figures)
        lines.append(f"| {corner} | {STATED_SWING_V[corner]:.4f} | {need(figures, 'swing_y'):.4f} | "
                     f"{need(figures, 'swing_yn'):.4f} | {swing_error(figures, corner):.2f} |")

    # extracted against schematic
    lines += ["", "## Extracted against schematic netlists at 30 uA", "",
              "The extracted netlists are those of signoff extract in build/extracted, with "
              "Magic's wiring capacitance. The tail current is the supply current of the case "
              "farthest off the set I_SS.", "",
              "| corner | netlist | VSR % | upset VSR % | tail current uA | least DC swing V | "
              "swing of Y V | swing of Y_N V | swing error % |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in names:
        runs[corner, "extracted"] = [dc_figures(corner, root, netlist="extracted"),
                                     parse(simulate("bench/tran_eds.sp", corner, root, netlist="extracted"))]
        for netlist in NETLISTS:
            dc, tran = runs[corner, netlist]
            figures = summary(points(dc), least_vsr)
            lines.append(f"| {corner} | {netlist} | {figures['vsr_pct']:.3f} | {figures['vsr_upset_pct']:.3f} | "
                         f"{worst_supply_current(dc) * 1e6:.3f} | {figures['swing_v']:.4f} | "
                         f"{need(tran, 'swing_y'):.4f} | {need(tran, 'swing_yn'):.4f} | "
                         f"{swing_error(tran, corner):.3f} |")

    # hand calculation
    lines += ["", "## Swing against I_on x R_D", "",
              "| corner | case | I_on uA | R_D kOhm | I_on x R_D V | DC swing V | difference % |",
              "|---|---|---|---|---|---|---|"]
    for corner in names:
        hand = hand_swing(corner, root)
        lines.append(f"| {corner} | {hand['case']} | {hand['ion_ua']:.2f} | {hand['rd_kohm']:.2f} | "
                     f"{hand['hand_v']:.4f} | {hand['swing_v']:.4f} | {hand['error_pct']:.2f} |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def post(kind, deck):
    """Figures of one signoff run, read from its run.log."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"no run log {log}")
    check_deck(pathlib.Path(deck).read_text())
    figures = parse(log.read_text())
    if kind == "dc":
        return summary(points(figures), vsr_min())
    if kind == "tran":
        corner = os.environ.get("SIGNOFF_CORNER", "")
        return {"swing_error_pct": swing_error(figures, corner)}
    raise BenchError(f"unknown bench kind {kind}")


def main(argv=None):
    from omvote import ngspice

    argv = sys.argv[1:] if argv is None else argv
    if not (argv == ["report"] or (len(argv) == 3 and argv[0] == "post")):
        print("usage: python3 -m omvote.cml post dc|tran DECK | report", file=sys.stderr)
        return 2
    try:
        if argv[0] == "report":
            print(report(), end="")
            return 0
        figures = post(argv[1], argv[2])
    except (BenchError, ngspice.SimulationError, corners.CornerError, OSError,
            tomllib.TOMLDecodeError) as fault:
        print(f"cml: FAIL {fault}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
