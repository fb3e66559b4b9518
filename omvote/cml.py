# ============================================================================
# cml.py : MCML voter bench figures, deck checks and runs
# ============================================================================

import math
import os
import pathlib
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass

from omvote import corners, delay

LIMITS   = "signoff/omvote_cml.limits.toml"
VOTER    = "om_cmlmaj3_eds"
STAGE    = "om_cmos2cml"
CELLS    = (STAGE, VOTER)
FIGURE   = re.compile(r"^\s*(\w+)\s+=\s+(\S+)\s*$")

# nets and source values at a rail
RAILS = ("0", "vdd", "{vdd}", "dc 0", "dc {vdd}")

# tail current off its set value, as a share of it
TAIL_LIMIT_PCT = 5.0

# Replica loads against the supply current, as a share of I_SS. A mismatch
# sample gives the replicas their own offsets (5.1 % seen), and a replica of
# half or twice the load's width is 47 % and 94 % off at ss.
REPLICA_LIMIT_PCT = 20.0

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


def points(figures):
    """One Point a case of dc_eds, with VSR against the set I_SS."""
    iss = need(figures, "iss_set")
    if iss <= 0:
        raise BenchError(f"set current {iss} is not positive")
    found = []
    for name, (kind, high) in cases().items():
        supply = need(figures, f"{name}_isup")
        load_y = need(figures, f"{name}_iy")
        load_n = need(figures, f"{name}_iyn")
        volt_y = need(figures, f"{name}_vy")
        volt_n = need(figures, f"{name}_vyn")

        # The replicas must carry what the cell draws, or their size is not the load's.
        if abs(load_y + load_n - supply) > REPLICA_LIMIT_PCT / 100 * iss:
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


def least(values):
    values = list(values)
    if not values:
        raise BenchError("no point to pick from")
    return min(values)


