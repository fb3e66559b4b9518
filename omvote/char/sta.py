# ============================================================================
# sta.py : Liberty arcs against those that OpenSTA builds
# ============================================================================

import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

from liberty.parser import parse_liberty

TIMEOUT_S = 300
MARK      = "omvote-cell"

# timing type: (OpenSTA's role, input edge by the table's own edge)
ROLES = {
    "combinational":    "combinational",
    "rising_edge":      "Reg Clk to Q",
    "falling_edge":     "Reg Clk to Q",
    "clear":            "Reg Set/Clr",
    "preset":           "Reg Set/Clr",
    "setup_rising":     "setup",
    "setup_falling":    "setup",
    "hold_rising":      "hold",
    "hold_falling":     "hold",
    "recovery_rising":  "recovery",
    "recovery_falling": "recovery",
    "removal_rising":   "removal",
    "removal_falling":  "removal",
    "min_pulse_width":  "width",
}
DELAY_TABLES      = {"cell_rise": "^", "cell_fall": "v"}
CONSTRAINT_TABLES = {"rise_constraint": "^", "fall_constraint": "v"}
OTHER             = {"^": "v", "v": "^"}

PIN_LINE  = re.compile(r"^ (\S+) (input|output|inout|internal|power|ground|bidirect|tristate)\b.*$")
FROM_TO   = re.compile(r"^ (\S+) -> (\S+)$")
EDGE_LINE = re.compile(r"^  ([\^v]) -> ([\^v])$")
ROLE_LINE = re.compile(r"^  (\S.*)$")


class StaError(Exception):
    pass


# ----------------------------------------------------------------------------
# Arcs that the Liberty writes
# ----------------------------------------------------------------------------

def attribute(group, name):
    value = group.get(name)
    if value is None:
        return None
    return str(value.value if hasattr(value, "value") else value).strip('"')


def edges_of(cell, pin, timing):
    """(from edge, to edge) pairs of one timing group."""
    kind = attribute(timing, "timing_type") or "combinational"
    if kind not in ROLES:
        raise StaError(f"{cell}/{pin}: timing type {kind} is not one this check knows")
    names = {str(group.group_name) for group in timing.groups}
    if kind in ("combinational", "rising_edge", "falling_edge", "clear", "preset"):
        outputs = [edge for name, edge in DELAY_TABLES.items() if name in names]
        if kind.endswith("_edge"):
            start = "^" if kind == "rising_edge" else "v"
            return {(start, edge) for edge in outputs}
        sense = attribute(timing, "timing_sense")
        by_sense = {"positive_unate": lambda edge: [edge], "negative_unate": lambda edge: [OTHER[edge]],
                    "non_unate": lambda edge: ["^", "v"]}
        if sense not in by_sense:
            raise StaError(f"{cell}/{pin}: a {kind} arc needs a timing_sense, found {sense}")
        return {(start, edge) for edge in outputs for start in by_sense[sense](edge)}
    constrained = [edge for name, edge in CONSTRAINT_TABLES.items() if name in names]
    if kind == "min_pulse_width":
        return {(edge, OTHER[edge]) for edge in constrained}
    start = "^" if kind.endswith("_rising") else "v"
    return {(start, edge) for edge in constrained}


def liberty_arcs(text):
    """(library name, {cell: {(from, to, role, from edge, to edge)}}) of a Liberty text."""
    try:
        library = parse_liberty(text)
    except Exception as error:          # the parser raises its own kinds
        raise StaError(f"the Liberty can't be read: {error}") from None
    name = str(library.args[0]) if library.args else ""
    if not name:
        raise StaError("the Liberty's library group has no name")
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0])
        arcs = found.setdefault(cell_name, set())
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = attribute(timing, "related_pin")
                if not related:
                    raise StaError(f"{cell_name}/{pin_name}: a timing group has no related_pin")
                role = ROLES.get(attribute(timing, "timing_type") or "combinational")
                for start, end in edges_of(cell_name, pin_name, timing):
                    arcs.add((related, pin_name, role, start, end))
    if not found:
        raise StaError("the Liberty holds no cell")
    return name, found


# ----------------------------------------------------------------------------
# Arcs that OpenSTA builds
# ----------------------------------------------------------------------------

