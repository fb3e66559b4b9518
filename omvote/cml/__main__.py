# ============================================================================
# __main__.py : signoff post of the MCML benches, sizing report
# ============================================================================

import os
import pathlib
import sys
import tomllib

from omvote import corners, ngspice
from omvote.cml.deck import check_deck
from omvote.cml.figures import BenchError, parse, points, summary, swing_error, vsr_min
from omvote.cml.runs import report


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def post(kind, deck):
    """Figures of one signoff run, read from its run.log."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"no run log {log}")
    check_deck(pathlib.Path(deck).read_text())
    figures = parse(log.read_text())
    if kind == "dc":
        return summary(points(figures), vsr_min())
    if kind == "tran":
        corner = os.environ.get("SIGNOFF_CORNER", "")
        return {"swing_error_pct": swing_error(figures, corner)}
    raise BenchError(f"unknown bench kind {kind}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not (argv == ["report"] or (len(argv) == 3 and argv[0] == "post")):
        print("usage: python3 -m omvote.cml post dc|tran DECK | report", file=sys.stderr)
        return 2
    try:
        if argv[0] == "report":
            print(report(), end="")
            return 0
        figures = post(argv[1], argv[2])
    except (BenchError, ngspice.SimulationError, corners.CornerError, OSError,
            tomllib.TOMLDecodeError) as fault:
        print(f"cml: FAIL {fault}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
