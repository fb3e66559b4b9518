# ============================================================================
# om_cmlmaj3_bdd.py : BDD MCML voter layout generator
# ============================================================================
# mkdir -p build/run/gds/om_cmlmaj3_bdd/tmp && TMPDIR=$PWD/build/run/gds/om_cmlmaj3_bdd/tmp \
#     klayout -zz -r layout/om_cmlmaj3_bdd.py -rd out=build/gds/om_cmlmaj3_bdd.gds

from omvote import cmldraw as cd

# Strip, source net, then gate and drain of the outer and the inner device,
# in placement order. The loads stand over the gap after C1. C0 is drawn
# the other way round from C1, so that each output takes one outer and one
# inner device of the C level.
STRIPS = [
    ("A",   "tail", ("A",   "n1"),  ("A_N", "n0")),
    ("B1",  "n1",   ("B",   "Y_N"), ("B_N", "u1")),
    ("B0",  "n0",   ("B",   "u0"),  ("B_N", "Y")),
    ("C1",  "u1",   ("C",   "Y_N"), ("C_N", "Y")),
    ("C0",  "u0",   ("C_N", "Y"),   ("C",   "Y_N")),
]
MIDDLE = "C1"

# Metal2 net rows, bottom up
# Y_N and Y lie side by side between u1 and u0, which span the B and C
# strips of their own branch alike.
ROWS = ["tail", "n1", "n0", "u1", "Y_N", "Y", "u0"]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

strip_x, centre, width = cd.voter_plan(STRIPS, MIDDLE)
voter = cd.Block("om_cmlmaj3_bdd", width)
vias  = {net: [] for net in ROWS}

# ----------------------------------------------------------------------------
# Tail source
# ----------------------------------------------------------------------------

source_x, drain_x = voter.tail(cd.SIDE, cd.TAIL_W, cd.TAIL_L)
voter.line(source_x, cd.VSS_RAIL[0], cd.VSS_LINE)
vias["tail"].append(drain_x)

# ----------------------------------------------------------------------------
# Switching pairs
# ----------------------------------------------------------------------------

voter.pairs(STRIPS, strip_x, vias)

# ----------------------------------------------------------------------------
# Loads, outputs and net rows
# ----------------------------------------------------------------------------

# Y_N has the first output drain (on B1) and Y the last (on C0). Both output
# rows are drawn over the span of the two, so that they have one length and
# cross the same straps; rows that end at their own last via leave the two
# outputs' wiring 5.8 % apart.
load_y_n, load_y = voter.outputs(centre, ROWS, vias, alike=True)
voter.tab("Y_N", load_y_n, -1)
voter.tab("Y", load_y, +1)
voter.vss_line(source_x, centre)

voter.finish()
voter.write(out)
