# ============================================================================
# vm.py : om_inv_1 switching threshold and PMOS width choice
# ============================================================================

import pathlib
import re
import sys

from omvote import sizing

DECK      = "bench/inv_vm.sp"
VSUPPLY   = 3.3
TOLERANCE = 0.005           # V, chosen threshold from half the supply
LINE      = re.compile(r"^\s*vm_(\d+)p(\d+)\s*=\s*(\S+)\s*$", re.I)


class ThresholdError(Exception):
    pass


def parse(text):
    """{PMOS width in um: threshold in V} from the .meas lines of a run."""
    found = {}
    for line in text.splitlines():
        if not line.lower().lstrip().startswith("vm_"):
            continue
        match = LINE.match(line)
        if not match:
            raise ThresholdError(f"unparsed measure line: {line.strip()}")
        width = float(f"{match.group(1)}.{match.group(2)}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise ThresholdError(f"unparsed value in: {line.strip()}") from None
        if width in found:
            raise ThresholdError(f"PMOS width {width} measured twice")
        found[width] = value
    if not found:
        raise ThresholdError("the run printed no vm_ measure")
    return found


def choose(found, supply=VSUPPLY, tolerance=TOLERANCE):
    """The PMOS width whose threshold lies nearest half the supply."""
    target = supply / 2
    width = min(sorted(found), key=lambda key: abs(found[key] - target))
    error = found[width] - target
    if abs(error) > tolerance:
        raise ThresholdError(f"nearest threshold {found[width]:.4f} V at Wp {width} um is "
                             f"{error * 1e3:+.1f} mV from {target:.3f} V, over {tolerance * 1e3:.1f} mV")
    return width, found[width]


def table(found, chosen):
    rows = ["| Wp (um) | VM (V) | VM - VDD/2 (mV) |", "|---|---|---|"]
    for width in sorted(found):
        mark = " (chosen)" if width == chosen else ""
        rows.append(f"| {width:.2f}{mark} | {found[width]:.4f} | {(found[width] - VSUPPLY / 2) * 1e3:+.1f} |")
    return "\n".join(rows)


def main(argv=None):
    from omvote import ngspice

    if argv:
        print(f"omvote.vm takes no arguments, not {' '.join(argv)}", file=sys.stderr)
        return 2
    run_dir = pathlib.Path("build/run/vm/om_inv_1/typ_3p30V_25C/dc")
    try:
        found = parse(ngspice.run(DECK, run_dir))
        width, threshold = choose(found)
    except (ThresholdError, RuntimeError, OSError) as error:
        print(f"omvote.vm: {error}", file=sys.stderr)
        return 1
    print(table(found, width))
    print(f"chosen Wp {width:.2f} um, VM {threshold:.4f} V; om_inv_1 draws Wp {sizing.INV_WP:.2f} um")
    if abs(width - sizing.INV_WP) > 1e-9:
        print("omvote.vm: the drawn PMOS width is not the chosen one", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
