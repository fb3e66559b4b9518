# ============================================================================
# __main__.py : signoff post of the MCML benches, sizing reports
# ============================================================================

import os
import pathlib
import sys
import tomllib

from omvote import corners, ngspice
from omvote.cml import BDD, BIAS, VOTER
from omvote.cml.deck import check_deck
from omvote.cml.figures import (BenchError, bias_summary, dc_summary, parse, points, summary, swing_error,
                                tran_summary, vsr_min)
from omvote.cml.report import report, report_bdd, report_bias
from omvote.cml.runs import deck_cells

# cell that each kind of bench must hold
KINDS   = {"dc": VOTER, "tran": VOTER, "dc_bdd": BDD, "tran_bdd": BDD, "dc_bias": BIAS}
REPORTS = {"eds": report, "bdd": report_bdd, "bias": report_bias}
USAGE   = "usage: python3 -m omvote.cml post dc|tran|dc_bdd|tran_bdd|dc_bias DECK | report [eds|bdd|bias]"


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
    if kind not in KINDS:
        raise BenchError(f"unknown bench kind {kind}")

    # the deck holds its kind's cell, and every voter's inputs come from om_cmos2cml
    text = pathlib.Path(deck).read_text()
    if KINDS[kind] not in deck_cells(text.splitlines()[1:]):
        raise BenchError(f"the {kind} deck {deck} holds no {KINDS[kind]}")
    if KINDS[kind] != BIAS:
        check_deck(text)

    figures = parse(log.read_text())
    corner  = os.environ.get("SIGNOFF_CORNER", "")
    if kind == "dc":
        return summary(points(figures), vsr_min())
    if kind == "dc_bdd":
        return dc_summary(figures, vsr_min(name="vsr_bdd"))
    if kind == "tran":
        return {"swing_error_pct": swing_error(figures, corner)}
    if kind == "tran_bdd":
        return tran_summary(figures, corner)
    return bias_summary(figures)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    reporting = argv[:1] == ["report"] and len(argv) <= 2
    if not (reporting or (len(argv) == 3 and argv[0] == "post")):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if reporting:
            which = argv[1] if len(argv) == 2 else "eds"
            if which not in REPORTS:
                raise BenchError(f"no report {which}; the reports are {' '.join(REPORTS)}")
            print(REPORTS[which](), end="")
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
