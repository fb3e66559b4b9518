# ============================================================================
# block.py : figures and picture of the routed block
# ============================================================================

import argparse
import dataclasses
import json
import pathlib
import re
import sys

from omvote.platform import BUFFER, ROW_CELLS


@dataclasses.dataclass(frozen=True)
class Design:
    """A routed design of the platform, and the folders that its flow writes."""
    name:    str
    rtl:     str            # the netlist that the flow takes as its synthesis result
    work:    str            # WORK_HOME of its flow
    signoff: str = ""       # signoff's routed check, where it is run apart

    def folder(self, kind):
        return f"{self.work}/{kind}/omvote/{self.name}/base"

    @property
    def results(self):
        return self.folder("results")

    @property
    def logs(self):
        return self.folder("logs")


BLOCK      = Design("om_tmr_top", "build/rtl/om_tmr_top.v", "build/block")
DESIGN     = BLOCK.name
RESULTS    = BLOCK.results
LOGS       = BLOCK.logs
REPORTS    = BLOCK.folder("reports")

# om_tmr_top holds the counter om_tmr_cnt4 as instance cnt and the voting
# path om_cml_path as instance path; flattening joins the names with "_"
COUNTER    = "cnt"
BITS       = 4
COPIES     = tuple(f"reg{bit}_{copy}" for bit in range(BITS) for copy in "abc")
COUNTER_CELLS = {"om_dfrbp_1": len(COPIES), "om_maj3_1": 4 * BITS}
PATH_CELLS = {"om_dfrbp_1": 3, "om_maj3_1": 6, "om_cmos2cml": 3, "om_cmlmaj3_eds": 1}
REQUIRED   = {cell: COUNTER_CELLS.get(cell, 0) + PATH_CELLS.get(cell, 0) for cell in {**COUNTER_CELLS, **PATH_CELLS}}
COMPONENT  = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")

# who added a buffer, by the instance names that OpenROAD gives
ADDED_BY   = (("port buffering", "input"), ("port buffering", "output"),
              ("repair_design in global placement", "place"), ("clock tree synthesis", "clkbuf_"),
              ("hold repair", "hold"))
OTHER      = "other repair"


class BlockError(Exception):
    pass


