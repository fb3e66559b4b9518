# ============================================================================
# om_buf_2.py : non-inverting buffer layout generator
# ============================================================================
# mkdir -p build/run/gds/om_buf_2/tmp && TMPDIR=$PWD/build/run/gds/om_buf_2/tmp \
#     klayout -zz -r layout/om_buf_2.py -rd out=build/gds/om_buf_2.gds

from omvote import sizing
from omvote import template as tp
from omvote.draw import RowCell

SITES = 9

# gate columns, left to right, and the diffusion nets between them
GATES  = ["A", "A", "xn", "xn"]
N_DIFF = ["VSS", "xn", "VSS", "X", "VSS"]
P_DIFF = ["VDD", "xn", "VDD", "X", "VDD"]
FIRST  = 2                      # gate columns of the first stage

# The first stage is narrower, so each strip steps up to the output width
# inside the shared source. The step stands 0.11 from the first-stage gate
# (Gat.d, 0.07) and 0.27 from the output gate (Act.c, 0.23).
STEP_TO_GATE = 0.27

# wiring and poly bars, y extent unless marked x
XN_LINE = (1.18, 1.34)          # xn to its poly contact, track y = 1.26
A_PAD   = (1.51, 1.85)          # around track y = 1.68
A_PAD_X = (0.60, 1.05)          # x, around track x = 0.96
X_JOG   = (1.50, 1.86)          # around track y = 1.68
JOG_END = 0.09                  # x, X jog past its track
A_POLY  = (1.53, 1.83)          # GatPoly bar of the two A columns
XN_POLY = (1.11, 1.41)          # GatPoly bar of the two xn columns

buf  = RowCell("om_buf_2", SITES)
half = tp.M1_WIDTH / 2

# ----------------------------------------------------------------------------
# Strips and gate columns
# ----------------------------------------------------------------------------

finger_n1 = round(sizing.BUF_WN1 / sizing.BUF_FINGERS, 3)
finger_p1 = round(sizing.BUF_WP1 / sizing.BUF_FINGERS, 3)
finger_n2 = round(sizing.BUF_WN2 / sizing.BUF_FINGERS, 3)
finger_p2 = round(sizing.BUF_WP2 / sizing.BUF_FINGERS, 3)
length    = 2 * tp.END_DIFF + len(GATES) * sizing.BUF_L + (len(GATES) - 1) * tp.INNER_DIFF
x0        = tp.snap((buf.width - length) / 2)
x1        = x0 + length

n_y0 = tp.NMOS_ZONE[0]
p_y1 = tp.PMOS_ZONE[1]
n_y1 = (n_y0 + finger_n1, n_y0 + finger_n2)     # first stage, output stage
p_y0 = (p_y1 - finger_p1, p_y1 - finger_p2)
if x0 < tp.ACTIV_SIDE or max(n_y1) > tp.NMOS_ZONE[1] or min(p_y0) < tp.PMOS_ZONE[0]:
    raise RuntimeError("om_buf_2: the strips do not fit the template zones")

# strips at the first-stage width, output stage widened from the step
gate_x, diff_x = buf.gate_strip(x0, n_y0, n_y1[0], len(GATES), sizing.BUF_L)
buf.gate_strip(x0, p_y0[0], p_y1, len(GATES), sizing.BUF_L)
step_x = tp.snap(gate_x[FIRST] - sizing.BUF_L / 2 - STEP_TO_GATE)
buf.rect("Activ", step_x, n_y0, x1, n_y1[1])
buf.rect("Activ", step_x, p_y0[1], x1, p_y1)

for x in gate_x:
    buf.rect("GatPoly", x - sizing.BUF_L / 2, n_y0 - tp.GATE_ENDCAP, x + sizing.BUF_L / 2, p_y1 + tp.GATE_ENDCAP)

# ----------------------------------------------------------------------------
# Source and drain contacts
# ----------------------------------------------------------------------------

# NMOS, one contact a diffusion near the bottom of the strip
n_cont_y = n_y0 + tp.CONT_IN_ACTIV + tp.CONT / 2
n_pad    = (n_cont_y - tp.CONT / 2 - tp.M1_ENDCAP, n_cont_y + tp.CONT / 2 + tp.M1_ENDCAP)

# PMOS, a column of contacts from the top down to the strip's lower edge
pitch = tp.CONT + tp.CONT_SPACE
p_top = p_y1 - tp.CONT_IN_ACTIV + tp.M1_ENDCAP


def p_column(bottom):
    count = int((p_y1 - bottom - 2 * tp.CONT_IN_ACTIV + tp.CONT_SPACE) / pitch + 1e-9)
    return [tp.snap(p_y1 - tp.CONT_IN_ACTIV - tp.CONT / 2 - k * pitch) for k in range(count)]


for x, n_net, p_net in zip(diff_x, N_DIFF, P_DIFF):
    buf.cont(x, n_cont_y)
    bottom = tp.VSS_Y if n_net == "VSS" else n_pad[0]
    buf.rect("Metal1", x - half, bottom, x + half, n_pad[1])

    # only the output diffusions reach below the first-stage strip
    wide   = x - tp.CONT / 2 - tp.CONT_IN_ACTIV >= step_x
    column = p_column(p_y0[1] if wide else p_y0[0])
    for y in column:
        buf.cont(x, y)
    if p_net == "VDD":
        buf.rect("Metal1", x - half, column[-1] - tp.CONT / 2 - tp.M1_ENDCAP, x + half, tp.VDD_Y)
    else:
        buf.rect("Metal1", x - half, n_pad[0], x + half, p_top)

# ----------------------------------------------------------------------------
# Inner net xn, first-stage drains to the output gates
# ----------------------------------------------------------------------------

xn_drain   = diff_x[N_DIFF.index("xn")]
xn_columns = [x for x, name in zip(gate_x, GATES) if name == "xn"]
reach      = tp.CONT / 2 + tp.M1_ENDCAP

buf.rect("GatPoly", xn_columns[0] - sizing.BUF_L / 2, XN_POLY[0], xn_columns[-1] + sizing.BUF_L / 2, XN_POLY[1])
buf.cont(xn_columns[0], XN_LINE[0] + tp.CONT / 2)
buf.rect("Metal1", xn_drain - half, XN_LINE[0], xn_columns[0] + reach, XN_LINE[1])

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# A, a pad on a poly contact of the left A column
a_columns = [x for x, name in zip(gate_x, GATES) if name == "A"]
a_y       = (A_PAD[0] + A_PAD[1]) / 2
buf.rect("GatPoly", a_columns[0] - sizing.BUF_L / 2, A_POLY[0], a_columns[-1] + sizing.BUF_L / 2, A_POLY[1])
buf.cont(a_columns[0], a_y)
buf.pin("A", A_PAD_X[0], A_PAD[0], A_PAD_X[1], A_PAD[1])

# X, the output drain line with a jog right to the next Metal2 track
x_drain = diff_x[N_DIFF.index("X")]
x_track = min(x for x in tp.x_tracks(buf.width) if x > x_drain + half)
buf.pin("X", x_drain - half, n_pad[0], x_drain + half, p_top)
buf.rect("Metal1", x_drain - half, X_JOG[0], x_track + JOG_END, X_JOG[1])
buf.rect("Metal1.pin", x_drain - half, X_JOG[0], x_track + JOG_END, X_JOG[1])

buf.finish()
buf.write(out)
