# omvote row template

## 1. Row

Every row cell of omvote stands on one template, which omvote/template.py
fixes for the layout generators, the LEF writer and the tap pitch
derivation. The row is 11 Metal1 tracks high (4.62 um) and built from the
site OmSite, 0.48 um wide. The devices are the SG13_dev PCells nmosHV and
pmosHV with L = 0.45 um, so the whole cell lies in ThickGateOx and the
thick-oxide well rules of "SG13G2 Layout Rules" (Rev. 0.4) section 5.1
apply.

The values of the template and the rule or reason behind each are listed
below. Lengths are in um on the 5 nm grid.

| item | value | rule or reason |
|---|---|---|
| site | OmSite, 0.48 x 4.62, declared in lef/omvote_site.lef | kit Metal2 pitch 0.48, OFFSET 0 |
| height | 11 tracks of 0.42 = 4.62 | kit Metal1 pitch 0.42; section 2 gives the track count |
| rails | VSS at y = 0 and VDD at y = 4.62, Metal1, 0.32 wide, centred on the edge | shared by abutting and flipped rows; 0.18 clear of track 1 (M1.b) |
| NMOS zone | Activ within y = 0.34 to 0.98 | rail edge 0.16 plus M1.b 0.18 below, NW.d1 0.62 under the NWell edge above |
| PMOS zone | Activ within y = 2.22 to 4.28 | NW.c1 0.62 over the NWell edge below, M1.b under the rail above |
| Activ at a side | 0.155 or more from the cell side | Act.b 0.21 across a junction with room to spare |
| NWell | y = 1.60 to 5.24, from 0.62 left of the cell to 0.62 right of it | merges with neighbours and the flipped row (NW.b); covers each pmosHV PCell's own 0.62 ring |
| pSD | y = 1.60 to 5.02, 0.40 past each side | pSD.i1 and pSD.j1 (0.40); covers each pmosHV PCell's own pSD |
| ThickGateOx | 0.62 past every cell edge | TGO.e merges neighbours (0.86); TGO.a (0.27) holds at an unabutted row end |
| DigiBnd | not drawn | section 3 |
| pins | Metal1, each signal pin around a crossing of x = 0.48k and y = 0.42k inside the cell | kit tech LEF Metal1 and Metal2 OFFSET 0 |
| boundary | prBoundary (189/4) from the origin to width x 4.62 | LEF SIZE and ORIGIN 0 0 |
| taps | none in row cells; ntap1 and ptap1 in om_tap | tapless library |
| tap pitch | 85 sites (40.80) between tap origins | section 4 |

## 2. Row height

The height is the fewest whole tracks, 10 or more, whose two device zones
hold both the reference inverter and om_dfrbp_1. The NWell edge must lie
0.62 um from the NMOS Activ and 0.62 um from the PMOS Activ (NW.d1, NW.c1),
and each zone keeps 0.34 um from its rail, so the zones together hold
N x 0.42 - 2 x 0.34 - 1.24 um of device width.

At 10 tracks they hold 2.28 um. The reference inverter needs 0.60 + 2.04 =
2.64 um with single-finger devices (section 5), and the kit's own
sg13g2_dfrbp_1 spans 2.34 um of gate height in its two zones (NMOS gates from
y = 0.57 to 1.78 um, PMOS gates from 2.05 to 3.18 um, read from the kit's
GDS), so neither fits. At 11 tracks the zones hold 2.70 um, which covers both,
and the 1.24 um between the zones carries two free Metal1 tracks (y = 1.26
and 1.68) for the flip-flop's clock and feedback wiring. This judgement rested
on the diffusion budget and on the kit's flip-flop. om_dfrbp_1 has since been
drawn on the unchanged 11-track row, 34 sites wide, with single-finger
devices and Metal1 tracks over its PMOS gates (doc/dfrbp.md, section 4), so
its layout confirms the choice.

## 3. DigiBnd

DigiBnd is not drawn. "SG13G2 Layout Rules" section 8.1 states that the layer
must be used with IHP's standard digital libraries and relaxes NW.c1, NW.d1,
NW.e1 and NW.f1 from 0.62 to 0.31 or 0.24 um inside it. omvote is not one of
those libraries, and section 8.1 does not say that the relaxed values hold for
another library's thick-oxide cells, so omvote is drawn to the values of
section 5.1. The template meets them at 11 tracks, and signoff's drc and
abutment checks pass with the layer absent.

