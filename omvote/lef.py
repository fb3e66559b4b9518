# ============================================================================
# lef.py : LEF abstracts of omvote cells and their pin check
# ============================================================================

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import klayout.db as db

from omvote import template as tp

CLASSES   = {"om_tap": "CORE WELLTAP", "om_fill_1": "CORE SPACER",
             "om_tiehi": "CORE TIEHIGH", "om_tielo": "CORE TIELOW",
             "om_cmos2cml": "BLOCK", "om_cmlmaj3_eds": "BLOCK", "om_cmlmaj3_bdd": "BLOCK",
             "om_cmlbias": "BLOCK"}
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES  = {"VDD": "POWER", "VSS": "GROUND"}
EDGES     = {"VDD": "top", "VSS": "bottom"}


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
    on its net, both as the layout was extracted. An input that drives no
    gate but reaches diffusion, as a mirror's reference input, gets that
    diffusion area.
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
        if direction == "I" and gate.get(port, 0.0) <= 0 and diffusion.get(port, 0.0) > 0:
            keyword, areas = "ANTENNADIFFAREA", diffusion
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


def merged(polygons):
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon)
    return region.merged()


def edge_rail(polygons, boundary, edge):
    """The full-width box of this Metal1 that holds the edge line, or None."""
    region = merged(polygons)
    extent = region.bbox()
    if extent.empty() or not extent.bottom <= edge <= extent.top:
        return None

    # full-width rows lie between the y spans of the uncovered pieces
    span = db.Box(boundary.left, extent.bottom, boundary.right, extent.top)
    low, high = extent.bottom, extent.top
    for piece in (db.Region(span) - region).each():
        bottom, top = piece.bbox().bottom, piece.bbox().top
        if top <= edge:
            low = max(low, top)
        elif bottom >= edge:
            high = min(high, bottom)
        else:
            return None
    return db.Box(boundary.left, low, boundary.right, high) if high > low else None


def block_rails(cell, ports, boundary, nets, loose, upper):
    """Supply ports of a block cut down to their edge rails, the rest of their Metal1 as OBS."""
    nets, loose, covered = dict(nets), list(loose), merged(upper)
    for port, _ in ports:
        if port not in SUPPLIES:
            continue
        side = EDGES[port]
        rail = edge_rail(nets[port], boundary, boundary.top if side == "top" else boundary.bottom)
        if rail is None:
            raise LefError(f"{cell}: pin {port} has no Metal1 rail across the full width on the {side} edge")
        if not (db.Region(rail) & covered).is_empty():
            raise LefError(f"{cell}: the rail of pin {port} lies under Metal2, so its port is covered")
        loose += list((merged(nets[port]) - db.Region(rail)).each())
        nets[port] = [db.Polygon(rail)]
    return nets, loose


def lef_text(cell, ports, boundary, dbu, nets, loose, source, upper=(), antennas=None):
    width, height = round(boundary.width() * dbu, 3), round(boundary.height() * dbu, 3)
    block = CLASSES.get(cell) == "BLOCK"
    if block and abs(height / tp.HEIGHT - round(height / tp.HEIGHT)) > 1e-6:
        raise LefError(f"{cell} is {height} um high, not a whole number of {tp.HEIGHT} um rows")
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
    if block:
        nets, loose = block_rails(cell, ports, boundary, nets, loose, upper)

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
# Reader
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Pin:
    use:    str = "SIGNAL"
    shapes: dict = dataclasses.field(default_factory=dict)     # layer: [rects]


@dataclasses.dataclass
class Macro:
    name:    str
    kind:    str = ""
    width:   float = None
    height:  float = None
    pins:    dict = dataclasses.field(default_factory=dict)    # name: Pin
    blocked: dict = dataclasses.field(default_factory=dict)    # OBS layer: [rects]


