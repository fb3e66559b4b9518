# om_maj3_1 static majority voter

## 1. Function

om_maj3_1 is the static CMOS voter of the library, one complementary stage
on sg13_hv_nmos and sg13_hv_pmos at 3.3 V with Y = !MAJ(A,B,C). The
pull-down network is (A in series with B) in parallel with (C in series with
(A parallel B)), and the pull-up network has the same form in PMOS. Majority
is self-dual, so a voter fed from the Q_N outputs of three registers gives
MAJ(Q) with no further inverter.

The pins are listed below.

| pin | direction | function |
|---|---|---|
| A, B, C | input | the three votes |
| Y | output | !MAJ(A,B,C) |
| VDD | supply | 3.3 V rail, Metal1 at the top edge |
| VSS | ground | Metal1 rail at the bottom edge |

## 2. Sizing

The devices are sized by the worst-case series-stack rule of "Lab 4:
experiments with a NAND2, static and dynamic logic" (PSI-3452, USP, 2017),
section 2.2. A device in a stack of k gets k times the W/L of the reference
inverter om_inv_1 (nmosHV 0.60/0.45 um, pmosHV 2.04/0.45 um). Every path
from Y to a rail holds two devices, so every device of the rule is
2 x 0.60 = 1.20 um in NMOS and 2 x 2.04 = 4.08 um in PMOS, at L = 0.45 um.

Each device of the rule is drawn as two fingers, because a finger of
1.20 um or 4.08 um does not fit the device zones of the row. The two fingers
of the A and B devices of the A-B path stand in two separate stacks, whose
middle nodes (n2a and n2b, p2a and p2b) are not joined. The two stacks are
identical and are driven by the same inputs, so they conduct as one stack of
two-finger devices, and no wire has to cross the output to join them.

The hand table below gives every device of the schematic. The column "rule
device" names the device of the stack rule that each schematic device
belongs to, and the widths of one rule device add up to k times the
inverter's width. tests/test_maj3.py reads this table and compares it with
the widths of the xschem netlist and with omvote/sizing.py.

| device | model | gate | drain | source | rule device | longest series path | k | fingers | W (um) | L (um) | W/L |
|---|---|---|---|---|---|---|---|---|---|---|---|
| MN1 | sg13_hv_nmos | C | Y | n1 | C of C-(A,B) | C then A or B | 2 | 2 | 1.20 | 0.45 | 2.67 |
| MN2 | sg13_hv_nmos | A | n1 | VSS | A of C-(A,B) | C then A | 2 | 2 | 1.20 | 0.45 | 2.67 |
| MN3 | sg13_hv_nmos | B | n1 | VSS | B of C-(A,B) | C then B | 2 | 2 | 1.20 | 0.45 | 2.67 |
| MN4 | sg13_hv_nmos | A | Y | n2a | A of A-B | A then B | 2 | 1 | 0.60 | 0.45 | 1.33 |
| MN5 | sg13_hv_nmos | B | n2a | VSS | B of A-B | A then B | 2 | 1 | 0.60 | 0.45 | 1.33 |
| MN6 | sg13_hv_nmos | A | Y | n2b | A of A-B | A then B | 2 | 1 | 0.60 | 0.45 | 1.33 |
| MN7 | sg13_hv_nmos | B | n2b | VSS | B of A-B | A then B | 2 | 1 | 0.60 | 0.45 | 1.33 |
| MP1 | sg13_hv_pmos | C | Y | p1 | C of C-(A,B) | C then A or B | 2 | 2 | 4.08 | 0.45 | 9.07 |
| MP2 | sg13_hv_pmos | A | p1 | VDD | A of C-(A,B) | C then A | 2 | 2 | 4.08 | 0.45 | 9.07 |
| MP3 | sg13_hv_pmos | B | p1 | VDD | B of C-(A,B) | C then B | 2 | 2 | 4.08 | 0.45 | 9.07 |
| MP4 | sg13_hv_pmos | A | Y | p2a | A of A-B | A then B | 2 | 1 | 2.04 | 0.45 | 4.53 |
| MP5 | sg13_hv_pmos | B | p2a | VDD | B of A-B | A then B | 2 | 1 | 2.04 | 0.45 | 4.53 |
| MP6 | sg13_hv_pmos | A | Y | p2b | A of A-B | A then B | 2 | 1 | 2.04 | 0.45 | 4.53 |
| MP7 | sg13_hv_pmos | B | p2b | VDD | B of A-B | A then B | 2 | 1 | 2.04 | 0.45 | 4.53 |

## 3. Layout

The cell is 19 sites wide (9.12 um) on the 11-track row, so its area is
42.134 um2, 6.3 times that of om_inv_1 (6.6528 um2). signoff reported
om_maj3_1.area_um2 = 42.134 in `signoff run signoff/omvote_row.toml --only
drawn` on 2026-12-19, where drc, abutment, lvs (14 devices and 6 ports),
pex (12.14 fF of wiring), lef and original passed for the cell. The kit has
no majority cell of its own. The voter built from the kit's 1.2 V cells,
which the study report will set beside om_maj3_1, is not built yet.

