# ============================================================================
# template.py : omvote row template, one source of truth
# ============================================================================
"""Row template of the omvote thick-oxide library.

Every layout generator, the LEF writer, the tap pitch derivation and the
block platform read these values. Lengths are in um on the 5 nm grid.
doc/template.md gives each value with the rule that sets it.
"""

# ----------------------------------------------------------------------------
# Grid and tracks
# ----------------------------------------------------------------------------

GRID_UM        = 0.005
SITE_NAME      = "OmSite"
SITE_WIDTH     = 0.48           # kit Metal2 pitch, OFFSET 0
TRACK_Y        = 0.42           # kit Metal1 pitch, OFFSET 0
TRACKS         = 11
HEIGHT         = round(TRACKS * TRACK_Y, 3)     # 4.62

# ----------------------------------------------------------------------------
# Rails (Metal1, centred on the cell edge)
# ----------------------------------------------------------------------------

RAIL_HALF      = 0.16           # rail 0.32 wide, 0.18 clear of track 1
VSS_Y          = 0.0
VDD_Y          = HEIGHT

# ----------------------------------------------------------------------------
# Device zones (Activ y extent inside a row cell)
# ----------------------------------------------------------------------------

ACTIV_EDGE     = 0.34           # rail edge 0.16 plus M1.b 0.18
ACTIV_SIDE     = 0.155          # least Activ distance from a cell side
NWELL_Y        = 1.60           # NWell band lower edge
NW_C1          = 0.62           # NWell enclosure of P+Activ in ThickGateOx
NW_D1          = 0.62           # NWell space to N+Activ in ThickGateOx
NMOS_ZONE      = (ACTIV_EDGE, round(NWELL_Y - NW_D1, 3))            # 0.34 .. 0.98
PMOS_ZONE      = (round(NWELL_Y + NW_C1, 3), round(HEIGHT - ACTIV_EDGE, 3))  # 2.22 .. 4.28

# ----------------------------------------------------------------------------
# Bands (implants, well and thick oxide)
# ----------------------------------------------------------------------------

NWELL_PAST     = 0.62           # NWell past the top edge and both sides
PSD_Y          = NWELL_Y        # pSD band lower edge
PSD_PAST       = 0.40           # pSD past the top edge and both sides
PSD_TO_NTAP    = 0.03           # pSD.d1, pSD to N+Activ in NWell
TGO_PAST       = 0.62           # ThickGateOx past every cell edge

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

GATE_L         = 0.45           # nmosHV least L, used for both kinds

# drawn gate strips (Layout Rules 5.8, 5.14 and 5.16)
CONT           = 0.16           # Cnt.a
CONT_SPACE     = 0.18           # Cnt.b
CONT_IN_ACTIV  = 0.07           # Cnt.c
CONT_TO_GATE   = 0.11           # Cnt.f
POLY_CONT_GAP  = 0.14           # Cnt.e, Cont on GatPoly to Activ
M1_ENDCAP      = 0.05           # M1.c1
M1_WIDTH       = 0.16           # M1.a
M1_SPACE       = 0.18           # M1.b
GATE_ENDCAP    = 0.18           # Gat.c
END_DIFF       = round(CONT_IN_ACTIV + CONT + CONT_TO_GATE, 3)     # 0.34
INNER_DIFF     = round(2 * CONT_TO_GATE + CONT, 3)                 # 0.38

# ----------------------------------------------------------------------------
# Tap cell (om_tap) tie geometry
# ----------------------------------------------------------------------------

TAP_SITES      = 6
NTAP_BOX       = (0.99, 2.22, 1.89, 3.63)      # ntap1 Activ, x0 y0 x1 y1
PTAP_BOX       = (0.30, 0.34, 2.58, 0.94)      # ptap1 Activ
NBULAY_RING    = 0.24                          # ntap1 PCell nBuLay past its tie
NBL_B          = 1.50                          # nBuLay space, same net

# ----------------------------------------------------------------------------
# Latch-up (Layout Rules 7.2.2)
# ----------------------------------------------------------------------------

LU_A           = 20.0           # P+Activ in NWell to an NWell tie
LU_B           = 20.0           # N+Activ in PWell to a substrate tie
TAP_PITCH      = 85             # sites between tap origins, from omvote.tap

# ----------------------------------------------------------------------------
# GDS layers (kit numbering)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":          (1, 0),
    "GatPoly":        (5, 0),
    "Cont":           (6, 0),
    "Metal1":         (8, 0),
    "Metal1.pin":     (8, 2),
    "Metal1.text":    (8, 25),
    "Via1":           (19, 0),
    "Metal2":         (10, 0),
    "pSD":            (14, 0),
    "NWell":          (31, 0),
    "nBuLay":         (32, 0),
    "ThickGateOx":    (44, 0),
    "prBoundary":     (189, 4),
}


def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(round(value / GRID_UM) * GRID_UM, 3)


def cell_width(sites):
    """Width in um of a cell of a whole number of sites."""
    if sites < 1 or int(sites) != sites:
        raise ValueError(f"a cell is a whole number of sites, not {sites}")
    return round(sites * SITE_WIDTH, 3)


def x_tracks(width):
    """Metal2 track positions strictly inside a cell of this width."""
    count = int(round(width / SITE_WIDTH))
    return [round(k * SITE_WIDTH, 3) for k in range(1, count) if k * SITE_WIDTH < width - 1e-9]


def y_tracks(height=HEIGHT):
    """Metal1 track positions strictly inside a cell or block of this height."""
    count = int(round(height / TRACK_Y))
    return [round(k * TRACK_Y, 3) for k in range(1, count) if k * TRACK_Y < height - 1e-9]
