# ============================================================================
# om_cml_path.macros.tcl : blocks of the EDS voting path on the row grid
# ============================================================================

# The core starts at (4.80, 4.62), a site is 0.48 um and a row 4.62 um.
# Rows 0, 2, 4 ... are N and rows 1, 3, 5 ... FS, so a three-row block
# stands in R0 or MY on an even row and in MX or R180 on an odd one.
# Each block is placed by its lower-left corner and fixed. A block that
# holds the path under another instance sets block_prefix before it reads
# this file.

# Every row piece beside a block holds a core Metal4 strap of each net
# (VSS at x 9.60 + 20.16 k, VDD at 19.68 + 20.16 k, 1.84 um wide), or has
# no width: pdngen's channel repair crashes on a piece with no strap. Rows
# 3 and 4 part the stages from the voter, so that no two blocks share a
# rail (doc/cml.md, section 11).

if {![info exists block_prefix]} {
    set block_prefix ""
}

# stages on rows 0 to 2, at sites 0, 54 and 138
place_macro -macro_name ${block_prefix}stage_a -location {4.80 4.62}  -orientation R0 -exact
place_macro -macro_name ${block_prefix}stage_b -location {30.72 4.62} -orientation MY -exact
place_macro -macro_name ${block_prefix}stage_c -location {71.04 4.62} -orientation R0 -exact

# voter on rows 5 to 7, at site 0
place_macro -macro_name ${block_prefix}voter   -location {4.80 27.72} -orientation MX -exact
