# ============================================================================
# om_cmlmaj3_eds.py : differential-symmetric MCML voter layout generator
# ============================================================================
# mkdir -p build/run/gds/om_cmlmaj3_eds/tmp && TMPDIR=$PWD/build/run/gds/om_cmlmaj3_eds/tmp \
#     klayout -zz -r layout/om_cmlmaj3_eds.py -rd out=build/gds/om_cmlmaj3_eds.gds

from omvote import cmldraw as cd

# Strip, source net, then gate and drain of the outer and the inner device,
# in placement order. The loads stand over the gap after C10.
STRIPS = [
    ("A",   "tail", ("A",   "n1"),  ("A_N", "n0")),
    ("B1",  "n1",   ("B",   "n11"), ("B_N", "n10")),
    ("B0",  "n0",   ("B",   "n01"), ("B_N", "n00")),
    ("C11", "n11",  ("C",   "Y_N"), ("C_N", "Y_N")),
    ("C10", "n10",  ("C",   "Y_N"), ("C_N", "Y")),
    ("C01", "n01",  ("C_N", "Y"),   ("C",   "Y_N")),
    ("C00", "n00",  ("C_N", "Y"),   ("C",   "Y")),
]
MIDDLE = "C10"

# Metal2 net rows, bottom up
# Y_N and Y lie side by side between n1 and n0, the two rows that end
# before the C strips, so that neither output row runs beside another net.
ROWS = ["tail", "n1", "Y_N", "Y", "n0", "n11", "n10", "n01", "n00"]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

strip_x, centre, width = cd.voter_plan(STRIPS, MIDDLE)
voter = cd.Block("om_cmlmaj3_eds", width)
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

load_y_n, load_y = voter.outputs(centre, ROWS, vias)
voter.tab("Y_N", load_y_n, -1)
voter.tab("Y", load_y, +1)
voter.vss_line(source_x, centre)

voter.finish()
voter.write(out)
