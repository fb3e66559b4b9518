# ============================================================================
# netlist.py : xschem LVS netlist step with checks
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

KIT        = "ihp-sg13g2"
XSCHEM_TCL = "set lvs_netlist 1; set undo_type memory"
TIMEOUT_S  = 120


class NetlistError(RuntimeError):
    pass


def check(path, cell, log="", returncode=0):
    """Raise NetlistError unless path holds an LVS netlist of cell."""
    path   = Path(path)
    faults = [f"xschem exit code {returncode}"] if returncode else []

    # xschem exits 0 even when its rcfile fails part way, so the log is read too.
    faults += [line.strip() for line in log.splitlines()
               if "Symbol not found" in line or "error" in line.lower()]

    # netlist text
    if not path.is_file():
        faults.append(f"no netlist at {path}")
    else:
        lines = path.read_text().splitlines()
        if any("IS MISSING" in line for line in lines):
            faults.append("a symbol IS MISSING in the netlist")
        if not any(line.split()[:2] == [".subckt", cell] for line in lines):
            faults.append(f"no '.subckt {cell}' line")
    if faults:
        raise NetlistError(f"{cell}: " + "; ".join(faults))


def netlist(cell, out_dir="build/netlist", root=".", env=None):
    """Write out_dir/CELL.spice from xschem/CELL.sch; env entries go last."""
    root      = Path(root).resolve()
    schematic = root / "xschem" / f"{cell}.sch"
    target    = root / out_dir / f"{cell}.spice"
    run_dir   = root / "build" / "run" / "netlist" / cell
    home      = run_dir / "home"

    # folders
    if not schematic.is_file():
        raise NetlistError(f"{cell}: schematic {schematic} not found")
    target.unlink(missing_ok=True)
    shutil.rmtree(run_dir, ignore_errors=True)
    (home / ".xschem").mkdir(parents=True)

    # The kit's xschemrc reads $env(PWD), which a child process inherits
    # from the caller's shell rather than from its own working folder.
    child = dict(os.environ, PDK=KIT, HOME=str(home), PWD=str(run_dir))
    child.update(env or {})
    xschem = shutil.which("xschem", path=child.get("PATH"))
    if xschem is None:
        raise NetlistError(f"{cell}: xschem not found on PATH")

    # xschem run
    # Without -r, xschem writes nothing to a pipe and its log is lost.
    command = [xschem, "-n", "-s", "-q", "-x", "-r",
               "--rcfile", str(root / "xschem" / "xschemrc"),
               "--tcl", XSCHEM_TCL,
               "-o", str(run_dir), str(schematic)]
    result = subprocess.run(command, cwd=run_dir, env=child, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    (run_dir / "xschem.log").write_text(log)

    # checks, then copy on a pass
    check(run_dir / f"{cell}.spice", cell, log, result.returncode)
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(run_dir / f"{cell}.spice", target)
    return target


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m omvote.netlist")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out-dir", default="build/netlist")
    parser.add_argument("--root",    default=".")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            print(netlist(cell, args.out_dir, args.root))
        except (NetlistError, OSError, subprocess.SubprocessError) as fault:
            print(f"netlist: FAIL {fault}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
