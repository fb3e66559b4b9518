# ============================================================================
# block.py : figures and picture of the routed TMR register block
# ============================================================================

import argparse
import json
import pathlib
import re
import sys

DESIGN     = "om_tmr_reg4"
RESULTS    = "build/block/results/omvote/om_tmr_reg4/base"
LOGS       = "build/block/logs/omvote/om_tmr_reg4/base"
ROW_CELLS  = ("om_tap", "om_fill_1", "om_inv_1", "om_maj3_1", "om_dfrbp_1")
REQUIRED   = {"om_dfrbp_1": 12, "om_maj3_1": 4}
COMPONENT  = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")


class BlockError(Exception):
    pass


def components(def_text):
    """{cell: count} of the COMPONENTS section of a DEF."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", def_text, re.S | re.M)
    if not match:
        raise BlockError("the DEF has no COMPONENTS section")
    counts, total = {}, 0
    for line in match.group(2).splitlines():
        found = COMPONENT.match(line)
        if found:
            counts[found.group(2)] = counts.get(found.group(2), 0) + 1
            total += 1
    if total != int(match.group(1)):
        raise BlockError(f"the DEF declares {match.group(1)} components and lists {total}")
    return counts


def check_cells(counts):
    """Faults of a block that should use every row cell, 12 flip-flops and 4 voters."""
    faults = [f"no {cell} in the block" for cell in ROW_CELLS if counts.get(cell, 0) < 1]
    faults += [f"{counts.get(cell, 0)} of {cell}, not {number}" for cell, number in REQUIRED.items()
               if counts.get(cell, 0) != number]
    return faults


def metric(metrics, key):
    if key not in metrics:
        raise BlockError(f"the flow's metrics lack {key}")
    return metrics[key]


def figures(root="."):
    root = pathlib.Path(root)
    paths = {"def": root / RESULTS / "6_final.def", "report": root / LOGS / "6_report.json",
             "route": root / LOGS / "5_2_route.json", "time": root / "build" / "block" / "flow_seconds.txt"}
    for name, path in paths.items():
        if not path.is_file():
            raise BlockError(f"no {name} file {path}; run make block")
    counts = components(paths["def"].read_text())
    report = json.loads(paths["report"].read_text())
    route = json.loads(paths["route"].read_text())
    core = metric(report, "finish__design__core__area")
    placed = metric(report, "finish__design__instance__area")
    return {
        "counts": counts,
        "core_area": core,
        "die_area": metric(report, "finish__design__die__area"),
        "utilisation": placed / core,
        "wirelength": metric(route, "detailedroute__route__wirelength"),
        "setup_slack": metric(report, "finish__timing__setup__ws"),
        "hold_slack": metric(report, "finish__timing__hold__ws"),
        "seconds": float(paths["time"].read_text().split()[0]),
    }


def table(found, period, corner):
    rows = ["| figure | value |", "|---|---|",
            f"| die area | {found['die_area']:.1f} um2 |",
            f"| core area | {found['core_area']:.1f} um2 |",
            f"| utilisation of the core, taps included | {100 * found['utilisation']:.1f} % |",
            f"| wire length after detailed routing | {found['wirelength']} um |",
            f"| worst setup slack at {corner}, clock {period} ns | {found['setup_slack']:.3f} ns |",
            f"| worst hold slack at {corner} | {found['hold_slack']:.3f} ns |",
            f"| flow wall time | {found['seconds']:.0f} s |"]
    rows += ["", "| cell | instances |", "|---|---|"]
    rows += [f"| {cell} | {count} |" for cell, count in sorted(found["counts"].items())]
    return "\n".join(rows)


def picture(gds, png, size=600):
    """PNG of the routed block from KLayout, in the kit's layer colours."""
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    layers = pathlib.Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.block", description="figures of the routed block")
    parser.add_argument("--picture", metavar="PNG", help="also write a picture of the routed GDS")
    parser.add_argument("--period", default="10.0")
    parser.add_argument("--corner", default="slow_3p00V_125C")
    args = parser.parse_args(argv)
    try:
        found = figures()
        faults = check_cells(found["counts"])
        if args.picture:
            picture(pathlib.Path(RESULTS) / "6_final.gds", args.picture)
    except (BlockError, OSError, ValueError) as error:
        print(f"omvote.block: {error}", file=sys.stderr)
        return 1
    print(f"# {DESIGN}, routed\n")
    print("Written by omvote.block from the OpenROAD flow's final DEF and metrics.\n")
    print(table(found, args.period, args.corner))
    for fault in faults:
        print(f"omvote.block: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
