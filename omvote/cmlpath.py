# ============================================================================
# cmlpath.py : checks and report of the routed EDS voting path
# ============================================================================

import argparse
import pathlib
import re
import sys

from omvote import block, lef
from omvote import template as tp
from omvote.platform import BLOCKS

# The block judged by signoff holds the path as instance path, and its flow
# reads the netlist that Yosys flattens from rtl/. The probe om_cml_path is
# the path alone, routed by `make cml-path`.
DESIGNS  = {block.DESIGN:  block.BLOCK,
            "om_cml_path": block.Design("om_cml_path", "rtl/om_cml_path.v", "build/cml_path",
                                        "build/reports/cml_path_signoff.txt")}
DESIGN   = block.DESIGN
RTL      = DESIGNS[DESIGN].rtl
RESULTS  = DESIGNS[DESIGN].results
LOGS     = DESIGNS[DESIGN].logs

# pins that carry MCML levels or the tail bias; the stages' A and A_N are CMOS
CURRENT_MODE = {"om_cmos2cml": ("VBN", "Y", "Y_N"),
                "om_cmlmaj3_eds": ("A", "A_N", "B", "B_N", "C", "C_N", "VBN", "Y", "Y_N")}

# DEF orientations, and the flips of a block on an even and an odd row
FLIPS    = {"N": "R0", "FN": "MY", "FS": "MX", "S": "R180"}
ON_ROW   = {0: ("N", "FN"), 1: ("FS", "S")}
CUTS     = ("Via1", "Via2", "Via3", "Via4")


class PathError(Exception):
    pass


# ----------------------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------------------

IDENT     = r"(?:[A-Za-z_][\w$]*|\\\S+)"
NET       = rf"{IDENT}(?:\s*\[\d+\])?"
INSTANCE  = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
CONNECT   = re.compile(rf"^\.({IDENT})\s*\(\s*({NET})?\s*\)$")
RANGE     = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", re.S)
DECLARED  = ("input", "output", "inout", "wire")


def plain(name):
    """A net or instance name without the escape of Verilog, and a bit without spaces."""
    name = re.sub(r"\s+", "", name)
    return name[1:] if name.startswith("\\") else name


