# ============================================================================
# om_tielo.py : constant low tie layout generator
# ============================================================================
# mkdir -p build/run/gds/om_tielo/tmp && TMPDIR=$PWD/build/run/gds/om_tielo/tmp \
#     klayout -zz -r layout/om_tielo.py -rd out=build/gds/om_tielo.gds

from omvote import template as tp
from omvote.draw import PAIR_DRAIN_X as DRAIN_X
from omvote.draw import PAIR_GATE_X as GATE_X
from omvote.draw import RowCell

SITES = 3
TAB_X = 0.88                # output tab, left edge
TAB_Y = (0.76, 0.92)        # output tab around track y = 0.84

tie = RowCell("om_tielo", SITES)
(nmos_y0, nmos_y1), (pmos_y0, pmos_y1) = tie.inverter_pair()

# n1, gate contact joined to the PMOS drain
# The contact sits just below the PMOS Activ (Cnt.e), because the output
# tab over the NMOS gate leaves no Metal1 space lower down.
gate_x = (GATE_X[0] + GATE_X[1]) / 2
cont_y = pmos_y0 - tp.POLY_CONT_GAP - tp.CONT / 2
link_y = (cont_y - tp.CONT / 2, cont_y + tp.CONT / 2)
tie.cont(gate_x, cont_y)
tie.rect("Metal1", gate_x - tp.CONT / 2 - tp.M1_ENDCAP, link_y[0], DRAIN_X[1], link_y[1])
tie.rect("Metal1", DRAIN_X[0], link_y[0], DRAIN_X[1], pmos_y1)

# output pin on the NMOS drain
tie.pin("L_LO", DRAIN_X[0], nmos_y0, DRAIN_X[1], nmos_y1)
tie.rect("Metal1", TAB_X, TAB_Y[0], DRAIN_X[1], TAB_Y[1])
tie.rect("Metal1.pin", TAB_X, TAB_Y[0], DRAIN_X[1], TAB_Y[1])

tie.finish()
tie.write(out)
