# ============================================================================
# om_cmlbias.py : MCML tail bias layout generator
# ============================================================================
# mkdir -p build/run/gds/om_cmlbias/tmp && TMPDIR=$PWD/build/run/gds/om_cmlbias/tmp \
#     klayout -zz -r layout/om_cmlbias.py -rd out=build/gds/om_cmlbias.gds

from omvote import cmldraw as cd
from omvote import template as tp

REF_W       = 4.0           # MNR, the tail's size
REF_L       = 4.0
SERIES_W    = 1.0           # MNS
SERIES_Y    = 8.00          # bottom of the MNS Activ
IREF_Y      = 7.56          # IREF pin track, track 18
GATE_Y      = 9.30          # MNS gate contact, Cnt.e clear of its Activ
IREF_REACH  = 0.60          # IREF track right of its line, holds a Metal2 track

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

right = cd.SIDE + 2 * tp.END_DIFF + REF_L + cd.SIDE
width = tp.snap(tp.SITE_WIDTH * -(-right // tp.SITE_WIDTH))

bias = cd.Block("om_cmlbias", width, loads=False)

# ----------------------------------------------------------------------------
# Reference MNR
# ----------------------------------------------------------------------------

source_x, drain_x = bias.tail(cd.SIDE, REF_W, REF_L)
bias.line(source_x, cd.VSS_RAIL[0], cd.STRIP_Y + 0.2)

# ----------------------------------------------------------------------------
# Series device MNS
# ----------------------------------------------------------------------------

# MNS stands above MNR with its drain over MNR's drain, so that IREF is one
# straight line and the block keeps the width of MNR alone.
series_x = tp.snap(drain_x - tp.CONT_IN_ACTIV - tp.CONT / 2 - cd.PITCH)
(series_gate,), (series_source, series_drain) = bias.strip(series_x, SERIES_Y, SERIES_W, 1)
if abs(series_drain - drain_x) > 1e-6:
    raise RuntimeError("om_cmlbias: the MNS drain does not stand over the MNR drain")

bias.fingers([series_gate], SERIES_Y - tp.GATE_ENDCAP, GATE_Y)
bias.poly_contact(series_gate, GATE_Y)
bias.line(series_gate, GATE_Y - tp.CONT / 2 - tp.M1_ENDCAP, cd.VDD_RAIL[0] + 0.1)

# ----------------------------------------------------------------------------
# IREF and VBN
# ----------------------------------------------------------------------------

# The VBN line runs down over the MNR gate to its track.
bias.line(series_source, cd.TRACK_TRUE, SERIES_Y + 0.2)
bias.line(drain_x, cd.STRIP_Y + REF_W - 0.2, SERIES_Y + 0.2)
bias.track("IREF", IREF_Y, drain_x - cd.HALF, drain_x + cd.HALF + IREF_REACH)

bias.finish()
bias.write(out)
