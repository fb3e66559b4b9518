# ============================================================================
# sizing.py : device widths of the static cells, in um
# ============================================================================

from omvote import template as tp

# reference inverter om_inv_1
INV_WN = 0.60
INV_WP = 2.04
INV_L  = tp.GATE_L
