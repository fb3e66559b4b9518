# ============================================================================
# om_cmos2cml.py : MCML input stage layout generator
# ============================================================================
# mkdir -p build/run/gds/om_cmos2cml/tmp && TMPDIR=$PWD/build/run/gds/om_cmos2cml/tmp \
#     klayout -zz -r layout/om_cmos2cml.py -rd out=build/gds/om_cmos2cml.gds

from omvote import cmldraw as cd
from omvote import template as tp

PAIR_W      = 4.0           # MN1 and MN2, one finger each
TAIL_W      = 4.0           # MNT
TAIL_L      = 4.0
GAP         = 1.0           # Activ to Activ, tail to pair

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

pair_x = tp.snap(cd.SIDE + 2 * tp.END_DIFF + TAIL_L + GAP)
right  = pair_x + 2 * tp.END_DIFF + 2 * cd.L + tp.INNER_DIFF + cd.SIDE
width  = tp.snap(tp.SITE_WIDTH * -(-right // tp.SITE_WIDTH))

stage = cd.Block("om_cmos2cml", width)

# ----------------------------------------------------------------------------
# Tail source
# ----------------------------------------------------------------------------

source_x, drain_x = stage.tail(cd.SIDE, TAIL_W, TAIL_L)
stage.line(source_x, cd.VSS_RAIL[0], cd.VSS_LINE)

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

# One finger each on either side of the shared tail diffusion, so that the
# pair and both outputs are mirror images about the middle.
tracks = {"A": cd.TRACK_TRUE, "A_N": cd.TRACK_COMP}
y_n_x, tail_x, y_x = stage.nmos_strip(pair_x, PAIR_W, ["A", "A_N"], tracks)
stage.row(cd.ROW_Y0, [drain_x, tail_x])

# The tail row crosses the Y_N strap on its way, so it crosses Y alike.
stage.rect("Metal2", tail_x, cd.ROW_Y0 - cd.M2_WIDTH / 2, y_x + cd.VIA_PAD, cd.ROW_Y0 + cd.M2_WIDTH / 2)

left, right = drain_x + 0.5, y_x + 0.6
stage.track("A", cd.TRACK_TRUE, left, right)
stage.track("A_N", cd.TRACK_COMP, left, right)

# ----------------------------------------------------------------------------
# Loads and outputs
# ----------------------------------------------------------------------------

load_y_n, load_y = stage.loads(tail_x)
if abs(load_y_n - y_n_x) > 1e-6 or abs(load_y - y_x) > 1e-6:
    raise RuntimeError("om_cmos2cml: the loads do not stand over the pair's drains")
for x in (y_n_x, y_x):
    stage.line(x, cd.STRIP_Y + PAIR_W - 0.2, cd.LOAD_Y[0] + 0.2)
stage.tab("Y_N", y_n_x, -1)
stage.tab("Y", y_x, +1)
stage.vss_line(source_x, tail_x)

stage.finish()
stage.write(out)
