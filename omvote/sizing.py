# ============================================================================
# sizing.py : device widths of the static cells, in um
# ============================================================================

from omvote import template as tp

# reference inverter om_inv_1
INV_WN = 0.60
INV_WP = 2.04
INV_L  = tp.GATE_L

# ----------------------------------------------------------------------------
# om_maj3_1, series-stack rule: k times the inverter's W/L in a stack of k
# ----------------------------------------------------------------------------

MAJ_STACK   = 2                                 # every path holds two devices
MAJ_WN      = round(MAJ_STACK * INV_WN, 3)      # 1.20, as two fingers of 0.60
MAJ_WP      = round(MAJ_STACK * INV_WP, 3)      # 4.08, as two fingers of 2.04
MAJ_FINGERS = 2
MAJ_L       = tp.GATE_L

# ----------------------------------------------------------------------------
# om_buf_2, output stage twice om_inv_1, first stage from bench/buf_size.sp
# ----------------------------------------------------------------------------

BUF_FINGERS = 2
BUF_WN1     = 0.65                              # two fingers of 0.325
BUF_WP1     = 2.21                              # two fingers of 1.105
BUF_WN2     = round(2 * INV_WN, 3)              # 1.20, two fingers of 0.60
BUF_WP2     = round(2 * INV_WP, 3)              # 4.08, two fingers of 2.04
BUF_L       = tp.GATE_L
