# ============================================================================
# __init__.py : omvote MCML voter benches, checks and runs
# ============================================================================

LIMITS   = "signoff/omvote_cml.limits.toml"
CONFIG   = "signoff/omvote_cml.toml"
VOTER    = "om_cmlmaj3_eds"
STAGE    = "om_cmos2cml"
CELLS    = (STAGE, VOTER)
INPUTS   = ("A", "A_N", "B", "B_N", "C", "C_N")
