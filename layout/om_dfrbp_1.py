# ============================================================================
# om_dfrbp_1.py : D flip-flop with asynchronous reset layout generator
# ============================================================================
# mkdir -p build/run/gds/om_dfrbp_1/tmp && TMPDIR=$PWD/build/run/gds/om_dfrbp_1/tmp \
#     klayout -zz -r layout/om_dfrbp_1.py -rd out=build/gds/om_dfrbp_1.gds

from omvote import sizing
from omvote import template as tp
from omvote.draw import RowCell

SITES = 34
BREAK = 0.21                    # Act.b between strips

# ----------------------------------------------------------------------------
# Strips: gate columns and the diffusion nets between them
# ----------------------------------------------------------------------------

# A gate is one net, or (PMOS net, NMOS net) for a column split in the gap.
# "-" marks a diffusion shared by a series pair, which takes no contact.
STRIPS = [
    (["CLK", "cn"],
     ["cn", "VDD", "cp"],
     ["cn", "VSS", "cp"]),
    (["RESET_B", "m1", "m2", ("cn", "cp"), ("cp", "cn"), "Dn", "D"],
     ["VDD", "m2", "VDD", "-", "m1", "-", "VDD", "Dn"],
     ["m2", "-", "VSS", "-", "m1", "-", "VSS", "Dn"]),
    (["m2", ("cn", "cp"), ("cp", "cn"), "s2", "s1", "RESET_B"],
     ["VDD", "-", "s1", "-", "VDD", "s2", "VDD"],
     ["VSS", "-", "s1", "-", "VSS", "-", "s2"]),
    (["s2", "s1"],
     ["Q", "VDD", "Q_N"],
     ["Q", "VSS", "Q_N"]),
]

# ----------------------------------------------------------------------------
# Heights, y extent of each row of wiring
# ----------------------------------------------------------------------------

N_BOTTOM  = (0.41, 0.57)        # contact of a VSS diffusion
N_TOP     = (0.71, 0.87)        # contact of any other NMOS diffusion
P_BOTTOM  = (2.31, 2.47)        # contact of any PMOS diffusion but VDD
P_TOP     = (4.05, 4.21)        # contact of a VDD diffusion

# The gap between the strips holds the contacts on GatPoly (rows G1 to G3).
# The PMOS strips carry three Metal1 tracks over their gates, between the
# drain contacts at the bottom and the VDD contacts at the top, so that no
# strap crosses them; Metal2 stubs reach down from them past lower tracks.
G1        = (1.18, 1.34)        # track y = 1.26
G1_VIA    = (1.06, 1.38)        # Metal1 pad of a Via1 on row G1
G2        = (1.56, 1.72)        # track y = 1.68
G3        = (1.94, 2.13)        # track y = 2.10, contact held 0.14 from Activ
G3_VIA    = (1.81, 2.13)
LOW_VIA   = (2.14, 2.43)        # Metal1 pad of a Via1 just above a G3 contact
P3        = (2.65, 2.86)        # cp
P2        = (3.04, 3.25)        # cn, then s2
P1        = (3.43, 3.64)        # m2, then s1
H         = (3.89, 4.09)        # Metal2, RESET_B, 0.21 clear of P1 stubs and rail vias

VIA       = 0.19
VIA_END   = 0.05                # M2.c1 and V1.c1 endcap
M2_WIDTH  = 0.20
PAD       = 0.26                # Metal1 around a contact, 0.05 endcap on each side
half      = tp.M1_WIDTH / 2

ff = RowCell("om_dfrbp_1", SITES)

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

finger_n, finger_p = sizing.INV_WN, sizing.INV_WP
n_y0, n_y1 = tp.NMOS_ZONE[0], tp.NMOS_ZONE[0] + finger_n
p_y1 = tp.PMOS_ZONE[1]
p_y0 = p_y1 - finger_p

lengths = [2 * tp.END_DIFF + len(g) * tp.GATE_L + (len(g) - 1) * tp.INNER_DIFF for g, _, _ in STRIPS]
span = sum(lengths) + BREAK * (len(STRIPS) - 1)
x = tp.snap((ff.width - span) / 2)
if x < tp.ACTIV_SIDE:
    raise RuntimeError(f"om_dfrbp_1: {span:.3f} um of strips do not fit {SITES} sites")