def script(path, library, cell_names):
    lines = [f"if {{[catch {{read_liberty {{{path}}}}} message]}} {{ puts \"omvote-error $message\"; exit 1 }}"]
    for cell in cell_names:
        lines += [f'puts "{MARK} {cell}"', f"report_lib_cell {{{library}/{cell}}}"]
    return "\n".join(lines + ["exit", ""])


def parse_report(text):
    """{cell: {(from, to, role, from edge, to edge)}} from report_lib_cell output."""
    found, cell, arcs, pair, role, in_arcs = {}, None, None, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(MARK + " "):
            cell, in_arcs, pair, role = line.split()[1], False, None, None
            if cell in found:
                raise StaError(f"line {number}: cell {cell} is reported twice")
            arcs = found[cell] = None
            continue
        if cell is None:
            if line.strip():
                raise StaError(f"line {number} comes before any cell: {line!r}")
            continue
        if arcs is None:
            if line != f"Cell {cell}":
                raise StaError(f"line {number}: OpenSTA did not report cell {cell}: {line!r}")
            arcs = found[cell] = set()
            continue
        if not line.strip() or line.startswith("Library ") or line.startswith("File "):
            continue
        if line == "Timing arcs":
            in_arcs = True
            continue
        if not in_arcs:
            if not PIN_LINE.match(line):
                raise StaError(f"line {number}: unparsed pin line {line!r}")
            continue
        if FROM_TO.match(line):
            pair, role = FROM_TO.match(line).groups(), None
        elif EDGE_LINE.match(line) and pair and role:
            arcs.add(pair + (role,) + EDGE_LINE.match(line).groups())
        elif ROLE_LINE.match(line) and pair and role is None:
            role = ROLE_LINE.match(line).group(1)
        else:
            raise StaError(f"line {number}: unparsed arc line {line!r}")
    unreported = [name for name, arcs in found.items() if arcs is None]
    if unreported:
        raise StaError(f"OpenSTA reported nothing for {' '.join(unreported)}")
    return found


def sta_arcs(path, library, cell_names, sta="sta"):
    """Run OpenSTA on one Liberty file and parse its report of every cell."""
    program = shutil.which(sta)
    if program is None:
        raise StaError(f"{sta} is not on PATH")
    with tempfile.TemporaryDirectory(prefix="omvote-sta-") as folder:
        tcl = pathlib.Path(folder) / "arcs.tcl"
        tcl.write_text(script(pathlib.Path(path).resolve(), library, cell_names))
        try:
            result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(tcl)], cwd=folder,
                                    stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise StaError(f"OpenSTA took more than {TIMEOUT_S} s on {path}") from None
    output = result.stdout + result.stderr
    faults = [line for line in output.splitlines()
              if line.startswith(("Error", "Warning", "omvote-error"))]
    if result.returncode or faults:
        raise StaError(f"OpenSTA on {path}: exit {result.returncode}; " + "; ".join(faults[:5]))
    found = parse_report(result.stdout)
    missing = sorted(set(cell_names) - set(found))
    if missing:
        raise StaError(f"OpenSTA's report lacks the cells {' '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def describe(arc):
    related, pin, role, start, end = arc
    return f"{related} -> {pin} {role} {start} -> {end}"


def compare(written, built):
    """Faults: arcs that the Liberty writes and OpenSTA lacks, and the reverse."""
    faults = []
    for cell in sorted(written):
        faults += [f"{cell}: {describe(arc)} is written but OpenSTA dropped it"
                   for arc in sorted(written[cell] - built.get(cell, set()))]
        faults += [f"{cell}: {describe(arc)} is built by OpenSTA but not written"
                   for arc in sorted(built.get(cell, set()) - written[cell])]
    return faults


def check(path, sta="sta"):
    """Faults of one Liberty file; raises StaError where the check can't run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StaError(f"no Liberty file {path}")
    library, written = liberty_arcs(path.read_text())
    return compare(written, sta_arcs(path, library, sorted(written), sta))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="omvote.char.sta", description="Liberty arcs against OpenSTA's")
    parser.add_argument("liberty", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.liberty:
        try:
            faults = check(path)
        except (StaError, OSError) as error:
            print(f"omvote.char.sta: FAIL {path}: {error}", file=sys.stderr)
            status = 1
            continue
        for fault in faults:
            print(f"omvote.char.sta: FAIL {path}: {fault}", file=sys.stderr)
        if faults:
            status = 1
        else:
            print(f"omvote.char.sta: {path}: every written arc is built")
    return status


if __name__ == "__main__":
    sys.exit(main())