def summary(found, least_vsr):
    """Figures of dc_eds that the specification rows judge."""
    pattern = [p for p in found if p.kind == "pattern"]
    upset   = [p for p in found if p.kind == "upset"]
    if len(pattern) != 8 or len(upset) != 12:
        raise BenchError(f"{len(pattern)} patterns and {len(upset)} upsets, not 8 and 12")
    return {
        "vsr_pct":        least(p.vsr_pct for p in pattern),
        "vsr_upset_pct":  least(p.vsr_pct for p in upset),
        "tail_error_pct": max(abs(p.tail_error_pct) for p in found),
        "swing_v":        least(p.swing_v for p in pattern),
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

def scopes(text):
    """Element lines of the top level and of each subcircuit, continuations joined."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    # a .control block holds commands, not elements
    found, current, control = {"": []}, None, False
    for line in lines:
        words = line.lower().split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".subckt":
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (found[""] if current is None else current).append(words)
    return found


def instances(elements, cell):
    """Port nets of every instance of cell among the element lines."""
    nets = []
    for words in elements:
        if words[0].startswith("x"):
            tokens = [w for w in words[1:] if "=" not in w]
            if tokens and tokens[-1] == cell.lower():
                nets.append(tokens[:-1])
    return nets


def check_deck(text):
    """Refuse a deck that drives the voter other than through om_cmos2cml stages."""
    voters = 0
    for elements in scopes(text).values():
        stages = instances(elements, STAGE)
        for ports in stages:
            if len(ports) != 7:
                raise DeckError(f"{STAGE} instance with {len(ports)} ports, not 7")
        outputs = {net: ports[2] for ports in stages for net in ports[3:5]}
        sources = {}
        for words in elements:
            if words[0][0] in "vebgfhi" and len(words) >= 3:
                for net in words[1:3]:
                    sources.setdefault(net, words)

        for ports in instances(elements, VOTER):
            voters += 1
            if len(ports) != 11:
                raise DeckError(f"{VOTER} instance with {len(ports)} ports, not 11")
            vbn = ports[6]
            for pin, net in zip(("A", "A_N", "B", "B_N", "C", "C_N"), ports[:6]):
                source = sources.get(net)
                if net in RAILS or (source and " ".join(source[3:]) in RAILS):
                    held = " ".join(source) if source else net
                    raise DeckError(f"{pin} of {VOTER} is held at CMOS levels by '{held}', "
                                    "which reads full VSR for any sizing")
                if source:
                    raise DeckError(f"{pin} of {VOTER} is held at a fixed swing by "
                                    f"'{' '.join(source)}', which is right at one I_SS only")
                if net not in outputs:
                    raise DeckError(f"{pin} of {VOTER} on net {net} is no output of {STAGE}")
                if outputs[net] != vbn:
                    raise DeckError(f"{pin} of {VOTER} comes from a stage biased on "
                                    f"{outputs[net]}, not on the voter's {vbn}")
    if not voters:
        raise DeckError(f"the deck holds no {VOTER}")


# ----------------------------------------------------------------------------
# Own runs on the xschem netlists
# ----------------------------------------------------------------------------

def prepare(deck, corner, run_dir, root=".", params=None):
    """Run folder with the deck under the corner's models and the cells' netlists."""
    root, deck = pathlib.Path(root), pathlib.Path(deck)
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
        netlist = root / "build" / "netlist" / f"{cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"no netlist {netlist}; run make netlist")
        try:
            header.append(delay.simulation_netlist(netlist.read_text()))
        except delay.DelayError as error:
            raise BenchError(f"{netlist}: {error}") from None
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    target = run_dir / deck.name
    target.write_text("\n".join(header + lines[1:]) + "\n")
    return target


def simulate(deck, corner, root=".", params=None, point="nominal", runs=None):
    from omvote import ngspice

    root    = pathlib.Path(root)
    runs    = pathlib.Path(runs) if runs else root / "build" / "run" / "cml"
    run_dir = runs / VOTER / corner / point / pathlib.Path(deck).stem
    return ngspice.run(prepare(root / deck, corner, run_dir, root, params), run_dir)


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


def dc_figures(corner, root=".", iss=None, point="nominal", runs=None):
    params = {"iss": f"{iss:g}"} if iss else None
    return parse(simulate("bench/dc_eds.sp", corner, root, params, point, runs))


def hand_swing(corner, root=".", runs=None):
    """Least DC swing against I_on times the load's large-signal R at I_on."""
    figures = dc_figures(corner, root, runs=runs)
    point = min((p for p in points(figures) if p.kind == "pattern"), key=lambda p: p.swing_v)
    iss   = need(figures, "iss_set")
    ion   = point.vsr_pct / 100 * iss
    load  = parse(simulate("bench/load_eds.sp", corner, root, {"ion": f"{ion:.6g}"}, runs=runs))
    hand  = need(load, "ion_rd")
    return {"case": point.name, "ion_ua": ion * 1e6, "rd_kohm": hand / ion / 1e3,
            "hand_v": hand, "swing_v": point.swing_v,
            "error_pct": 100 * (point.swing_v - hand) / hand}


def report(root=".", corner_names=None):
    """Markdown of the sizing figures at both corners, from the xschem netlists."""
    names = corner_names or list(corners.read(pathlib.Path(root) / LIMITS))
    least_vsr = vsr_min(pathlib.Path(root) / LIMITS)
    lines = ["# om_cmlmaj3_eds sizing figures", "",
             "Written by omvote.cml (make cml-report) from bench/dc_eds.sp, bench/op_eds.sp "
             "and bench/load_eds.sp on the xschem netlists.", ""]

    # levels of the tree
    lines += ["## Levels at A=1 B=0 C=1, 30 uA", "",
              "| corner | level | source V | on Vds V | off Vgs V | off Vth V | off margin V |",
              "|---|---|---|---|---|---|---|"]
    tails, outputs = [], []
    for corner in names:
        for point, iss in NOMINAL_ISS.items():
            op = parse(simulate("bench/op_eds.sp", corner, root, {"iss": f"{iss:g}"}, point))
            if point == "nominal":
                for label, key in LEVEL_ROWS:
                    vgs, vth = need(op, f"{key}_off_vgs"), need(op, f"{key}_off_vth")
                    lines.append(f"| {corner} | {label} | {need(op, f'{key}_source'):.3f} | "
                                 f"{need(op, f'{key}_on_vds'):.3f} | {vgs:.3f} | {vth:.3f} | {vth - vgs:.3f} |")
                vds, vdsat = need(op, "tail_vds"), need(op, "tail_vdsat")
                tails.append(f"| {corner} | {vds:.3f} | {vdsat:.3f} | {vds - vdsat:.3f} | "
                             f"{need(op, 'tail_ids') * 1e6:.2f} |")
            vdd = corners.read(pathlib.Path(root) / LIMITS)[corner]["vdd"]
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

    # DC figures over the nominal range
    lines += ["", "## DC figures through three om_cmos2cml stages", "",
              "| corner | I_SS uA | VSR % | upset VSR % | tail error % | least swing V | misses |",
              "|---|---|---|---|---|---|---|"]
    for corner in names:
        for point, iss in NOMINAL_ISS.items():
            figures = summary(points(dc_figures(corner, root, iss, point)), least_vsr)
            lines.append(f"| {corner} | {iss * 1e6:.0f} | {figures['vsr_pct']:.2f} | "
                         f"{figures['vsr_upset_pct']:.2f} | {figures['tail_error_pct']:.2f} | "
                         f"{figures['swing_v']:.4f} | {figures['misses']} |")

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
