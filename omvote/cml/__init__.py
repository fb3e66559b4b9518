# ============================================================================
# __init__.py : omvote MCML voter benches, checks and runs
# ============================================================================

LIMITS   = "signoff/omvote.limits.toml"
CONFIG   = "signoff/omvote.toml"
VOTER    = "om_cmlmaj3_eds"
BDD      = "om_cmlmaj3_bdd"
SHARED   = "om_cmlmaj3_bdd_shared"       # schematic case, the reduced BDD
STAGE    = "om_cmos2cml"
BIAS     = "om_cmlbias"
CELLS    = (STAGE, VOTER, BDD)           # blocks with outputs Y and Y_N
BLOCKS   = (STAGE, VOTER, BDD, BIAS)     # drawn blocks
VOTERS   = (VOTER, BDD, SHARED)
INPUTS   = ("A", "A_N", "B", "B_N", "C", "C_N")
