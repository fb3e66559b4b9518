# ============================================================================
# report.py : sizing reports of the MCML voters and their bias
# ============================================================================

import pathlib

from omvote import corners
from omvote.cml import BDD, BIAS, CONFIG, LIMITS, SHARED, VOTER
from omvote.cml.figures import (EDGES, OUTPUTS, REFERENCES_UA, REPLICA_LIMIT_PCT, STATED_SWING_BDD_V,
                                STATED_SWING_V, dc_summary, greatest_magnitude, hand_mirror,
                                input_low_levels, level_value, mirror_errors, need, parse, paths, points,
                                summary, swing_error, tran_summary, vbn_step, vsr_min, worst_replica_pct)
from omvote.cml.runs import (LEVEL_ROWS, NETLISTS, NOMINAL_ISS, WRONG_REPLICAS, bias_figures,
                             dc_figures, hand_swing, mirror_ratio, operating_point,
                             replica_width, simulate, step_figures, tran_figures,
                             worst_supply_current)

# ----------------------------------------------------------------------------
# Levels of a voter's tree
# ----------------------------------------------------------------------------

def level_tables(root, names, voter, cell):
    """Levels of the tree, tail, low output and input level sections of one voter."""
    levels = input_low_levels(pathlib.Path(root) / CONFIG, cell)
    lines = []

    # levels of the tree
    lines += ["## Levels at A=1 B=0 C=1, 30 uA", "",
              "| corner | level | source V | on Vds V | off Vgs V | off Vth V | off margin V |",
              "|---|---|---|---|---|---|---|"]
    tails, outputs, stages = [], [], []
    for corner in names:
        vdd = corners.read(pathlib.Path(root) / LIMITS)[corner]["vdd"]
        for point, iss in NOMINAL_ISS.items():
            op = operating_point(corner, root, iss, point, voter=voter)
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
    return lines


# ----------------------------------------------------------------------------
# om_cmlmaj3_eds
# ----------------------------------------------------------------------------

def report(root=".", corner_names=None):
    """Markdown of the sizing figures at both corners, from the xschem netlists.

    One section sets the xschem netlists against the extracted ones.
    """
    names = corner_names or list(corners.read(pathlib.Path(root) / LIMITS))
    least_vsr = vsr_min(pathlib.Path(root) / LIMITS)
    lines = ["# om_cmlmaj3_eds sizing figures", "",
             "Written by omvote.cml (make cml-report) from bench/dc_eds.sp, bench/op_eds.sp, "
             "bench/tran_eds.sp and bench/load_eds.sp on the xschem netlists, and "
             "bench/dc_eds.sp and bench/tran_eds.sp on the extracted ones.", ""]

    lines += level_tables(root, names, "eds", VOTER)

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
# om_cmlmaj3_bdd
# ----------------------------------------------------------------------------

def table(title, columns, rows, intro=None):
    """Lines of one report section: its title, an optional sentence and a table."""
    lines = ["", f"## {title}", ""] + ([intro, ""] if intro else [])
    return lines + ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)] + rows


