# ============================================================================
# xschemrc : omvote project setup over the kit's xschemrc
# ============================================================================

# kit setup
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# project cells
set OMVOTE_XSCHEM [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :$OMVOTE_XSCHEM

# The kit points netlist_dir at $PWD/simulations; keep output under build/.
set netlist_dir [file normalize $OMVOTE_XSCHEM/../build/netlist]
