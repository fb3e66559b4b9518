# ============================================================================
# lef.py : LEF abstract writer for omvote row cells
# ============================================================================

import argparse
import pathlib
import re
import sys

import klayout.db as db

from omvote import template as tp

CLASSES   = {"om_tap": "CORE WELLTAP", "om_fill_1": "CORE SPACER",
             "om_tiehi": "CORE TIEHIGH", "om_tielo": "CORE TIELOW",
             "om_cmos2cml": "BLOCK", "om_cmlmaj3_eds": "BLOCK"}
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES  = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_ports(netlist, cell):
    """Ports of .subckt CELL in order, with directions from *.PININFO."""
    text = pathlib.Path(netlist).read_text() if pathlib.Path(netlist).is_file() else None
    if text is None:
        raise LefError(f"no netlist {netlist}")
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not header:
        raise LefError(f"{netlist} has no .subckt {cell}")
    ports = header.group(1).split()
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not info:
        raise LefError(f"{netlist} has no *.PININFO line, so pin directions are unknown")
    directions = dict(item.split(":") for item in info.group(1).split())
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{netlist}: no direction for {' '.join(missing)}")
    return [(port, directions[port]) for port in ports]


def read_metal(gds, cell):
    """Metal1 polygons of the top cell, grouped by the label each one holds."""
    if not pathlib.Path(gds).is_file():
        raise LefError(f"no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds} has no cell {cell}")
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*tp.LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{gds} has no prBoundary")

    labels = {}
    index = layout.find_layer(*tp.LAYERS["Metal1.text"])
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append(shape.text_pos)

    upper = list(region("Metal2").each())
    nets, loose = {}, []
    for polygon in region("Metal1").each():
        names = {name for name, points in labels.items() for point in points
                 if polygon.inside(point) or any(edge.contains(point) for edge in polygon.each_edge())}
        if len(names) > 1:
            raise LefError(f"{cell}: one Metal1 shape holds the labels {' '.join(sorted(names))}")
        (nets.setdefault(names.pop(), []) if names else loose).append(polygon)
    return boundary, dbu, nets, loose, upper