def read_netlist(text):
    """(ports, {instance: (cell, {pin: net})}) of a flat structural Verilog module.

    A bus is read bit by bit, as name[k]. Refuses what it does not read:
    more or less than one module, an expression in a connection, or a
    statement of another kind.
    """
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    modules = re.findall(rf"\bmodule\s+({IDENT})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise PathError(f"the netlist holds {len(modules)} modules, not one")
    _, header, body = modules[0]
    ports = {plain(word) for word in header.split(",") if word.strip()}
    instances, declared, buses = {}, set(), {}
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in DECLARED:
            rest = statement[len(keyword):].strip()
            bits = None
            if rest.startswith("["):
                bus = RANGE.match(rest)
                if not bus:
                    raise PathError(f"unparsed bus: {statement!r}")
                high, low, rest = int(bus.group(1)), int(bus.group(2)), bus.group(3)
                bits = range(min(high, low), max(high, low) + 1)
            names = [name.strip() for name in rest.split(",")]
            if not all(re.fullmatch(IDENT, name) for name in names):
                raise PathError(f"unparsed declaration: {statement!r}")
            for name in map(plain, names):
                declared.add(name)
                if bits is not None:
                    buses[name] = [f"{name}[{bit}]" for bit in bits]
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise PathError(f"unparsed statement: {statement!r}")
        cell, name, body_of_pins = match.groups()
        name = plain(name)
        pins = {}
        for part in (piece.strip() for piece in body_of_pins.split(",")):
            connect = CONNECT.match(part)
            if not connect:
                raise PathError(f"unparsed connection of {name}: {part!r}")
            if connect.group(1) in pins:
                raise PathError(f"{name} connects pin {connect.group(1)} twice")
            pins[connect.group(1)] = plain(connect.group(2)) if connect.group(2) else None
        if name in instances:
            raise PathError(f"instance {name} is written twice")
        instances[name] = (cell, pins)
    undeclared = sorted(ports - declared)
    if undeclared:
        raise PathError(f"ports without a direction: {', '.join(undeclared)}")
    ports = {bit for port in ports for bit in buses.get(port, [port])}
    return ports, instances


def members(ports, instances):
    """{net: {port or instance/pin}} of a netlist."""
    nets = {port: {port} for port in ports}
    for name, (_, pins) in instances.items():
        for pin, net in pins.items():
            if net is not None:
                nets.setdefault(net, set()).add(f"{name}/{pin}")
    return nets


def current_mode_faults(rtl, final):
    """Faults of a final netlist whose current-mode connections differ from the RTL.

    Each current-mode pin of each block must sit on a net that joins the
    same ports and instance pins in both. A buffer on a port, a renamed or
    split net, or a block that changed its cell is a fault.
    """
    rtl_ports, rtl_instances = read_netlist(rtl)
    final_ports, final_instances = read_netlist(final)
    rtl_nets, final_nets = members(rtl_ports, rtl_instances), members(final_ports, final_instances)
    faults, compared = [], 0
    for name, (cell, pins) in sorted(rtl_instances.items()):
        if cell not in CURRENT_MODE:
            continue
        if name not in final_instances:
            faults.append(f"block {name} is missing from the final netlist")
            continue
        final_cell, final_pins = final_instances[name]
        if final_cell != cell:
            faults.append(f"block {name} is {final_cell} in the final netlist, not {cell}")
            continue
        for pin in CURRENT_MODE[cell]:
            net, final_net = pins.get(pin), final_pins.get(pin)
            if net is None:
                raise PathError(f"the RTL leaves {name}/{pin} open")
            compared += 1
            if final_net is None:
                faults.append(f"{name}/{pin} is open in the final netlist")
                continue
            want, got = rtl_nets[net], final_nets[final_net]
            if final_net != net or want != got:
                extra, lost = sorted(got - want), sorted(want - got)
                faults.append((f"{name}/{pin} is on {final_net}, not {net}" if final_net != net
                               else f"{name}/{pin} is on {net}, which joins other pins")
                              + (f"; added {', '.join(extra)}" if extra else "")
                              + (f"; lost {', '.join(lost)}" if lost else ""))
    if compared == 0:
        raise PathError("the RTL holds no current-mode block")
    faults += [f"block {name} ({cell}) is in the final netlist and not in the RTL"
               for name, (cell, _) in sorted(final_instances.items())
               if cell in CURRENT_MODE and name not in rtl_instances]
    return faults, compared


# ----------------------------------------------------------------------------
# DEF
# ----------------------------------------------------------------------------

def section(text, name):
    """(declared count, [(name, rest)]) of the entries of a DEF section."""
    match = re.search(rf"^{name}\s+(\d+)\s*;(.*?)^END {name}", text, re.S | re.M)
    if not match:
        raise PathError(f"the DEF has no {name} section")
    entries = []
    for entry in (part.strip() for part in match.group(2).split(";")):
        if not entry:
            continue
        named = re.match(r"^-\s+(\S+)(.*)$", entry, re.S)
        if not named:
            raise PathError(f"unparsed entry of {name}: {entry[:60]!r}")
        entries.append(named.groups())
    return int(match.group(1)), entries


def def_units(text):
    match = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not match:
        raise PathError("the DEF has no UNITS DISTANCE MICRONS")
    return int(match.group(1))


def placements(text):
    """{instance: (cell, x, y, orientation, status)} of a DEF, in um."""
    units = def_units(text)
    count, entries = section(text, "COMPONENTS")
    found = {}
    for name, rest in entries:
        cell = rest.split()[0] if rest.split() else None
        place = re.search(r"\+\s+(PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", rest)
        if cell is None or not place:
            raise PathError(f"component {name} names no cell or is not placed")
        found[name] = (cell, int(place.group(2)) / units, int(place.group(3)) / units, place.group(4), place.group(1))
    if len(found) != count:
        raise PathError(f"the DEF declares {count} components and lists {len(found)}")
    return found


def rows(text):
    """[(x, y, orientation)] of the ROW lines of a DEF, in um."""
    units = def_units(text)
    found = [(int(x) / units, int(y) / units, orient)
             for x, y, orient in re.findall(r"^ROW\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)", text, re.M)]
    if not found:
        raise PathError("the DEF has no ROW")
    return found


def grid_faults(placed, row_list):
    """Faults of blocks off the site grid, off the rows, or in a flip their row can't take.

    The lowest N row sets the grid: rows stand a row height apart, N on
    even rows and FS on odd ones, and every row starts on a site.
    """
    bases = [y for _, y, orient in row_list if orient == "N"]
    if not bases:
        raise PathError("the DEF has no N row")
    y0 = min(bases)
    for x, y, orient in row_list:
        row = (y - y0) / tp.HEIGHT
        sites = x / tp.SITE_WIDTH
        if abs(row - round(row)) > 1e-6 or abs(sites - round(sites)) > 1e-6 \
                or orient != ("N", "FS")[round(row) % 2]:
            raise PathError(f"the row at ({x:.3f}, {y:.3f}) {orient} is off the row grid of the N row at y {y0:.3f}")
    faults = []
    for name, (cell, x, y, orient, status) in sorted(placed.items()):
        if cell not in BLOCKS:
            continue
        sites, row = x / tp.SITE_WIDTH, (y - y0) / tp.HEIGHT
        if abs(sites - round(sites)) > 1e-6:
            faults.append(f"{name} stands at x {x:.3f}, off the site grid")
        if abs(row - round(row)) > 1e-6:
            faults.append(f"{name} stands at y {y:.3f}, off the rows")
        elif orient not in ON_ROW[round(row) % 2]:
            faults.append(f"{name} is {FLIPS.get(orient, orient)} on row {round(row)}, which takes "
                          + " or ".join(FLIPS[flip] for flip in ON_ROW[round(row) % 2]))
        if status != "FIXED":
            faults.append(f"{name} is {status}, not FIXED")
    return faults


def via_cuts(text):
    """{via name: cut layer} of the VIAS section of a DEF."""
    _, entries = section(text, "VIAS")
    found = {}
    for name, rest in entries:
        layers = re.search(r"\+\s+LAYERS\s+(\S+)\s+(\S+)\s+(\S+)", rest)
        cuts = set(re.findall(r"\+\s+RECT\s+(Via\d)\b", rest))
        if layers:
            found[name] = layers.group(2)
        elif len(cuts) == 1:
            found[name] = cuts.pop()
        else:
            raise PathError(f"via {name} names no one cut layer")
    return found


def special_vias(text):
    """{net: [(x, y, cut layer)]} of the vias of the SPECIALNETS section, in um."""
    units = def_units(text)
    cuts = via_cuts(text)
    _, entries = section(text, "SPECIALNETS")
    found = {}
    for net, rest in entries:
        vias = found.setdefault(net, [])
        last = (None, None)
        for x, y, via in re.findall(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)\s*(?:-?\d+\s*)?\)\s*([A-Za-z_][\w]*)?", rest):
            point = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y))
            if None in point:
                raise PathError(f"a point of {net} repeats a coordinate before any")
            last = point
            if via and via not in ("NEW", "MASK", "RECT", "SHAPE"):
                if via not in cuts:
                    raise PathError(f"{net} places via {via}, which the VIAS section does not define")
                vias.append((point[0] / units, point[1] / units, cuts[via]))
    return found


