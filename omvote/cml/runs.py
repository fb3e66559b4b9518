# ============================================================================
# runs.py : own MCML voter runs and the sizing report
# ============================================================================

import pathlib
import re
import shutil

from omvote import corners, ngspice
from omvote.cml import CELLS, CONFIG, LIMITS, VOTER
from omvote.cml.figures import (REPLICA_LIMIT_PCT, STATED_SWING_V, BenchError, greatest_magnitude,
                                input_low_levels, least_swing_point, level_value, need, parse, points,
                                set_current, summary, swing_error, vsr_min, worst_replica_pct)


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
        return ngspice.simulation_netlist(text)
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
        except (ngspice.SimulationError, BenchError) as error:
            raise BenchError(f"{path}: {error}") from None
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    target = run_dir / deck.name
    target.write_text("\n".join(header + lines[1:]) + "\n")
    return target


def simulate(deck, corner, root=".", params=None, point="nominal", runs=None, netlist="schematic"):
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

# replica widths of the report's wrong-replica runs, against the load's
WRONG_REPLICAS = {"half": 0.5, "twice": 2.0}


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
