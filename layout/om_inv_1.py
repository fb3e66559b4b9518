# ============================================================================
# om_inv_1.py : reference inverter layout generator
# ============================================================================
# mkdir -p build/run/gds/om_inv_1/tmp && TMPDIR=$PWD/build/run/gds/om_inv_1/tmp \
#     klayout -zz -r layout/om_inv_1.py -rd out=build/gds/om_inv_1.gds

from omvote.draw import PAIR_DRAIN_X as DRAIN_X
from omvote.draw import PAIR_GATE_X as GATE_X
from omvote.draw import RowCell

SITES = 3

inv = RowCell("om_inv_1", SITES)
(nmos_y0, _), (_, pmos_y1) = inv.inverter_pair()

# input contact
inv.rect("GatPoly", 0.30, 1.53, GATE_X[1], 1.83)
inv.rect("Cont", 0.37, 1.60, 0.53, 1.76)

# pins
inv.pin("A", 0.30, 1.51, 0.60, 1.85)
inv.pin("Y", DRAIN_X[0], nmos_y0, DRAIN_X[1], pmos_y1)
inv.rect("Metal1", 0.88, 1.50, DRAIN_X[1], 1.86)
inv.rect("Metal1.pin", 0.88, 1.50, DRAIN_X[1], 1.86)

inv.finish()
inv.write(out)
