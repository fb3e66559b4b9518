# ============================================================================
# om_tap.py : well and substrate tie cell layout generator
# ============================================================================
# mkdir -p build/run/gds/om_tap/tmp && TMPDIR=$PWD/build/run/gds/om_tap/tmp \
#     klayout -zz -r layout/om_tap.py -rd out=build/gds/om_tap.gds

from omvote import template as tp
from omvote.draw import RowCell

tap = RowCell("om_tap", tp.TAP_SITES)

# ties
# The ntap1 PCell rings its tie with nBuLay. The ring keeps half of NBL.b
# from every cell edge, so two taps never face each other closer than NBL.b,
# whatever stands between them or in the flipped row.
nx0, ny0, nx1, ny1 = tp.NTAP_BOX
px0, py0, px1, py1 = tp.PTAP_BOX
tap.pcell("ntap1", nx0, ny0, w=f"{nx1 - nx0:.3f}u", l=f"{ny1 - ny0:.3f}u")
tap.pcell("ptap1", px0, py0, w=f"{px1 - px0:.3f}u", l=f"{py1 - py0:.3f}u")

# straps to rails
tap.rect("Metal1", nx0 + 0.13, ny1 - 0.30, nx1 - 0.13, tp.HEIGHT)
tap.rect("Metal1", px0 + 0.10, 0, px1 - 0.10, py0 + 0.30)

# pSD above the tie
# Without it the pSD bands of the neighbours end 0.40 into the tap, and taps
# that stand a few sites apart in abutting rows leave a pSD notch (pSD.b) at
# the shared rail.
tap.rect("pSD", -tp.PSD_PAST, ny1 + tp.PSD_TO_NTAP, tap.width + tp.PSD_PAST, tp.HEIGHT + tp.PSD_PAST)

tap.finish(psd=False)
tap.write(out)