def transform(rect, x, y, orient, width, height):
    """A rect of a cell's own frame in the frame of a DEF placement."""
    x0, y0, x1, y1 = rect
    if orient in ("FN", "S"):
        x0, x1 = width - x1, width - x0
    if orient in ("FS", "S"):
        y0, y1 = height - y1, height - y0
    if orient not in FLIPS:
        raise PathError(f"orientation {orient} is not read")
    return (x + x0, y + y0, x + x1, y + y1)


def rail_vias(placed, vias, abstracts):
    """{(instance, net): {cut layer: count}} of every block's supply rails.

    Via1 to Via3 count where their centre lies on the block's own rail of
    that net and within its width; Via4 counts anywhere over the block.
    """
    found = {}
    for name, (cell, x, y, orient, _) in sorted(placed.items()):
        if cell not in BLOCKS:
            continue
        if cell not in abstracts:
            raise PathError(f"no LEF of {cell}")
        macro = abstracts[cell]
        box = (x, y, x + macro.width, y + macro.height)
        for net in ("VDD", "VSS"):
            pin = macro.pins.get(net)
            if pin is None or not pin.shapes.get("Metal1"):
                raise PathError(f"the LEF of {cell} has no Metal1 {net} pin")
            rails = [transform(rect, x, y, orient, macro.width, macro.height) for rect in pin.shapes["Metal1"]]
            counts = dict.fromkeys(CUTS, 0)
            for vx, vy, cut in vias.get(net, []):
                if cut not in counts or not box[0] <= vx <= box[2]:
                    continue
                if cut == "Via4":
                    counts[cut] += box[1] <= vy <= box[3]
                else:
                    counts[cut] += any(r[0] <= vx <= r[2] and r[1] <= vy <= r[3] for r in rails)
            found[(name, net)] = counts
    return found