## 4. Taps

om_tap is 6 sites (2.88 um) wide. It holds an ntap1 of 0.90 x 1.41 um at
(0.99, 2.22), tied to VDD, and a ptap1 of 2.28 x 0.60 um at (0.30, 0.34),
tied to VSS. Both ties lie in ThickGateOx, so the ntap1 keeps NW.e1 (0.62)
inside the NWell band and the ptap1 keeps NW.f1 (0.62) below it. The ntap1
PCell rings its tie with nBuLay (0.24 um), so the ring stands 0.75 um from
every cell edge. Two taps then face each other no closer than NBL.b (1.50 um),
whether they abut, stand one narrow cell apart or meet in flipped rows. This
is why the tap is 6 sites rather than 3, since a 3-site tap broke NBL.b with
a 3-site cell between two taps.

The tap draws no pSD over its ties, but it carries a pSD band from 0.03 um
above the ntap1 (pSD.d1) to 0.40 um past its top edge and both sides. The
pSD bands of the other cells end 0.40 um inside a tap, and without this band
two taps a few sites apart in abutting rows left a pSD gap of 0.16 um at the
shared rail (pSD.b, 0.31 um), as signoff's abutment check showed once
om_dfrbp_1 joined the row set.

The tap pitch is derived from LU.a and LU.b of section 7.2.2 (20 um each) by
omvote/tap.py. Taps stand at a pitch P along each row, and the worst device
point lies halfway between the facing edges of two ties, at the zone edge
farther from the tie in y. Its distance to a tie is

    d = sqrt(((P - w) / 2)^2 + h^2)

with w the tie width and h the height of the zone beyond the tie. The
figures at the chosen pitch are listed below.

| rule | tie | w | h | d at 85 sites | limit |
|---|---|---|---|---|---|
| LU.a | ntap1 to the PMOS zone | 0.90 | 4.28 - 3.63 = 0.65 | 19.961 | 20.0 |
| LU.b | ptap1 to the NMOS zone | 2.28 | 0.98 - 0.94 = 0.04 | 19.260 | 20.0 |

LU.a binds. At 85 sites (40.80 um) d = sqrt(19.95^2 + 0.65^2) = 19.961 um,
and at 86 sites (41.28 um) d = 20.19 um, over the limit. The pitch is
therefore 85 sites between tap origins, and a row must start and end with a
tap. `make tap-pitch` prints the table, and tests/test_template.py holds the
chosen pitch and refuses one site more.

## 5. Reference inverter

om_inv_1 is 3 sites (1.44 um) wide, so its area is 1.44 x 4.62 =
6.6528 um2, the figure that signoff's lvs reports as om_inv_1.area_um2. Its
devices are listed below.

| device | model | W | L | zone |
|---|---|---|---|---|
| NMOS | sg13_hv_nmos | 0.60 | 0.45 | y = 0.34 to 0.94 |
| PMOS | sg13_hv_pmos | 2.04 | 0.45 | y = 2.24 to 4.28 |

The PMOS width was chosen for a switching threshold at half the supply at
the typical corner (tt, 3.3 V, 25 C) with the NMOS width fixed at 0.60 um.
`make vm` runs bench/inv_vm.sp, a DC sweep of seven inverters with PMOS widths
from 1.96 to 2.08 um, and omvote/vm.py takes the width whose threshold lies
nearest 1.65 V and refuses one more than 5 mV away. The run of 2026-12-19
gave the table below, and build/reports/inv_vm.md holds it after each run.

| Wp | VM (V) | VM - VDD/2 (mV) |
|---|---|---|
| 1.96 | 1.6386 | -11.4 |
| 1.98 | 1.6415 | -8.5 |
| 2.00 | 1.6443 | -5.7 |
| 2.02 | 1.6471 | -2.9 |
| 2.04 (chosen) | 1.6498 | -0.2 |
| 2.06 | 1.6526 | +2.6 |
| 2.08 | 1.6553 | +5.3 |

A second simulation in tests/test_vm.py, two operating points at 1.645 V
and 1.655 V that share no code with the bench, places the threshold of the
chosen sizing between them.

The input A is a Metal1 pad around the crossing (0.48, 1.68), on a poly
contact left of the gate. The output Y joins the two drains and carries a
jog around the crossing (0.96, 1.68).