def report_bdd(root=".", corner_names=None):
    """Markdown of the BDD voter's figures at both corners, from the xschem netlists.

    The shared-node case runs the same decks with om_cmlmaj3_bdd_shared.
    """
    names = corner_names or list(corners.read(pathlib.Path(root) / LIMITS))
    least_vsr = vsr_min(pathlib.Path(root) / LIMITS, "vsr_bdd")
    lines = ["# om_cmlmaj3_bdd sizing figures", "",
             "Written by omvote.cml (make cml-report) from bench/dc_bdd.sp, bench/op_bdd.sp, "
             "bench/tran_bdd.sp and bench/load_eds.sp on the xschem netlists, and bench/dc_bdd.sp "
             f"and bench/tran_bdd.sp on the extracted ones. The shared-node case is {SHARED} in "
             "the same decks.", ""]
    lines += level_tables(root, names, "bdd", BDD)

    # DC figures over the nominal range, the cell and the shared-node case
    cell, shared, beside, runs = [], [], [], {}
    for corner in names:
        for point, iss in NOMINAL_ISS.items():
            dc = dc_figures(corner, root, iss, point, voter="bdd")
            if point == "nominal":
                runs[corner, "schematic"] = [dc]
            found = dc_summary(dc, least_vsr)
            cell.append(f"| {corner} | {iss * 1e6:.0f} | {found['vsr_pct']:.2f} | "
                        f"{found['vsr_upset_pct']:.2f} | {found['tail_error_pct']:.2f} | "
                        f"{found['swing_y_v']:.4f} | {found['swing_yn_v']:.4f} | {found['misses']} |")
            dc = dc_figures(corner, root, iss, point, voter="bdd", swap=(BDD, SHARED))
            case = dc_summary(dc, least_vsr)
            worst = min((p for p in points(dc) if p.kind == "upset"), key=lambda p: p.vsr_pct)
            shared.append(f"| {corner} | {iss * 1e6:.0f} | {case['vsr_pct']:.2f} | "
                          f"{case['vsr_upset_pct']:.2f} | {worst.name} | {case['misses']} |")
            if point == "nominal":
                beside.append(f"| {corner} | {found['vsr_upset_pct']:.2f} | {case['vsr_upset_pct']:.2f} | "
                              f"{worst.name} |")
    lines += table("DC figures through three om_cmos2cml stages",
                   ["corner", "I_SS uA", "VSR %", "upset VSR %", "tail error %", "swing of Y V",
                    "swing of Y_N V", "misses"], cell)
    lines += table("Shared C node case",
                   ["corner", "I_SS uA", "VSR %", "upset VSR %", "least upset case", "misses"], shared)
    lines += table("Least upset VSR of the cell and of the shared-node case at 30 uA",
                   ["corner", "om_cmlmaj3_bdd %", "shared C node %", "shared case's least upset"], beside)

    # transient swing and delays
    swings, delays, spread = [], [], []
    for corner in names:
        tran  = tran_figures(corner, root, voter="bdd")
        runs[corner, "schematic"].append(tran)
        found = tran_summary(tran, corner)
        stated = STATED_SWING_BDD_V[corner]
        swings.append(f"| {corner} | {stated['y']:.4f} | {stated['yn']:.4f} | {found['swing_y_v']:.4f} | "
                      f"{found['swing_yn_v']:.4f} | {found['swing_error_pct']:.2f} |")
        for path in paths():
            values = [1e12 * need(tran, f"{path}_{output}_{edge}") for output in OUTPUTS for edge in EDGES]
            delays.append(f"| {corner} | {path} | " + " | ".join(f"{v:.0f}" for v in values) + " |")
        spread.append(f"| {corner} | " + " | ".join(
            f"{found[f'{output}_{edge}_ps']:.0f} | {found[f'{output}_{edge}_spread_ps']:.0f}"
            for output in OUTPUTS for edge in EDGES) + f" | {found['exchange_ps']:.1f} |")
    lines += table("Transient swing at 30 uA and 10 fF",
                   ["corner", "stated swing of Y V", "stated swing of Y_N V", "swing of Y V",
                    "swing of Y_N V", "worse error %"], swings)
    lines += table("Delays of each toggled copy and background, ps",
                   ["corner", "copy and background", "Y tpLH", "Y tpHL", "Y_N tpLH", "Y_N tpHL"], delays,
                   "Each delay runs from the toggled voter input's differential crossing to the "
                   "output's pass through the middle of its own settled levels, with the branch "
                   "that the edge wakes idle for 20 ns.")
    lines += table("Worst delay of each output and its spread over backgrounds, ps",
                   ["corner", "Y tpLH", "spread", "Y tpHL", "spread", "Y_N tpLH", "spread", "Y_N tpHL",
                    "spread", "Y against Y_N exchanged"], spread)

    # extracted against schematic
    compared = []
    for corner in names:
        runs[corner, "extracted"] = [dc_figures(corner, root, voter="bdd", netlist="extracted"),
                                     tran_figures(corner, root, voter="bdd", netlist="extracted")]
        for netlist in NETLISTS:
            dc, tran = runs[corner, netlist]
            static, moving = dc_summary(dc, least_vsr), tran_summary(tran, corner)
            compared.append(
                f"| {corner} | {netlist} | {static['vsr_pct']:.3f} | {static['vsr_upset_pct']:.3f} | "
                f"{worst_supply_current(dc) * 1e6:.3f} | {static['swing_y_v']:.4f} | "
                f"{static['swing_yn_v']:.4f} | {moving['swing_y_v']:.4f} | {moving['swing_yn_v']:.4f} | "
                + " | ".join(f"{moving[f'{output}_{edge}_ps']:.0f}" for output in OUTPUTS for edge in EDGES)
                + " |")
    lines += table("Extracted against schematic netlists at 30 uA",
                   ["corner", "netlist", "VSR %", "upset VSR %", "tail current uA", "DC swing of Y V",
                    "DC swing of Y_N V", "swing of Y V", "swing of Y_N V", "Y tpLH ps", "Y tpHL ps",
                    "Y_N tpLH ps", "Y_N tpHL ps"], compared,
                   "The extracted netlists are those of signoff extract in build/extracted, with "
                   "Magic's wiring capacitance. The tail current is the supply current of the case "
                   "farthest off the set I_SS. The columns swing of Y and swing of Y_N are the "
                   "settled transient swings at 10 fF, and each delay is the worst over the copies "
                   "and both backgrounds.")

    # hand calculation
    hands = []
    for corner in names:
        hand = hand_swing(corner, root, voter="bdd")
        hands.append(f"| {corner} | {hand['case']} | {hand['ion_ua']:.2f} | {hand['rd_kohm']:.2f} | "
                     f"{hand['hand_v']:.4f} | {hand['swing_v']:.4f} | {hand['error_pct']:.2f} |")
    lines += table("Swing against I_on x R_D",
                   ["corner", "case", "I_on uA", "R_D kOhm", "I_on x R_D V", "DC swing V", "difference %"], hands)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# om_cmlbias
