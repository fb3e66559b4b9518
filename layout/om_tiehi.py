# ============================================================================
# om_tiehi.py : constant high tie layout generator
# ============================================================================
# mkdir -p build/run/gds/om_tiehi/tmp && TMPDIR=$PWD/build/run/gds/om_tiehi/tmp \
#     klayout -zz -r layout/om_tiehi.py -rd out=build/gds/om_tiehi.gds

from omvote import template as tp
from omvote.draw import PAIR_DRAIN_X as DRAIN_X
from omvote.draw import PAIR_GATE_X as GATE_X
from omvote.draw import RowCell

SITES = 3
TAB_X = 0.88                # output tab, left edge
TAB_Y = (2.44, 2.60)        # output tab around track y = 2.52

tie = RowCell("om_tiehi", SITES)
(nmos_y0, nmos_y1), (pmos_y0, pmos_y1) = tie.inverter_pair()

# n1, gate contact joined to the NMOS drain
# The contact sits just above the NMOS Activ (Cnt.e), beside the drain it
# joins, so the link stays short.
gate_x = (GATE_X[0] + GATE_X[1]) / 2
cont_y = nmos_y1 + tp.POLY_CONT_GAP + tp.CONT / 2
link_y = (cont_y - tp.CONT / 2, cont_y + tp.CONT / 2)
tie.cont(gate_x, cont_y)
tie.rect("Metal1", gate_x - tp.CONT / 2 - tp.M1_ENDCAP, link_y[0], DRAIN_X[1], link_y[1])
tie.rect("Metal1", DRAIN_X[0], nmos_y0, DRAIN_X[1], link_y[1])

# output pin on the PMOS drain
tie.pin("L_HI", DRAIN_X[0], pmos_y0, DRAIN_X[1], pmos_y1)
tie.rect("Metal1", TAB_X, TAB_Y[0], DRAIN_X[1], TAB_Y[1])
tie.rect("Metal1.pin", TAB_X, TAB_Y[0], DRAIN_X[1], TAB_Y[1])

tie.finish()
tie.write(out)