def si(text):
    """A SPICE value such as 0.204p or 0.6u, in its base unit."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise LefError(f"unparsed SPICE value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[match.group(2)]
    return float(match.group(1)) * scale


def antenna(extracted, cell, ports):
    """{pin: (LEF keyword, area in um2)} of each signal pin, from an extracted netlist.

    An input gets the gate area it drives and an output the diffusion area
    on its net, both as the layout was extracted.
    """
    text = pathlib.Path(extracted).read_text() if pathlib.Path(extracted).is_file() else None
    if text is None:
        raise LefError(f"{cell}: no extracted netlist {extracted} for the antenna areas")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise LefError(f"{extracted} has no .subckt {cell}")
    gate, diffusion = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        drain, gate_net, source = words[1:4]
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            area = si(values["w"]) * si(values["l"]) * 1e12
            drain_area, source_area = si(values["ad"]) * 1e12, si(values["as"]) * 1e12
        except KeyError as missing:
            raise LefError(f"{extracted}: a device lacks {missing}: {line.strip()}") from None
        gate[gate_net] = gate.get(gate_net, 0.0) + area
        diffusion[drain] = diffusion.get(drain, 0.0) + drain_area
        diffusion[source] = diffusion.get(source, 0.0) + source_area
    found = {}
    for port, direction in ports:
        if port in SUPPLIES:
            continue
        keyword, areas = ("ANTENNAGATEAREA", gate) if direction == "I" else ("ANTENNADIFFAREA", diffusion)
        if areas.get(port, 0.0) <= 0:
            raise LefError(f"{cell}: no {'gate' if direction == 'I' else 'diffusion'} area on pin {port}")
        found[port] = (keyword, areas[port])
    return found


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def rects(polygons, dbu):
    """Manhattan polygons as rectangles in um."""
    found = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if db.Polygon(box).area() != piece.area():
                raise LefError("metal is not Manhattan")
            found.append(tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)))
    return found


def lef_text(cell, ports, boundary, dbu, nets, loose, source, upper=(), antennas=None):
    width, height = round(boundary.width() * dbu, 3), round(boundary.height() * dbu, 3)
    block = CLASSES.get(cell) == "BLOCK"
    if block and abs(height / tp.TRACK_Y - round(height / tp.TRACK_Y)) > 1e-6:
        raise LefError(f"{cell} is {height} um high, not a whole number of Metal1 tracks")
    if not block and abs(height - tp.HEIGHT) > 1e-6:
        raise LefError(f"{cell} is {height} um high, the row is {tp.HEIGHT}")
    if abs(width / tp.SITE_WIDTH - round(width / tp.SITE_WIDTH)) > 1e-6:
        raise LefError(f"{cell} is {width} um wide, not a whole number of sites")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell} boundary does not start at the origin")
    absent = [port for port, _ in ports if port not in nets]
    if absent:
        raise LefError(f"{cell}: no labelled Metal1 for {' '.join(absent)}")
    extra = sorted(set(nets) - {port for port, _ in ports})
    if extra:
        raise LefError(f"{cell}: labels {' '.join(extra)} are not ports")

    lines = [
        f"# {cell}.lef : written by omvote.lef from {source}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        f"  CLASS {CLASSES.get(cell, 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    if not block:
        lines.append(f"  SITE {tp.SITE_NAME} ;")
    for port, direction in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTION[direction]} ;",
                  f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        if antennas and port in antennas:
            keyword, area = antennas[port]
            lines.append(f"    {keyword} {area:.4f} ;")
        if port in SUPPLIES and not block:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects(nets[port], dbu)]
        lines += ["    END", f"  END {port}"]
    if loose or upper:
        lines.append("  OBS")
        for layer, polygons in (("Metal1", loose), ("Metal2", upper)):
            if polygons:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects(polygons, dbu)]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text():
    return "\n".join([
        "# omvote_site.lef : written by omvote.lef from omvote/template.py",
        "VERSION 5.8 ;",
        "",
        f"SITE {tp.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {tp.SITE_WIDTH:.3f} BY {tp.HEIGHT:.3f} ;",
        f"END {tp.SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ])


def write(cell, gds, netlist, out, extracted=None):
    ports = read_ports(netlist, cell)
    signals = [port for port, _ in ports if port not in SUPPLIES]
    antennas = antenna(extracted, cell, ports) if signals else None
    boundary, dbu, nets, loose, upper = read_metal(gds, cell)
    text = lef_text(cell, ports, boundary, dbu, nets, loose, f"build/gds/{cell}.gds", upper, antennas)
    path = pathlib.Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Track check
# ----------------------------------------------------------------------------

def read_macros(text):
    """{macro: (width, height, {signal pin: [rects]})} from LEF text."""
    macros, macro, pin, use = {}, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "MACRO":
                macro = words[1]
                macros[macro] = [None, None, {}]
            elif words[0] == "SIZE" and macro:
                macros[macro][0], macros[macro][1] = float(words[1]), float(words[3])
            elif words[0] == "PIN" and macro:
                pin, use = words[1], "SIGNAL"
            elif words[0] == "USE" and pin:
                use = words[1]
            elif words[0] == "RECT" and pin:
                if use == "SIGNAL":
                    macros[macro][2].setdefault(pin, []).append(tuple(float(v) for v in words[1:5]))
            elif words[0] == "END" and len(words) > 1 and words[1] == pin:
                pin = None
            elif words[0] == "END" and len(words) > 1 and words[1] == macro:
                macro = None
        except (IndexError, ValueError):
            raise LefError(f"line {number} is not LEF: {line.strip()}") from None
    for name, (width, height, _) in macros.items():
        if width is None:
            raise LefError(f"macro {name} has no SIZE")
    return {name: tuple(values) for name, values in macros.items()}


def off_track(text):
    """Signal pins with no rect around a Metal2 and Metal1 track crossing."""
    macros = read_macros(text)
    if not macros:
        raise LefError("no MACRO in the LEF")
    missed = []
    for macro, (width, height, pins) in macros.items():
        crossings = [(x, y) for x in tp.x_tracks(width) for y in tp.y_tracks(height)]
        for pin, boxes in pins.items():
            if not any(x0 < x < x1 and y0 < y < y1 for x0, y0, x1, y1 in boxes for x, y in crossings):
                missed.append(f"{macro}/{pin}")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.lef", description="write LEF abstracts")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--site", action="store_true", help="write the site LEF")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--tracks", nargs="*", metavar="LEF", help="check that signal pins reach tracks")
    args = parser.parse_args(argv)
    try:
        for path in args.tracks or []:
            if not pathlib.Path(path).is_file():
                raise LefError(f"no LEF {path}")
            missed = off_track(pathlib.Path(path).read_text())
            if missed:
                raise LefError(f"{path}: pins off every track crossing: {' '.join(missed)}")
        if args.site:
            path = pathlib.Path(args.out) / "omvote_site.lef"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(site_text())
        for cell in args.cells:
            write(cell, f"build/gds/{cell}.gds", f"build/netlist/{cell}.spice", f"{args.out}/{cell}.lef",
                  f"build/extracted/{cell}.spice")
    except LefError as error:
        print(f"omvote.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
