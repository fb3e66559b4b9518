# ============================================================================
# ngspice.py : single-thread ngspice batch run with checks
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT       = "ihp-sg13g2"
TIMEOUT_S = 600
MEASURE   = re.compile(r"^\s*\w+\s+=\s+\S+(\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$")   # trig-targ adds its times
DEVICE    = re.compile(r"^M(\S+\s.*\ssg13_hv_[np]mos\s.*)$", re.I)


class SimulationError(RuntimeError):
    pass


def simulation_netlist(text):
    """LVS netlist with its kit transistors called as the subcircuits they are."""
    lines, devices = [], 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            line = "XM" + match.group(1)
            devices += 1
        lines.append(line)
    if not devices:
        raise SimulationError("the netlist holds no sg13_hv transistor")
    return "\n".join(lines) + "\n"


def run(deck_path, run_dir, env=None):
    """Run deck_path in run_dir with the kit's .spiceinit; env entries go last."""
    deck    = Path(deck_path).resolve()
    run_dir = Path(run_dir)
    child   = dict(os.environ, PDK=KIT)
    child.update(env or {})

    # tool and inputs
    ngspice = shutil.which("ngspice", path=child.get("PATH"))
    if ngspice is None:
        raise SimulationError("ngspice not found on PATH")
    if not deck.is_file():
        raise SimulationError(f"deck {deck} not found")
    if not child.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")

    # The kit's .spiceinit finds its models and OSDI files through $PDK of
    # the child. OMP_NUM_THREADS does not reach ngspice: at each circuit
    # setup it sets the thread count to num_threads, or 2 when unset.
    spiceinit = Path(child["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")

    # batch run, no rawfile
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=run_dir, env=child,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT_S)

    # checks
    faults = [f"ngspice exit code {result.returncode}"] if result.returncode else []
    for line in (result.stdout + result.stderr).splitlines():
        lower = line.lower()
        if "error" in lower or ("failed" in lower and ("meas" in lower or "=" in line)):
            faults.append(line.strip())
    if faults:
        raise SimulationError(f"{deck.name}: " + "; ".join(faults))
    return result.stdout


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m omvote.ngspice DECK RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        text = run(argv[0], argv[1])
    except (SimulationError, OSError, subprocess.SubprocessError) as fault:
        print(f"ngspice: FAIL {fault}", file=sys.stderr)
        return 1
    measures = [line.strip() for line in text.splitlines() if MEASURE.match(line)]
    if not measures:
        print(f"ngspice: FAIL {argv[0]} printed no measure", file=sys.stderr)
        return 1
    print("\n".join(measures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
