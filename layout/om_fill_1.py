# ============================================================================
# om_fill_1.py : one-site filler layout generator
# ============================================================================
# mkdir -p build/run/gds/om_fill_1/tmp && TMPDIR=$PWD/build/run/gds/om_fill_1/tmp \
#     klayout -zz -r layout/om_fill_1.py -rd out=build/gds/om_fill_1.gds

from omvote.draw import RowCell

fill = RowCell("om_fill_1", 1)
fill.finish()
fill.write(out)