def via_faults(found):
    faults = []
    for (name, net), counts in sorted(found.items()):
        missing = [cut for cut in CUTS if counts[cut] < 1]
        if missing:
            faults.append(f"{name} has no {', '.join(missing)} on its {net} "
                          + ("rail" if missing != ["Via4"] else "straps"))
    return faults


# ----------------------------------------------------------------------------
# Route log and sign-off output
# ----------------------------------------------------------------------------

def route_violations(log):
    """Detail-route violations at the end of the route log."""
    if "Complete detail routing" not in log:
        raise PathError("the route log does not reach the end of detail routing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise PathError("the route log holds no violation count")
    return int(counts[-1])


def signoff_routed(output):
    """The lines of signoff's routed check, and its verdict line."""
    lines = output.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(r"^(PASS|FAIL|N/A|OPEN)\s+routed\s", line)]
    verdict = [line for line in lines if line.startswith("SIGNOFF ")]
    if len(start) != 1 or len(verdict) != 1:
        raise PathError("signoff's output holds no routed check or no verdict line")
    part = [lines[start[0]]]
    for line in lines[start[0] + 1:]:
        if not line.startswith(" "):
            break
        part.append(line)
    return part, verdict[0]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def paths(root=".", design=DESIGN):
    root, chosen = pathlib.Path(root), DESIGNS[design]
    found = {"rtl": root / chosen.rtl, "netlist": root / chosen.results / "6_final.v",
             "def": root / chosen.results / "6_final.def", "route log": root / chosen.logs / "5_2_route.log",
             "flow time": root / chosen.work / "flow_seconds.txt"}
    if chosen.signoff:
        found["signoff output"] = root / chosen.signoff
    found.update({f"LEF of {cell}": root / "lef" / f"{cell}.lef" for cell in BLOCKS})
    return found


def figures(root=".", design=DESIGN):
    files = paths(root, design)
    for name, path in files.items():
        if not path.is_file():
            raise PathError(f"no {name} file {path}; run make {'block' if design == DESIGN else 'cml-path'}")
    def_text = files["def"].read_text()
    abstracts = {}
    for cell in BLOCKS:
        abstracts.update(lef.read_abstracts(files[f"LEF of {cell}"].read_text()))
    placed = placements(def_text)
    vias = rail_vias(placed, special_vias(def_text), abstracts)
    nets, compared = current_mode_faults(files["rtl"].read_text(), files["netlist"].read_text())
    routed, verdict = (signoff_routed(files["signoff output"].read_text()) if "signoff output" in files
                       else (None, None))
    try:
        counts = block.components(def_text)
    except block.BlockError as error:
        raise PathError(str(error)) from None
    seconds = files["flow time"].read_text().split()
    if len(seconds) != 2 or not seconds[0].isdigit() or seconds[1] != "s":
        raise PathError(f"unparsed flow time {' '.join(seconds)!r}")
    return {"design": DESIGNS[design], "placed": placed, "grid": grid_faults(placed, rows(def_text)),
            "vias": vias, "seconds": int(seconds[0]), "via_faults": via_faults(vias), "nets": nets,
            "compared": compared, "violations": route_violations(files["route log"].read_text()),
            "counts": counts, "signoff": routed, "verdict": verdict}


