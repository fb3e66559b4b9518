# ============================================================================
# om_maj3_1.py : static majority voter layout generator
# ============================================================================
# mkdir -p build/run/gds/om_maj3_1/tmp && TMPDIR=$PWD/build/run/gds/om_maj3_1/tmp \
#     klayout -zz -r layout/om_maj3_1.py -rd out=build/gds/om_maj3_1.gds

from omvote import sizing
from omvote import template as tp
from omvote.draw import RowCell

SITES = 19

# gate columns, left to right, and the diffusion nets between them
# The A-B path is folded into two stacks whose middle nodes (n2a, n2b) stay
# apart, so no wire has to cross the output; each stack is one finger wide.
GATES  = ["B", "A", "C", "A", "B", "B", "A", "C", "A", "B"]
N_DIFF = ["VSS", "n2a", "Y", "n1", "VSS", "n1", "VSS", "n1", "Y", "n2b", "VSS"]
P_DIFF = ["VDD", "p2a", "Y", "p1", "VDD", "p1", "VDD", "p1", "Y", "p2b", "VDD"]

# wiring tracks, y extent of each Metal1 line
# N_LINK runs over the NMOS gates, P_LINK and P_ARC over the PMOS gates.
# The three input lines lie where a contact on GatPoly is allowed.
N_LINK = (0.80, 0.96)           # n1 and the two NMOS pieces of Y
IN_A   = (1.18, 1.34)           # track y = 1.26
IN_B   = (1.60, 1.76)           # track y = 1.68
IN_C   = (1.94, 2.18)           # track y = 2.10, contact held 0.14 from Activ
P_LINK = (2.40, 2.56)           # Y across the cell, track y = 2.52
P_ARC  = (2.74, 2.90)           # p1

maj = RowCell("om_maj3_1", SITES)
half = tp.M1_WIDTH / 2

# ----------------------------------------------------------------------------
# Strips and gate columns
# ----------------------------------------------------------------------------

finger_n = round(sizing.MAJ_WN / sizing.MAJ_FINGERS, 3)
finger_p = round(sizing.MAJ_WP / sizing.MAJ_FINGERS, 3)
length   = 2 * tp.END_DIFF + len(GATES) * sizing.MAJ_L + (len(GATES) - 1) * tp.INNER_DIFF
x0       = tp.snap((maj.width - length) / 2)

n_y0, n_y1 = tp.NMOS_ZONE[0], tp.NMOS_ZONE[0] + finger_n
p_y1 = tp.PMOS_ZONE[1]
p_y0 = p_y1 - finger_p
if x0 < tp.ACTIV_SIDE or n_y1 > tp.NMOS_ZONE[1] or p_y0 < tp.PMOS_ZONE[0]:
    raise RuntimeError("om_maj3_1: the strips do not fit the template zones")

gate_x, diff_x = maj.gate_strip(x0, n_y0, n_y1, len(GATES), sizing.MAJ_L)
maj.gate_strip(x0, p_y0, p_y1, len(GATES), sizing.MAJ_L)

for x in gate_x:
    maj.rect("GatPoly", x - sizing.MAJ_L / 2, n_y0 - tp.GATE_ENDCAP, x + sizing.MAJ_L / 2, p_y1 + tp.GATE_ENDCAP)

# ----------------------------------------------------------------------------
# Source and drain contacts
# ----------------------------------------------------------------------------

# NMOS, one contact a diffusion near the bottom of the strip
n_cont_y = n_y0 + tp.CONT_IN_ACTIV + tp.CONT / 2
n_pad    = (n_cont_y - tp.CONT / 2 - tp.M1_ENDCAP, n_cont_y + tp.CONT / 2 + tp.M1_ENDCAP)

# PMOS, a column of three contacts in the top of the strip
p_cont_y = [tp.snap(p_y1 - tp.CONT_IN_ACTIV - tp.CONT / 2 - k * (tp.CONT + tp.CONT_SPACE)) for k in range(3)]
p_pad    = (p_cont_y[-1] - tp.CONT / 2 - tp.M1_ENDCAP, p_cont_y[0] + tp.CONT / 2 + tp.M1_ENDCAP)

for x, n_net, p_net in zip(diff_x, N_DIFF, P_DIFF):
    if n_net != "n2a" and n_net != "n2b":
        maj.cont(x, n_cont_y)
        top = N_LINK[1] if n_net != "VSS" else n_pad[1]
        bottom = tp.VSS_Y if n_net == "VSS" else n_pad[0]
        maj.rect("Metal1", x - half, bottom, x + half, top)
    if p_net != "p2a" and p_net != "p2b":
        for y in p_cont_y:
            maj.cont(x, y)
        bottom = {"VDD": p_pad[0], "p1": P_ARC[0], "Y": P_LINK[0]}[p_net]
        top = tp.VDD_Y if p_net == "VDD" else p_pad[1]
        maj.rect("Metal1", x - half, bottom, x + half, top)

# ----------------------------------------------------------------------------
# Internal nets and output
# ----------------------------------------------------------------------------

def span(nets, net):
    places = [x for x, name in zip(diff_x, nets) if name == net]
    return min(places) - half, max(places) + half

n1_x0, n1_x1 = span(N_DIFF, "n1")
p1_x0, p1_x1 = span(P_DIFF, "p1")
maj.rect("Metal1", n1_x0, N_LINK[0], n1_x1, N_LINK[1])
maj.rect("Metal1", p1_x0, P_ARC[0], p1_x1, P_ARC[1])

# Y: each NMOS piece runs out to an end link, the PMOS line joins both links
left, right = diff_x[0], diff_x[-1]
maj.rect("Metal1", left - half, N_LINK[0], diff_x[2] + half, N_LINK[1])
maj.rect("Metal1", diff_x[8] - half, N_LINK[0], right + half, N_LINK[1])
maj.rect("Metal1", left - half, N_LINK[0], left + half, P_LINK[1])
maj.rect("Metal1", right - half, N_LINK[0], right + half, P_LINK[1])
maj.pin("Y", left - half, P_LINK[0], right + half, P_LINK[1])

# ----------------------------------------------------------------------------
# Inputs, one line a pin with a contact on each of its gates
# ----------------------------------------------------------------------------

for net, (y0, y1) in (("A", IN_A), ("B", IN_B), ("C", IN_C)):
    columns = [x for x, name in zip(gate_x, GATES) if name == net]
    y = y0 + tp.CONT / 2
    for x in columns:
        maj.cont(x, y)
    reach = tp.CONT / 2 + tp.M1_ENDCAP
    maj.pin(net, columns[0] - reach, y0, columns[-1] + reach, y1)

maj.finish()
maj.write(out)