# ----------------------------------------------------------------------------

def report_bias(root=".", corner_names=None):
    """Markdown of the mirror's tail current over IREF and the VBN step of 16 paths."""
    names = corner_names or list(corners.read(pathlib.Path(root) / LIMITS))
    ratio = mirror_ratio(root)
    lines = [f"# {BIAS} figures", "",
             "Written by omvote.cml (make cml-report) from bench/dc_bias.sp and "
             "bench/tran_bias.sp on the xschem netlists. The mirror ratio is the voters' "
             f"tail W/L over the reference device's, from the netlists: {ratio:g}."]

    # tail current over the reference current, and the hand product at 30 uA
    figures = {corner: bias_figures(corner, root) for corner in names}
    errors  = {corner: mirror_errors(figures[corner]) for corner in names}
    sweep = [f"| {ua} | " + " | ".join(f"{1e6 * need(figures[corner], f'iss_{ua}'):.2f} | "
                                       f"{errors[corner][ua]:.2f}" for corner in names) + " |"
             for ua in REFERENCES_UA]
    hands = []
    for corner in names:
        hand = hand_mirror(figures[corner], ratio)
        hands.append(f"| {corner} | {ratio:g} | {hand['hand_ua']:.2f} | {hand['tail_ua']:.3f} | "
                     f"{hand['error_pct']:.2f} |")
    lines += table("Tail current against IREF x the mirror ratio",
                   ["IREF uA"] + [f"{corner} {column}" if column == "I_SS uA" else column
                                  for corner in names for column in ("I_SS uA", "error %")], sweep)
    lines += table("Tail current at 30 uA against IREF x the mirror ratio",
                   ["corner", "mirror ratio", "IREF x ratio uA", "simulated uA", "difference %"], hands)

    # step of VBN
    steps = []
    for corner in names:
        step_run = step_figures(corner, root)
        step = vbn_step(step_run)
        steps.append(f"| {corner} | {need(step_run, 'vbn_rest'):.4f} | {step['step_mv']:.2f} | "
                     f"{step['after_2ns_mv']:.3f} |")
    lines += table("VBN when 16 voting paths toggle together",
                   ["corner", "VBN at rest V", "largest departure mV", "departure 2 ns after the edge mV"], steps,
                   "Sixteen paths of three om_cmos2cml and one om_cmlmaj3_eds share one om_cmlbias "
                   "at 30 uA, and every copy of every path toggles at once.")
    return "\n".join(lines) + "\n"
