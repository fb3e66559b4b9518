# ============================================================================
# om_inv_1.py : reference inverter layout generator
# ============================================================================
# mkdir -p build/run/gds/om_inv_1/tmp && TMPDIR=$PWD/build/run/gds/om_inv_1/tmp \
#     klayout -zz -r layout/om_inv_1.py -rd out=build/gds/om_inv_1.gds

from omvote import sizing
from omvote import template as tp
from omvote.draw import RowCell

SITES    = 3
ACTIV_X  = tp.ACTIV_SIDE     # both devices, Activ left edge
SOURCE_X = (0.225, 0.385)   # PCell source strip, Metal1
DRAIN_X  = (1.055, 1.215)   # PCell drain strip, Metal1
GATE_X   = (0.495, 0.945)   # PCell gate, GatPoly
POLY_EXT = 0.18             # PCell gate end past Activ

inv = RowCell("om_inv_1", SITES)

# devices
nmos_y0 = tp.NMOS_ZONE[0]
nmos_y1 = nmos_y0 + sizing.INV_WN
pmos_y1 = tp.PMOS_ZONE[1]
pmos_y0 = pmos_y1 - sizing.INV_WP
inv.mos("nmosHV", ACTIV_X, nmos_y0, sizing.INV_WN)
inv.mos("pmosHV", ACTIV_X, pmos_y0, sizing.INV_WP)

# gate and input contact
inv.rect("GatPoly", GATE_X[0], nmos_y1 + POLY_EXT - 0.01, GATE_X[1], pmos_y0 - POLY_EXT + 0.01)
inv.rect("GatPoly", 0.30, 1.53, GATE_X[1], 1.83)
inv.rect("Cont", 0.37, 1.60, 0.53, 1.76)

# sources to rails
inv.rect("Metal1", SOURCE_X[0], 0, SOURCE_X[1], nmos_y0 + 0.1)
inv.rect("Metal1", SOURCE_X[0], pmos_y1 - 0.1, SOURCE_X[1], tp.HEIGHT)

# pins
inv.pin("A", 0.30, 1.51, 0.60, 1.85)
inv.pin("Y", DRAIN_X[0], nmos_y0, DRAIN_X[1], pmos_y1)
inv.rect("Metal1", 0.88, 1.50, DRAIN_X[1], 1.86)
inv.rect("Metal1.pin", 0.88, 1.50, DRAIN_X[1], 1.86)

inv.finish()
inv.write(out)