gates, diffs = [], []
for (columns, p_nets, n_nets), length in zip(STRIPS, lengths):
    gate_x, diff_x = ff.gate_strip(x, n_y0, n_y1, len(columns))
    ff.gate_strip(x, p_y0, p_y1, len(columns))
    gates.append(gate_x)
    diffs.append(diff_x)
    x += length + BREAK
ga, gb, gc, gd = gates
da, db, dc, dd = diffs


def m1(x0, y0, x1, y1):
    ff.rect("Metal1", x0, y0, x1, y1)


def vline(x, y0, y1, width=tp.M1_WIDTH):
    m1(x - width / 2, y0, x + width / 2, y1)


def hline(row, x0, x1):
    m1(x0, row[0], x1, row[1])


def via(x, y):
    ff.rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stub(x, y_low, y_high, top_via=True):
    """Metal2 from a Via1 at y_low up to y_high, with a Via1 there too."""
    via(x, y_low)
    if top_via:
        via(x, y_high)
    reach = VIA / 2 + VIA_END
    ff.rect("Metal2", x - M2_WIDTH / 2, y_low - reach, x + M2_WIDTH / 2, y_high + reach)


def centre(row):
    return tp.snap((row[0] + row[1]) / 2)


# gate poly, whole or split in the gap
for (columns, _, _), gate_x in zip(STRIPS, gates):
    for net, gx in zip(columns, gate_x):
        x0, x1 = gx - tp.GATE_L / 2, gx + tp.GATE_L / 2
        bottom, top = n_y0 - tp.GATE_ENDCAP, p_y1 + tp.GATE_ENDCAP
        if isinstance(net, tuple):
            ff.rect("GatPoly", x0, bottom, x1, G1[0] + tp.CONT + tp.CONT_IN_ACTIV)
            ff.rect("GatPoly", x0, G3[0] - tp.CONT_IN_ACTIV, x1, top)
        else:
            ff.rect("GatPoly", x0, bottom, x1, top)

# source and drain contacts
for (_, p_nets, n_nets), diff_x in zip(STRIPS, diffs):
    for dx, p_net, n_net in zip(diff_x, p_nets, n_nets):
        if p_net == "VDD":
            ff.cont(dx, centre(P_TOP))
            m1(dx - PAD / 2, P_TOP[0], dx + PAD / 2, tp.VDD_Y)
        elif p_net != "-":
            ff.cont(dx, centre(P_BOTTOM))
            m1(dx - PAD / 2, P_BOTTOM[0], dx + PAD / 2, P_BOTTOM[1])
        if n_net == "VSS":
            ff.cont(dx, centre(N_BOTTOM))
            m1(dx - PAD / 2, tp.VSS_Y, dx + PAD / 2, N_BOTTOM[1])
        elif n_net != "-":
            ff.cont(dx, centre(N_TOP))
            m1(dx - PAD / 2, N_TOP[0], dx + PAD / 2, N_TOP[1])

# ----------------------------------------------------------------------------
# Contacts on GatPoly
# ----------------------------------------------------------------------------

def gate(x, row):
    """Contact on a gate column in a row of the gap, with its Metal1 pad."""
    y = row[0] + tp.CONT / 2
    ff.cont(x, y)
    m1(x - PAD / 2, row[0], x + PAD / 2, row[1])


def g1_via(x):
    m1(x - 0.145, G1_VIA[0], x + 0.145, G1_VIA[1])
    return centre(G1_VIA)


def low_via(x):
    """Via1 pad rising from a G3 contact into the foot of the PMOS strip."""
    vline(x, G3[0], LOW_VIA[1], 0.21)
    return centre(LOW_VIA)


def output(x):
    """Drain of the NMOS joined to the drain of the PMOS across the gap."""
    vline(x, N_TOP[0], P_BOTTOM[1])


def drop(x, row, track):
    """Gate contact fed straight down from a track by Metal1."""
    gate(x, row)
    vline(x, row[1], track[1])


# ----------------------------------------------------------------------------
# Clock buffers: cn = !CLK, cp = !cn
# ----------------------------------------------------------------------------

output(da[0])
vline(da[0], P_BOTTOM[1], P2[1])
output(da[2])
vline(da[2], P_BOTTOM[1], P3[1])
gate(ga[0], G2)
ff.pin("CLK", da[0] + 0.26, G2[0], da[2] - 0.26, G2[1])
gate(ga[1], G3)
hline(G3, da[0] - half, ga[1])

# ----------------------------------------------------------------------------
# Master latch: RESET_B, m1, m2, T2 and T1 enables, Dn, D
# ----------------------------------------------------------------------------

