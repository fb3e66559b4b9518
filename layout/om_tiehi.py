# ============================================================================
# om_tiehi.py : constant high tie layout generator
# ============================================================================
# mkdir -p build/run/gds/om_tiehi/tmp && TMPDIR=$PWD/build/run/gds/om_tiehi/tmp \
#     klayout -zz -r layout/om_tiehi.py -rd out=build/gds/om_tiehi.gds

from omvote import sizing
from omvote import template as tp
from omvote.draw import RowCell

SITES    = 3
ACTIV_X  = tp.ACTIV_SIDE     # both devices, Activ left edge
SOURCE_X = (0.225, 0.385)   # PCell source strip, Metal1
DRAIN_X  = (1.055, 1.215)   # PCell drain strip, Metal1
GATE_X   = (0.495, 0.945)   # PCell gate, GatPoly
POLY_EXT = 0.18             # PCell gate end past Activ
TAB_X    = 0.88             # output tab, left edge
TAB_Y    = (2.44, 2.60)     # output tab around track y = 2.52

tie = RowCell("om_tiehi", SITES)

# devices
nmos_y0 = tp.NMOS_ZONE[0]
nmos_y1 = nmos_y0 + sizing.INV_WN
pmos_y1 = tp.PMOS_ZONE[1]
pmos_y0 = pmos_y1 - sizing.INV_WP
tie.mos("nmosHV", ACTIV_X, nmos_y0, sizing.INV_WN)
tie.mos("pmosHV", ACTIV_X, pmos_y0, sizing.INV_WP)

# shared gate column
tie.rect("GatPoly", GATE_X[0], nmos_y1 + POLY_EXT - 0.01, GATE_X[1], pmos_y0 - POLY_EXT + 0.01)

# n1, gate contact joined to the NMOS drain
# The contact sits just above the NMOS Activ (Cnt.e), beside the drain it
# joins, so the link stays short.
gate_x = (GATE_X[0] + GATE_X[1]) / 2
cont_y = nmos_y1 + tp.POLY_CONT_GAP + tp.CONT / 2
link_y = (cont_y - tp.CONT / 2, cont_y + tp.CONT / 2)
tie.cont(gate_x, cont_y)
tie.rect("Metal1", gate_x - tp.CONT / 2 - tp.M1_ENDCAP, link_y[0], DRAIN_X[1], link_y[1])
tie.rect("Metal1", DRAIN_X[0], nmos_y0, DRAIN_X[1], link_y[1])

# sources to rails
tie.rect("Metal1", SOURCE_X[0], 0, SOURCE_X[1], nmos_y0 + 0.1)
tie.rect("Metal1", SOURCE_X[0], pmos_y1 - 0.1, SOURCE_X[1], tp.HEIGHT)

# output pin on the PMOS drain
tie.pin("L_HI", DRAIN_X[0], pmos_y0, DRAIN_X[1], pmos_y1)
tie.rect("Metal1", TAB_X, TAB_Y[0], DRAIN_X[1], TAB_Y[1])
tie.rect("Metal1.pin", TAB_X, TAB_Y[0], DRAIN_X[1], TAB_Y[1])

tie.finish()
tie.write(out)