The NMOS and the PMOS strip are each one Activ strip of ten gates with
shared diffusions, drawn with the kit's layers because a PCell draws one
device at a time. The gate columns run straight from one strip to the other
in the order B A C A B B A C A B. The diffusion nets of the NMOS strip, left
to right, are listed below, and the PMOS strip mirrors them with VDD, p1,
p2a and p2b.

| diffusion | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| net | VSS | n2a | Y | n1 | VSS | n1 | VSS | n1 | Y | n2b | VSS |

All wiring is Metal1. The NMOS contacts sit at the bottom of the strip and
the PMOS contacts in its top 1.0 um, so that n1 and the two NMOS pieces of Y
run over the NMOS gates and p1 and a Y line across the cell run over the
PMOS gates. A link at each end joins an NMOS piece of Y to that Y line. The
gap between the strips holds only the three input lines, one a pin, each
with a contact on every gate of its input (A on y = 1.26 um, B on 1.68 um,
C on 2.10 um). Y is the Metal1 line on y = 2.52 um with its links and
stubs. Every pin crosses a Metal2 track (x = 0.48k) and a Metal1 track
(y = 0.42k) inside the cell, and lef/om_maj3_1.lef has no OBS other than n1
and p1.

## 4. Delay before layout

The delay of every input transition that switches Y was simulated on the
xschem netlists at both corners by `make maj3-delay` (omvote.delay running
bench/maj3_delay.sp), beside om_inv_1 at the same load and input ramp. The
load is 10 fF, the input is a straight ramp of 250 ps from rail to rail, and
each delay is taken from the input at half the supply to Y at half the
supply. The table below is the output of that run on 2026-12-19, on the
schematic of the commit that adds this page.

| case | output | typ_3p30V_25C (ps) | om_inv_1 (ps) | ratio | slow_3p00V_125C (ps) | om_inv_1 (ps) | ratio |
|---|---|---|---|---|---|---|---|
| A rise, B=0, C=1 | Y fall | 122.7 (miss) | 117.2 | 1.05 | 179.6 (miss) | 154.8 | 1.16 |
| A fall, B=0, C=1 | Y rise | 141.1 (miss) | 104.0 | 1.36 | 195.1 (miss) | 136.1 | 1.43 |
| A rise, B=1, C=0 | Y fall | 201.4 (miss) | 117.2 | 1.72 | 294.8 (miss) | 154.8 | 1.90 |
| A fall, B=1, C=0 | Y rise | 127.7 (miss) | 104.0 | 1.23 | 179.2 (miss) | 136.1 | 1.32 |
| B rise, A=0, C=1 | Y fall | 162.7 (miss) | 117.2 | 1.39 | 243.7 (miss) | 154.8 | 1.57 |
| B fall, A=0, C=1 | Y rise | 142.0 (miss) | 104.0 | 1.37 | 205.1 (miss) | 136.1 | 1.51 |
| B rise, A=1, C=0 | Y fall | 164.6 (miss) | 117.2 | 1.40 | 247.0 (miss) | 154.8 | 1.59 |
| B fall, A=1, C=0 | Y rise | 143.3 (miss) | 104.0 | 1.38 | 207.0 (miss) | 136.1 | 1.52 |
| C rise, A=0, B=1 | Y fall | 174.5 (miss) | 117.2 | 1.49 | 254.1 (miss) | 154.8 | 1.64 |
| C fall, A=0, B=1 | Y rise | 121.3 (miss) | 104.0 | 1.17 | 162.7 (miss) | 136.1 | 1.20 |
| C rise, A=1, B=0 | Y fall | 129.0 (miss) | 117.2 | 1.10 | 179.7 (miss) | 154.8 | 1.16 |
| C fall, A=1, B=0 | Y rise | 132.6 (miss) | 104.0 | 1.28 | 181.3 (miss) | 136.1 | 1.33 |

The stack rule claims that no case is slower than the inverter. Every one
of the 24 cases misses that claim, by 5 % to 90 %, and each stands as a row
of signoff/pending under the key maj3_delay:CORNER:CASE. `make maj3-delay`
fails when a miss has no row or a row has no miss. The worst case at both
corners is A rising while B = 1 and C = 0 (201.4 ps typical, 294.8 ps slow).

The rule equalises the on-resistance of the worst path with that of the
inverter, but it counts no capacitance other than the load. Y carries four
shared diffusions (two in each strip) and about 9 um of Metal1 line, against
two diffusions in om_inv_1. In the worst case C = 0 holds MP1
on, so p1 (three PMOS diffusions of 2.04 um and the p1 line) must discharge
together with Y through the A-B stacks. This reading of the cause was not
tested by a separate simulation. The delays after extraction are in the
Liberty files of the row (doc/char.md).