# RESET_B, fed from the Metal2 line at the top of the cell
gate(gb[0], G1)
stub(gb[0], g1_via(gb[0]), centre(H), top_via=False)
ff.pin("RESET_B", gb[0] - 0.145, G1[0], db[1] + 0.20, G1[1])

# m2: NAND output, to T2 (b3) and to the slave (c1) along P1
vline(db[0], N_TOP[0], G2[1])
hline(G2, db[0] - half, db[1] + half)
vline(db[1], G2[0], P_BOTTOM[1])
vline(db[1], G3[0], LOW_VIA[1], 0.21)
stub(db[1], centre(LOW_VIA), centre(P1))
gate(gb[2], G3)
hline(G3, db[1] - half, gb[2])

# m1: T1 and T2 output, to the NAND (b2)
output(db[4])
gate(gb[1], G2)
hline(G2, gb[1], db[4] + half)

# T2 enables: PMOS cn, NMOS cp
gate(gb[3], G1)
hline(G1, db[3], gb[3] + PAD / 2)
stub(db[3], g1_via(db[3]), centre(P3))
gate(gb[3], G3)
stub(gb[3], low_via(gb[3]), centre(P2))

# T1 enables: PMOS cp, NMOS cn
drop(gb[4], G3, P3)
gate(gb[4], G1)
hline(G1, gb[4] - PAD / 2, db[5])
stub(db[5], g1_via(db[5]), centre(P2))

# Dn, from the input inverter
output(db[7])
gate(gb[5], G3)
hline(G3, gb[5], db[7] + half)
gate(gb[6], G2)
ff.pin("D", db[6] - 0.30, G2[0], db[7] - 0.26, G2[1])

# ----------------------------------------------------------------------------
# Slave latch: m2, T3 and T4 enables, s2, s1, RESET_B
# ----------------------------------------------------------------------------

# m2 in
gate(gc[0], G3)
m1(gc[0] - 0.145, G3_VIA[0], gc[0] + 0.145, G3_VIA[1])
stub(gc[0], centre(G3_VIA), centre(P1))

# T3 enables: PMOS cn, NMOS cp
gate(gc[1], G1)
hline(G1, dc[1], gc[1] + PAD / 2)
stub(dc[1], g1_via(dc[1]), centre(P3))
gate(gc[1], G3)
stub(gc[1], low_via(gc[1]), centre(P2))

# s1: T3 and T4 output, to the NAND (c5), along P1 to Q_N
output(dc[2])
vline(dc[2], G3[0], LOW_VIA[1], 0.21)
stub(dc[2], centre(LOW_VIA), centre(P1))
gate(gc[4], G2)
hline(G2, dc[2] - half, gc[4])

# T4 enables: PMOS cp, NMOS cn
drop(gc[2], G3, P3)
gate(gc[2], G1)
hline(G1, gc[2] - PAD / 2, dc[3])
stub(dc[3], g1_via(dc[3]), centre(P2))

# s2: NAND output, to T4 (c4) and along P2 to Q
vline(dc[6], N_TOP[0], G2[1])
hline(G2, dc[5] - half, dc[6] + half)
vline(dc[5], G2[0], P2[1])
gate(gc[3], G3)
hline(G3, gc[3], dc[5] + half)

# RESET_B
gate(gc[5], G1)
stub(gc[5], g1_via(gc[5]), centre(H), top_via=False)
ff.rect("Metal2", gb[0] - M2_WIDTH / 2, H[0], gc[5] + M2_WIDTH / 2, H[1])

# ----------------------------------------------------------------------------
# Output stages: Q = !s2, Q_N = !s1
# ----------------------------------------------------------------------------

drop(gd[0], G3, P2)
drop(gd[1], G3, P1)
output(dd[0])
output(dd[2])
ff.pin("Q", dd[0] - half, G2[0], dd[1] + 0.10, G2[1])
ff.pin("Q_N", gd[1] - PAD / 2, G2[0], dd[2] + half, G2[1])

# ----------------------------------------------------------------------------
# Tracks over the PMOS gates
# ----------------------------------------------------------------------------

reach = VIA / 2 + VIA_END
hline(P3, da[2] - half, gc[2] + half)
hline(P2, da[0] - half, dc[3] + reach)
hline(P2, dc[5] - half, gd[0] + half)
hline(P1, db[1] - reach, gc[0] + reach)
hline(P1, dc[2] - reach, gd[1] + half)

ff.finish()
ff.write(out)