def report(found):
    design = found["design"]
    source = (", and from the output of `signoff run signoff/omvote.toml --only routed` on it."
              if found["signoff"] is not None else ". signoff's routed check judges the block in `make signoff`.")
    lines = [f"# {design.name}, the EDS voting path routed", "",
             f"Written by omvote.cmlpath from the OpenROAD flow's final DEF, netlist and route log{source}", "",
             "## 1. Blocks on the row grid", "",
             "Each block as the final DEF places it.", "",
             "| instance | cell | x (um) | y (um) | flip | status |", "|---|---|---|---|---|---|"]
    lines += [f"| {name} | {cell} | {x:.2f} | {y:.2f} | {FLIPS.get(orient, orient)} | {status} |"
              for name, (cell, x, y, orient, status) in sorted(found["placed"].items()) if cell in BLOCKS]
    lines += ["", "Off the grid: " + ("; ".join(found["grid"]) if found["grid"] else "none") + ".", "",
              "## 2. Detail routing", "",
              f"Violations at the end of detail routing: {found['violations']}. The flow took "
              f"{found['seconds']} s.", "",
              "## 3. Vias on the block rails", "",
              "Via1 to Via3 counted on each block's own rail of the net, Via4 (Metal4 to Metal5) over the "
              "block. Each count is of via arrays in the DEF's special nets.", "",
              "| instance | net | Via1 | Via2 | Via3 | Via4 |", "|---|---|---|---|---|---|"]
    lines += [f"| {name} | {net} | " + " | ".join(str(counts[cut]) for cut in CUTS) + " |"
              for (name, net), counts in sorted(found["vias"].items())]
    lines += ["", "Missing: " + ("; ".join(found["via_faults"]) if found["via_faults"] else "none") + ".", "",
              "## 4. Current-mode nets", "",
              f"{found['compared']} current-mode pins of the blocks compared with {design.rtl}, each net by the "
              "ports and instance pins it joins.", "",
              "Differences: " + ("; ".join(found["nets"]) if found["nets"] else "none") + ".", "",
              "## 5. Cells", "",
              "| cell | instances |", "|---|---|"]
    lines += [f"| {cell} | {count} |" for cell, count in sorted(found["counts"].items())]
    if found["signoff"] is not None:
        lines += ["", "## 6. signoff's routed check", "",
                  "The lines of the routed check and the last line, as signoff printed them.", "", "```"]
        lines += found["signoff"] + [found["verdict"], "```"]
    return "\n".join(lines)


def faults_of(found):
    faults = found["grid"] + found["via_faults"] + found["nets"]
    if found["violations"]:
        faults.append(f"{found['violations']} detail-route violations")
    if found["signoff"] is not None and not found["signoff"][0].startswith("PASS"):
        faults.append(f"signoff's routed check: {found['signoff'][0].strip()}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.cmlpath", description="report of the routed EDS voting path")
    parser.add_argument("--root", default=".", help="project folder that holds build/")
    parser.add_argument("--design", default=DESIGN, choices=sorted(DESIGNS))
    args = parser.parse_args(argv)
    try:
        found = figures(args.root, args.design)
    except (PathError, lef.LefError, OSError) as error:
        print(f"omvote.cmlpath: {error}", file=sys.stderr)
        return 1
    print(report(found))
    faults = faults_of(found)
    for fault in faults:
        print(f"omvote.cmlpath: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