def instances(def_text):
    """{instance: cell} of the COMPONENTS section of a DEF."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", def_text, re.S | re.M)
    if not match:
        raise BlockError("the DEF has no COMPONENTS section")
    found, total = {}, 0
    for line in match.group(2).splitlines():
        component = COMPONENT.match(line)
        if component:
            if component.group(1) in found:
                raise BlockError(f"the DEF lists {component.group(1)} twice")
            found[component.group(1)] = component.group(2)
            total += 1
    if total != int(match.group(1)):
        raise BlockError(f"the DEF declares {match.group(1)} components and lists {total}")
    return found


def components(def_text):
    """{cell: count} of the COMPONENTS section of a DEF."""
    counts = {}
    for cell in instances(def_text).values():
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def routed(name):
    """Name of a counter instance or net in the flattened block."""
    return f"{COUNTER}_{name}"


def check_cells(counts):
    """Faults of a block that should use every row cell and hold exactly the cells of REQUIRED."""
    faults = [f"no {cell} in the block" for cell in ROW_CELLS if counts.get(cell, 0) < 1]
    faults += [f"{counts.get(cell, 0)} of {cell}, not {number}" for cell, number in REQUIRED.items()
               if counts.get(cell, 0) != number]
    return faults


def check_copies(placed):
    """Faults of a block that lost a copy of a register or gave it another cell."""
    names = [routed(name) for name in COPIES]
    return [f"copy {name} is {'missing' if name not in placed else placed[name]}, not om_dfrbp_1"
            for name in names if placed.get(name) != "om_dfrbp_1"]


def added_buffers(placed):
    """{step: [instance]} of every buffer in the block, by the step that added it."""
    found = {}
    for name, cell in sorted(placed.items()):
        if cell != BUFFER[0]:
            continue
        step = next((step for step, prefix in ADDED_BY if name.startswith(prefix)), OTHER)
        found.setdefault(step, []).append(name)
    return found


def clock_latency(text):
    """(min, max) insertion delay in ns of the rise to rise section of report_clock_latency."""
    match = re.search(r"^rise -> rise\n(.*?)(?:\n\n|\Z)", text, re.S | re.M)
    if not match:
        raise BlockError("the clock latency report has no rise -> rise section")
    for line in match.group(1).splitlines():
        words = line.split()
        if words[-1:] == ["latency"] and len(words) == 3:
            try:
                return float(words[0]), float(words[1])
            except ValueError:
                raise BlockError(f"unparsed latency line: {line.strip()!r}") from None
    raise BlockError("the rise -> rise section of the clock latency report has no latency line")


def clock_skew(text, check):
    """Clock skew in ns of a report_clock_skew report for setup or hold."""
    values = [line.split()[0] for line in text.splitlines() if line.strip().endswith(f"{check} skew")]
    if len(values) != 1:
        raise BlockError(f"the {check} skew report holds {len(values)} skew lines, not one")
    try:
        return float(values[0])
    except ValueError:
        raise BlockError(f"unparsed {check} skew {values[0]!r}") from None


def metric(metrics, key):
    if key not in metrics:
        raise BlockError(f"the flow's metrics lack {key}")
    return metrics[key]


def reset_path(text):
    """Points, arrival and slack of the reset path report, checked to pass a copy's Q_N and a voter."""
    if "No paths found" in text:
        raise BlockError("OpenSTA found no path from reset_b to q[0]")
    points, arrival, slack = [], None, None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[-3] in ("^", "v") and words[-1].startswith("(") and words[-1].endswith(")"):
            try:
                delay, time = float(words[-5]), float(words[-4])
            except ValueError:
                raise BlockError(f"unparsed point of the reset path: {line.strip()!r}") from None
            points.append({"pin": words[-2], "cell": words[-1][1:-1], "edge": "rise" if words[-3] == "^" else "fall",
                           "delay": delay, "time": time})
        elif line.strip().endswith("data arrival time") and arrival is None:
            arrival = float(words[0])
        elif "slack (" in line:
            slack = (float(words[0]), words[-1].strip("()"))
    if arrival is None or slack is None or not points:
        raise BlockError("the reset path report lacks its points, arrival or slack")
    if (points[0]["pin"], points[0]["cell"]) != ("reset_b", "in") or (points[-1]["pin"], points[-1]["cell"]) != ("q[0]", "out"):
        raise BlockError(f"the reset path runs from {points[0]['pin']} to {points[-1]['pin']}, not reset_b to q[0]")
    if not any(point["cell"] == "om_dfrbp_1" and point["pin"].endswith("/Q_N") and point["edge"] == "rise"
               for point in points):
        raise BlockError("the reset path does not pass a rising Q_N of om_dfrbp_1")
    if not any(point["cell"] == "om_maj3_1" and point["pin"].endswith("/Y") for point in points):
        raise BlockError("the reset path does not pass a voter output")
    return {"points": points, "arrival": arrival, "slack": slack}


def reset_table(found, corner):
    rows = ["| pin | cell | edge | increment (ns) | time (ns) |", "|---|---|---|---|---|"]
    rows += [f"| {point['pin']} | {point['cell']} | {point['edge']} | {point['delay']:.3f} | {point['time']:.3f} |"
             for point in found["points"]]
    value, verdict = found["slack"]
    return "\n".join([f"## Reset path at {corner}", "",
                      "OpenSTA's path from reset_b through a copy's Q_N and its voter to q[0], with paths through "
                      "set and clear arcs enabled for this report only (block/final_reports.tcl). The flow's worst "
                      "slacks above keep OpenSTA's default, which ends paths at set and clear pins.", ""]
                     + rows + ["", f"Data arrival time {found['arrival']:.3f} ns, slack {value:.3f} ns ({verdict})."])


def flow_files(root="."):
    """{name: path} of every flow file that figures() reads."""
    root = pathlib.Path(root)
    return {"def": root / RESULTS / "6_final.def", "report": root / LOGS / "6_report.json",
            "route": root / LOGS / "5_2_route.json", "time": root / BLOCK.work / "flow_seconds.txt",
            "reset path": root / REPORTS / "reset_path.rpt", "latency": root / REPORTS / "clock_latency.rpt",
            "setup skew": root / REPORTS / "clock_skew_setup.rpt", "hold skew": root / REPORTS / "clock_skew_hold.rpt"}