def read_abstracts(text):
    """{macro: Macro} from LEF text, with the rects of every pin and OBS layer."""
    macros, macro, pin, section, layer = {}, None, None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        garbled = LefError(f"line {number} is not LEF: {line.strip()}")
        for statement in line.split("#", 1)[0].split(";"):
            words = statement.split()
            if not words:
                continue
            keyword = words[0]

            # macro frame
            if keyword == "MACRO":
                if macro is not None or len(words) != 2:
                    raise garbled
                if words[1] in macros:
                    raise LefError(f"line {number}: macro {words[1]} is defined twice")
                macro = macros[words[1]] = Macro(words[1])
                continue
            if macro is None:
                continue
            try:
                if keyword == "CLASS" and len(words) > 1:
                    macro.kind = " ".join(words[1:])
                elif keyword == "SIZE":
                    if len(words) != 4 or words[2] != "BY":
                        raise garbled
                    macro.width, macro.height = float(words[1]), float(words[3])
                    if not (macro.width > 0 and macro.height > 0):
                        raise garbled
                elif keyword == "ORIGIN":
                    if (float(words[1]), float(words[2])) != (0.0, 0.0):
                        raise LefError(f"line {number}: macro {macro.name} has ORIGIN {words[1]} {words[2]}, "
                                       "and only ORIGIN 0 0 is read")

                # pins and obstructions
                elif keyword == "PIN" and pin is None and section is None:
                    if len(words) != 2:
                        raise garbled
                    pin = words[1]
                    macro.pins[pin] = Pin()
                elif keyword == "USE" and pin is not None and section is None:
                    macro.pins[pin].use = words[1]
                elif keyword == "PORT" and pin is not None and section is None:
                    section, layer = macro.pins[pin].shapes, None
                elif keyword == "OBS" and pin is None and section is None:
                    section, layer = macro.blocked, None
                elif keyword == "LAYER" and section is not None:
                    layer = words[1]
                elif keyword == "RECT":
                    if section is None or layer is None or len(words) != 5:
                        raise garbled
                    x0, y0, x1, y1 = (float(word) for word in words[1:])
                    section.setdefault(layer, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
                elif keyword in ("POLYGON", "VIA") and section is not None:
                    raise LefError(f"line {number}: {keyword} shapes are not read, only RECT")

                # ends
                elif keyword == "END":
                    if len(words) == 1 and section is not None:
                        section, layer = None, None
                    elif len(words) == 2 and section is None and pin is not None and words[1] == pin:
                        pin = None
                    elif len(words) == 2 and section is None and pin is None and words[1] == macro.name:
                        macro = None
                    else:
                        raise garbled
                elif keyword in ("PIN", "USE", "PORT", "OBS", "LAYER", "CLASS"):
                    raise garbled
            except (IndexError, ValueError):
                raise garbled from None
    if macro is not None:
        raise LefError(f"macro {macro.name} has no END")
    if not macros:
        raise LefError("no MACRO in the LEF")
    for name, found in macros.items():
        if found.width is None:
            raise LefError(f"macro {name} has no SIZE")
    return macros


def read_macros(text):
    """{macro: (width, height, {signal pin: [rects]})} from LEF text."""
    found = {}
    for macro in read_abstracts(text).values():
        pins = {name: [rect for rects in pin.shapes.values() for rect in rects]
                for name, pin in macro.pins.items() if pin.use not in SUPPLIES.values()}
        found[macro.name] = (macro.width, macro.height, pins)
    return found


# ----------------------------------------------------------------------------
# Pin landing check
# ----------------------------------------------------------------------------

VIA1_M2_LONG   = 0.145          # Via1_XX Metal2, half its long side
VIA1_M2_SHORT  = 0.10           # and half its short side
PATCH_HALF_X   = 0.10           # Metal2 patch of Via1_XY_s, 0.20 wide
PATCH_HALF_Y   = 0.36           # 0.72 long, the least for Metal2 AREA 0.144
M2_SPACE       = 0.21           # M2.b
TOLERANCE      = 1e-9


def landings(x, y):
    """Metal2 that a Via1 at a track crossing leaves, one pair of rects for each way round.

    The router picks the way round of the kit's Via1 that is clean, so a
    crossing needs one of the two.
    """
    patch = (x - PATCH_HALF_X, y - PATCH_HALF_Y, x + PATCH_HALF_X, y + PATCH_HALF_Y)
    across = (x - VIA1_M2_LONG, y - VIA1_M2_SHORT, x + VIA1_M2_LONG, y + VIA1_M2_SHORT)
    along = (x - VIA1_M2_SHORT, y - VIA1_M2_LONG, x + VIA1_M2_SHORT, y + VIA1_M2_LONG)
    return [[across, patch], [along, patch]]


def distance(first, second):
    """Euclidean distance between two rects, as the kit's KLayout deck measures M2.b."""
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def inside(rect, width, height):
    x0, y0, x1, y1 = rect
    return x0 >= -TOLERANCE and y0 >= -TOLERANCE and x1 <= width + TOLERANCE and y1 <= height + TOLERANCE


def rail_tracks(macro, classes):
    """{track number: y} of the Metal1 tracks beside the rails, for the classes that keep them free."""
    tracks = tp.y_tracks(macro.height)
    if not tracks or (macro.kind.split() or [""])[0] not in classes:
        return {}
    return {1: tracks[0], len(tracks): tracks[-1]}


def landing_fault(macro, metal1, metal2, rails):
    """None when a track crossing of this Metal1 has a clean landing, else the reason."""
    crossings = sorted({(x, y) for x in tp.x_tracks(macro.width) for y in tp.y_tracks(macro.height)
                        for x0, y0, x1, y1 in metal1
                        if x0 + TOLERANCE < x < x1 - TOLERANCE and y0 + TOLERANCE < y < y1 - TOLERANCE})
    if not crossings:
        return "no Metal2 and Metal1 track crossing inside its Metal1"

    # A landing that reaches past the cell edge does not count, because it
    # lies over a neighbour whose Metal2 is not in this abstract.
    on_rail, past_edge, blocked = 0, 0, []
    for x, y in crossings:
        windows = [window for window in landings(x, y)
                   if all(inside(rect, macro.width, macro.height) for rect in window)]
        if any(abs(y - track) < TOLERANCE for track in rails.values()):
            on_rail += 1
        elif not windows:
            past_edge += 1
        else:
            nearest = [min(((distance(part, rect), label, rect) for part in window for label, rect in metal2),
                           default=(math.inf, None, None), key=lambda item: item[0]) for window in windows]
            near = max(nearest, key=lambda item: item[0])
            if near[0] >= M2_SPACE - TOLERANCE:
                return None
            blocked.append((near[0], x, y) + near[1:])

    # the reason, from the least blocked crossing
    parts = []
    if blocked:
        gap, x, y, label, rect = max(blocked, key=lambda item: item[0])
        where = " ".join(f"{value:.3f}" for value in rect)
        parts.append(f"at the clearest of {len(blocked)} crossings, ({x:.3f}, {y:.3f}), {label} {where} "
                     f"lies {gap:.3f} um from the Via1 and its Metal2 patch, M2.b needs {M2_SPACE:.2f} um")
    if on_rail:
        parts.append(f"{on_rail} crossings on the tracks beside the rails")
    if past_edge:
        parts.append(f"{past_edge} crossings whose landing reaches past the cell edge")
    return "no clean Via1 landing: " + ", ".join(parts)


def unreachable(text, rail_classes=("BLOCK",)):
    """[(macro/pin, reason)] of the signal pins that a router cannot land on cleanly."""
    found = []
    for macro in read_abstracts(text).values():
        rails = rail_tracks(macro, rail_classes)
        for name, pin in macro.pins.items():
            if pin.use in SUPPLIES.values():
                continue
            metal1 = pin.shapes.get("Metal1", [])

            # the macro's own Metal2 apart from this pin's
            metal2 = [("Metal2 OBS", rect) for rect in macro.blocked.get("Metal2", [])]
            metal2 += [(f"Metal2 of pin {other}", rect) for other, shape in macro.pins.items() if other != name
                       for rect in shape.shapes.get("Metal2", [])]

            reason = landing_fault(macro, metal1, metal2, rails)
            if reason:
                found.append((f"{macro.name}/{name}", reason))
            for number, y in rails.items():
                if any(y0 - TOLERANCE <= y <= y1 + TOLERANCE for _, y0, _, y1 in metal1):
                    found.append((f"{macro.name}/{name}", f"Metal1 reaches onto track {number} (y {y:.3f}) "
                                  "beside the rail, where a Via1 breaks M1.b to the rail"))
    return found


def refuse_unreachable(path):
    """Raise LefError naming every signal pin of a LEF file with no clean landing."""
    missed = unreachable(pathlib.Path(path).read_text())
    if missed:
        raise LefError(f"{path}: pins with no clean landing: "
                       + "; ".join(f"{name} ({reason})" for name, reason in missed))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.lef", description="write LEF abstracts")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--site", action="store_true", help="write the site LEF")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--tracks", nargs="*", metavar="LEF",
                        help="check that every signal pin has a clean Via1 landing on a track crossing")
    args = parser.parse_args(argv)
    try:
        for path in args.tracks or []:
            if not pathlib.Path(path).is_file():
                raise LefError(f"no LEF {path}")
            refuse_unreachable(path)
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