def figures(root="."):
    paths = flow_files(root)
    for name, path in paths.items():
        if not path.is_file():
            raise BlockError(f"no {name} file {path}; run make block")
    placed_cells = instances(paths["def"].read_text())
    counts = components(paths["def"].read_text())
    report = json.loads(paths["report"].read_text())
    route = json.loads(paths["route"].read_text())
    core = metric(report, "finish__design__core__area")
    placed = metric(report, "finish__design__instance__area")
    return {
        "counts": counts,
        "copies": check_copies(placed_cells),
        "buffers": added_buffers(placed_cells),
        "latency": clock_latency(paths["latency"].read_text()),
        "setup_skew": clock_skew(paths["setup skew"].read_text(), "setup"),
        "hold_skew": clock_skew(paths["hold skew"].read_text(), "hold"),
        "core_area": core,
        "die_area": metric(report, "finish__design__die__area"),
        "utilisation": placed / core,
        "wirelength": metric(route, "detailedroute__route__wirelength"),
        "setup_slack": metric(report, "finish__timing__setup__ws"),
        "hold_slack": metric(report, "finish__timing__hold__ws"),
        "seconds": float(paths["time"].read_text().split()[0]),
        "reset": reset_path(paths["reset path"].read_text()),
    }


def table(found, period, corner):
    rows = ["| figure | value |", "|---|---|",
            f"| die area | {found['die_area']:.1f} um2 |",
            f"| core area | {found['core_area']:.1f} um2 |",
            f"| utilisation of the core, taps included | {100 * found['utilisation']:.1f} % |",
            f"| wire length after detailed routing | {found['wirelength']} um |",
            f"| worst setup slack at {corner}, clock {period} ns | {found['setup_slack']:.3f} ns |",
            f"| worst hold slack at {corner} | {found['hold_slack']:.3f} ns |",
            f"| clock insertion delay at {corner}, least and greatest | {found['latency'][0]:.3f} / "
            f"{found['latency'][1]:.3f} ns |",
            f"| clock skew at {corner}, setup and hold | {found['setup_skew']:.3f} / {found['hold_skew']:.3f} ns |",
            f"| flow wall time | {found['seconds']:.0f} s |"]
    rows += ["", "| cell | instances |", "|---|---|"]
    rows += [f"| {cell} | {count} |" for cell, count in sorted(found["counts"].items())]
    rows += ["", f"| step that added {BUFFER[0]} | instances |", "|---|---|"]
    steps = list(dict.fromkeys([step for step, _ in ADDED_BY] + [OTHER]))
    rows += [f"| {step} | {len(found['buffers'].get(step, []))} |" for step in steps]
    return "\n".join(rows)


def picture(gds, png, size=600, height=None):
    """PNG of a GDS from KLayout, in the kit's layer colours; square unless height is given."""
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
    view.save_image(str(png), size, height or size)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.block", description="figures of the routed block")
    parser.add_argument("--picture", metavar="PNG", help="also write a picture of the routed GDS")
    parser.add_argument("--period", default="10.0")
    parser.add_argument("--corner", default="slow_3p00V_125C")
    parser.add_argument("--root", default=".", help="project folder that holds build/block")
    args = parser.parse_args(argv)
    try:
        found = figures(args.root)
        faults = check_cells(found["counts"]) + found["copies"]
        if not found["buffers"].get("clock tree synthesis"):
            faults.append(f"the clock tree holds no {BUFFER[0]}")
        if args.picture:
            picture(pathlib.Path(args.root) / RESULTS / "6_final.gds", args.picture)
    except (BlockError, OSError, ValueError) as error:
        print(f"omvote.block: {error}", file=sys.stderr)
        return 1
    print(f"# {DESIGN}, routed\n")
    print("Written by omvote.block from the OpenROAD flow's final DEF and metrics.\n")
    print(table(found, args.period, args.corner))
    print()
    print(reset_table(found["reset"], args.corner))
    for fault in faults:
        print(f"omvote.block: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
