# Current-mode cells

## 1. Design

om_cmlmaj3_eds is a MOS current-mode logic (MCML) majority voter built by
the differential-symmetric method of "Current-Mode Digital Circuits"
(M.Sc. dissertation, Universidade de Aveiro, 2010, in translation),
section 3.1.2. Its pull-down network has three levels of differential
pairs: one pair on A at the bottom, two pairs on B in the middle and four
pairs on C at the top. Each top pair ends in Y_N, Y or both, so that the
tail current pulls Y_N low when MAJ(A,B,C) is 1 and Y low when it is 0.
Two triode PMOS loads with their gates on VSS set the output levels, and
one tail device on VBN sets the current I_SS.

om_cmos2cml is the input stage of one register copy. It takes Q on A and
Q_N on A_N at CMOS levels and gives Y and Y_N at MCML levels, with the same
loads and tail as the voter. Each output is pulled low only by the pair
device on the opposite line, so a copy whose two lines are both low gives
both outputs high, which the voter's tree masks at every level. Three
stages and one voter make the voting path up to the converter.

Both cells are drawn as blocks of one height (section 8), as are the
second voter and the bias, and signoff judges them on their extracted
netlists (sections 9, 10 and 13).

The pins are listed below.

| cell | pin | direction | function |
|---|---|---|---|
| om_cmos2cml | A, A_N | input | one register copy at CMOS levels (Q, Q_N) |
| om_cmos2cml | Y, Y_N | output | Y = !A_N, Y_N = !A at MCML levels |
| om_cmlmaj3_eds | A, A_N, B, B_N, C, C_N | input | three copies at MCML levels |
| om_cmlmaj3_eds | Y, Y_N | output | Y = MAJ(A,B,C), Y_N its complement |
| both | VBN | input | tail bias from om_cmlbias |
| both | VDD, VSS | supply | 3.3 V and ground |

The Verilog models are verilog/om_cmos2cml.v and verilog/om_cmlmaj3_eds.v.
VBN comes from om_cmlbias (section 12), a simple NMOS mirror reference
that takes a reference current IREF on a pin. Its reference device has the
tail devices' size, 4/4 um, so the mirror ratio is 1 and I_SS equals IREF.
The second voter, om_cmlmaj3_bdd, is built from the BDD of MAJ and has the
same pins, loads and tail (section 13).

## 2. Devices

The nominal I_SS is 30 uA. Every transistor is a thick-oxide device of the
kit. Each pair device of the voter has four fingers of 5 um (ng = 4).

| cell | devices | model | W/L (um) | role |
|---|---|---|---|---|
| both | MPL1, MPL2 | sg13_hv_pmos | 0.55/0.45 | triode loads of Y and Y_N, gates on VSS |
| both | MNT | sg13_hv_nmos | 4/4 | tail, gate on VBN |
| om_cmos2cml | MN1, MN2 | sg13_hv_nmos | 4/0.45 | input pair on A and A_N |
| om_cmlmaj3_eds | MC1 to MC8 | sg13_hv_nmos | 20/0.45 | top pairs on C |
| om_cmlmaj3_eds | MB1 to MB4 | sg13_hv_nmos | 20/0.45 | middle pairs on B |
| om_cmlmaj3_eds | MA1, MA2 | sg13_hv_nmos | 20/0.45 | bottom pair on A |

The sizes were chosen as follows. The load sets the swing, and the swing is
bounded from both sides. At ss it must stay below one NMOS threshold
(section 4), and at tt, where the same load is about half as resistive, it
must still turn the off device of every level off (section 3). A 0.55/0.45
load gives 0.478 V at ss and 0.260 V at tt. The pairs are 20 um wide so that
the top pair's overdrive stays small and the triode drop of the lower on
devices stays below 0.07 V. The tail is 4 um long because a 2/1 um tail,
the size of the review's bare-pair bench, carried 2.6 to 5.7 % more than
its reference in the exploratory sweep below, close to the 5 % limit of
section 5, while the 4/4 um tail carries 0.6 % more.

An exploratory sweep during this design, with decks that are not
committed, tried pair widths of 8 to 40 um, load widths of 0.4 to 1.5 um
and I_SS of 20 to 50 uA. At 50 uA with a 0.9 um load, which keeps the ss
swing at 0.50 V, the least upset VSR at tt was about 95.5 %. At 30 uA it is
97.9 %, so 30 uA was taken. Wider lower pairs with narrower top pairs did
worse than uniform pairs, because the top level's overdrive adds to the
source voltage of every level below it. No level needs a shifted input, so
om_cmos2cml has one output level for all three levels of the tree.

## 3. Levels of the tree

Every level was checked at its operating point with A=1, B=0 and C=1, a
pattern where every level decides. The table below gives the source
voltage of each level's pair, the drain-source voltage of its on device,
and the gate-source voltage, threshold and margin below threshold of its
off device. The threshold is the model's own at that device's bias, so it
holds the body effect. The figures come from bench/op_eds.sp in the run of
`make cml-report` of 2026-12-20 on the xschem netlists
(build/reports/cml_eds.md).

| corner | level | source (V) | on Vds (V) | off Vgs (V) | off Vth (V) | off margin (V) |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | top (C) | 2.251 | 0.786 | 0.783 | 0.952 | 0.169 |
| typ_3p30V_25C | middle (B) | 2.197 | 0.053 | 0.837 | 0.971 | 0.134 |
| typ_3p30V_25C | bottom (A) | 2.163 | 0.034 | 0.871 | 0.968 | 0.097 |
| slow_3p00V_125C | top (C) | 1.936 | 0.586 | 0.585 | 0.946 | 0.360 |
| slow_3p00V_125C | middle (B) | 1.875 | 0.061 | 0.646 | 0.958 | 0.311 |
| slow_3p00V_125C | bottom (A) | 1.835 | 0.040 | 0.687 | 0.953 | 0.267 |

The middle and bottom on devices sit in triode. Each level's source lies
below the one above by that level's on-device drop, while every off gate
sits at the same low input level, so each lower level loses about that
drop from its off margin and the bottom level has the least. The tail
device stays in saturation, as the next table shows from the same run.

| corner | tail Vds (V) | tail Vdsat (V) | saturation margin (V) | tail current (uA) |
|---|---|---|---|---|
| typ_3p30V_25C | 2.163 | 0.568 | 1.595 | 30.17 |
| slow_3p00V_125C | 1.835 | 0.689 | 1.146 | 30.07 |

## 4. Low output and the idle top pairs

A copy whose lines are both high puts equal levels on both gates of the
idle top pairs, and an idle pair whose drains sit on Y and Y_N joins the two
outputs once the low output is a threshold below its gates. The low output
must therefore stay less than one NMOS threshold below VDD at ss. The
threshold used here is the zero-bias threshold of a 20/0.45 um pair device,
without the body effect that the idle pair's source would add, so the bound
is on the safe side. The nominal range of I_SS is taken as 27 to 33 uA
(plus or minus 10 %). The figures come from the same run.

| corner | I_SS (uA) | low output (V) | VDD less low output (V) | zero-bias Vth (V) | margin (V) |
|---|---|---|---|---|---|
| typ_3p30V_25C | 27 | 3.067 | 0.233 | 0.636 | 0.403 |
| typ_3p30V_25C | 30 | 3.037 | 0.263 | 0.636 | 0.373 |
| typ_3p30V_25C | 33 | 3.006 | 0.294 | 0.636 | 0.343 |
| slow_3p00V_125C | 27 | 2.578 | 0.422 | 0.649 | 0.226 |
| slow_3p00V_125C | 30 | 2.521 | 0.479 | 0.649 | 0.170 |
| slow_3p00V_125C | 33 | 2.462 | 0.538 | 0.649 | 0.111 |

## 5. DC figures

bench/dc_eds.sp drives the voter through three instances of om_cmos2cml
at the same I_SS and corner, from CMOS copies on every one of the eight
patterns and on twelve upsets. In an upset one copy has both lines low,
then both high, while the other two agree at 0 or at 1.

The extracted netlist renumbers devices, so the bench names no device of
the cell. The voter's supply current is read at its own VDD pin. A replica
of the load (0.55/0.45 um, gate on VSS) is held at each output's voltage,
and the replica at the output that should be high gives the off-branch
current. The on-branch current is the supply current less that current,
and the branch that should be on follows from MAJ, so a wrong function
reads a VSR near zero. omvote/cml/figures.py, called by signoff's post
step after each run of the deck, refuses a run in which, for any case, the
two replicas together carry more than 20 % of I_SS more or less than the
supply current. The replica's
width is the deck's parameter wrep, which a test holds equal to the load's
width in the schematic. A replica of the wrong size lies far past the
limit, as the table below shows from the run of `make cml-report` of
2026-12-20 (the worst case of the twenty, in % of I_SS).

| corner | replica of half the width (%) | replica of twice the width (%) |
|---|---|---|
| typ_3p30V_25C | -44.2 | 89.0 |
| slow_3p00V_125C | -47.3 | 94.0 |

A replica of half the width carries about half the current at the same
voltage, so the figure lies near -50 %, and a test requires it between
-57.5 % and -42.5 % at ss and the run to be refused.

The figures of the bench are defined below. Each is judged at both corners.

| figure | definition | row | bound |
|---|---|---|---|
| dc_eds.vsr_pct | least I_on / I_SS over the eight patterns (four with the branch of Y on, four with that of Y_N), I_SS being the set value | vsr_eds (locked) | 95 % or more |
| dc_eds.vsr_upset_pct | least I_on / I_SS over the twelve upsets | upset_eds (own) | 95 % or more |
| dc_eds.tail_error_pct | largest departure of the supply current from the set I_SS, over all twenty cases | tail_eds (own) | 5 % or less |
| dc_eds.swing_v | least high less low output over the eight patterns | stated swing | none |
| dc_eds.misses | cases under 95 % or with the tail more than 5 % off | printed | none |

Because VSR divides by the set I_SS, a stack whose tail current collapses
reads low even though it steers all of its current, and a case whose tail
current is 10 % low is a miss.

The post step also checks the deck with omvote/cml/deck.py before it
reads any figure. Every input net of the voter must be driven by exactly
one om_cmos2cml output biased on the voter's own VBN, and may carry
nothing else but inputs of voters. CMOS
levels read 100 % for any sizing, a fixed swing is right at one I_SS only,
and a resistor, inductor, capacitor or subcircuit on the net changes the
level that the stage would give, so each is refused with a message that
names the element. A net that is a rail, a global net or a port of the
subcircuit that holds the voter is refused too, because something outside
the voter's scope can hold it, and so is a deck that reads another file.
tests/cases holds one deck for each element of the reading of these checks
(doc/design_review.rst, section 6), each bench/tran_eds.sp with one probe
added.

The table below gives the figures over the nominal range from the run of
`make cml-report` of 2026-12-20.

| corner | I_SS (uA) | VSR (%) | upset VSR (%) | tail error (%) | least swing (V) | misses |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | 27 | 98.48 | 96.83 | 0.66 | 0.2275 | 0 |
| typ_3p30V_25C | 30 | 99.45 | 97.88 | 0.61 | 0.2601 | 0 |
| typ_3p30V_25C | 33 | 99.96 | 98.66 | 0.55 | 0.2917 | 0 |
| slow_3p00V_125C | 27 | 100.10 | 99.32 | 0.31 | 0.4215 | 0 |
| slow_3p00V_125C | 30 | 100.17 | 99.70 | 0.26 | 0.4783 | 0 |
| slow_3p00V_125C | 33 | 100.16 | 99.89 | 0.22 | 0.5377 | 0 |

A VSR above 100 % means that the tail carries slightly more than the set
current, 0.6 % at tt, because the tail's drain sits near 2 V while the
reference's drain is at its gate voltage. The least upset VSR is that of
copy C with both lines high (97.88 % at tt), where both C lines of the
voter sit at mid-swing.

## 6. Stated swing

The stated swing of each corner is the least high less low output of
dc_eds over the eight patterns at 30 uA. It is not I_SS times R_D, because
the triode load's resistance moves with its current and the off branch
takes its share from the high side.

| corner | stated swing (V) | transient swing of Y (V) | transient swing of Y_N (V) |
|---|---|---|---|
| typ_3p30V_25C | 0.2601 | 0.2607 | 0.2603 |
| slow_3p00V_125C | 0.4783 | 0.4766 | 0.4763 |

bench/tran_eds.sp toggles copy A at CMOS levels with B at 1 and C at 0, so
that Y follows A, with 10 fF on each output, and reads each output's settled
high and low levels. The row swing_eds holds the worse of the two outputs
within 5 % of the stated swing. The transient figures above are from the
run of `make cml-report` of 2026-12-20 on the xschem netlists, whose
section "Transient swing" prints them with the worse error (0.23 % at tt,
0.41 % at ss). omvote/cml/figures.py holds the stated values, and a test
requires them to equal the DC run's least swing within 0.2 %. The maximum
toggle rate of om_cmlmaj3_eds is not measured yet (signoff/pending).

## 7. Swing against a hand product

The swing at the nominal point was compared with the on current times the
load's large-signal resistance at that current. bench/load_eds.sp sweeps
one load device of the voter's size alone and reads its drain voltage where
it carries I_on, which gives R_D = Vsd / I_on. The figures come from the
run of `make cml-report` of 2026-12-20, at the pattern with the least swing.

| corner | I_on (uA) | R_D (kOhm) | I_on x R_D (V) | DC swing (V) | difference (%) |
|---|---|---|---|---|---|
| typ_3p30V_25C | 29.83 | 8.81 | 0.2629 | 0.2601 | -1.06 |
| slow_3p00V_125C | 30.05 | 15.92 | 0.4785 | 0.4783 | -0.05 |

The DC swing is smaller by the off branch's drop on the high side, which
is about 1 % of the swing at tt. A test holds the typical corner within
5 %.

## 8. Layout

The blocks are drawn by KLayout Python generators, layout/om_cmos2cml.py,
layout/om_cmlmaj3_eds.py, layout/om_cmlmaj3_bdd.py and layout/om_cmlbias.py,
on the floor plan of omvote/cmldraw.py. They
are blocks (LEF CLASS BLOCK) placed among the row cells, so the floor plan
follows the row. Each block is three rows high (13.86 um, 33 Metal1
tracks), with its VSS rail centred on the bottom edge and its VDD rail
centred on the top edge, both 0.32 um wide as the row rails. A block in R0
or MY on an even row, or in MX or R180 on an odd row, therefore has its
rails on the row rails. One ThickGateOx region covers each block, and every
device is a thick-oxide device drawn on Activ and GatPoly with the kit's
contact and metal rules. The floor plan is given below from the bottom edge
up, in um from the block's origin.

| height (um) | content |
|---|---|
| -0.16 to 0.16 | VSS rail (Metal1) |
| 0.34 to 0.94 | ptap1 strip, 0.50 um from the sides, joined to the rail by Metal1 |
| 1.68 | lower gate track 4 (Metal1): A_N, B_N, C_N |
| 2.10 | upper gate track 5 (Metal1): A, B, C, VBN |
| 3.00 to 8.00 | NMOS strips, with Metal2 net rows at 0.48 um pitch from 3.50 |
| 9.24 | Y and Y_N pin tabs (Metal1, track 22) |
| 10.50 | Metal2 line from VSS to the load gates |
| 10.84 to 14.48 | NWell, 0.62 um past both sides and the top edge |
| 11.46 to 12.01 | the two loads |
| 11.46 to 12.87 | ntap1 strips beside the loads, 1.24 um from the sides |
| 13.70 to 14.02 | VDD rail (Metal1) |

The upper third of a block copies the third row of row cells. Its NWell is
that row's band (1.60 um above the row's foot, and 0.62 um past the sides
and the top edge), its loads lie in that row's PMOS zone, and its ntap1
strips lie at om_tap's height in that row. The rows beside a block
therefore meet it there as they meet a row cell. The lower two thirds hold
the NMOS devices. The rows beside them bring their NWell 0.62 um into the
block, so every NMOS Activ stands 1.24 um from the sides (NW.d1, 0.62 um,
from that NWell).

Two rules set the ntap1 strips. The kit's deck grows nBuLay 1.0 um inside
every NWell that is more than 3.0 um wide, and the ntap1 PCell rings its
tie with nBuLay of its own 0.24 um wide. A ring that stands out of the
grown region beside a step of the neighbours' NWell leaves a notch under
NBL.b (1.50 um), which a probe composition of the first three-row drawing
showed. The strips therefore stand 1.24 um from the sides, so that their
rings end where the grown nBuLay ends. The strips end 0.99 um below the top
edge. Their rings then stand 1.50 um from the ring of an om_tap above in MX
(NBL.b), and the strips stay clear of the pSD band of a row above in MX,
which reaches 0.40 um below the edge (pSD.d1 asks for 0.43 um). A strip is
drawn on each side of the loads where it is at least 1.00 um long, so that
its ring is wider than the least nBuLay width (NBL.a, 1.00 um).

The picture below shows om_cmos2cml on the left beside om_cmlmaj3_eds, both
in R0 on row 0, as drawn by KLayout in the kit's layer colours (`make
cml-picture`).

![om_cmos2cml beside om_cmlmaj3_eds](cml_blocks.png)

Each NMOS strip has a Metal1 strap with a column of contacts on every
diffusion, and the fingers of one gate net are joined by a GatPoly bar
below the strip and dropped to their gate track. The nets between strips
run on the Metal2 rows. The tail device MNT stands at the left side, and
its source strap rises from the ptap1 strip to the Metal2 line of the load
gates.

In om_cmlmaj3_eds each differential pair is one strip of eight 5 um fingers
around five shared source diffusions. The outer device takes fingers 1, 2,
7 and 8 and the inner device fingers 3 to 6, so the two devices share one
centroid and a linear gradient along the strip cancels in their difference.
Each device has two drain diffusions of the same size. The strips stand in
the order A, B1 (on n1), B0 (on n0), C11, C10, C01 and C00. No dummy
fingers were drawn. Dummies would even out the ends of each strip, where
only the outer device has fingers, at about 1.7 um of width for each of the
seven strips. The mismatch row vsr_eds_mismatch was taken as the measure of
the pairs' matching instead, and it is met on the extracted netlist
(section 10).

om_cmlmaj3_bdd is drawn by layout/om_cmlmaj3_bdd.py with the voter
placement of omvote/cmldraw.py that also draws om_cmlmaj3_eds, so each
generator holds only its table of strips and its Metal2 rows. Its five
pairs are strips of eight
5 um fingers with the same common centroid, in the order A, B1 (on n1),
B0 (on n0), C1 (on u1) and C0 (on u0), and the loads stand over a middle
gap of 2.20 um between C1 and C0. C0 is drawn the other way round from C1,
with the C_N device outside, so that each output takes one outer and one
inner device of the C level. The ten pair devices, 200 um of gate width,
take 34.7 um of the cell's 48.48 um.

om_cmlbias, the tail bias, is drawn by layout/om_cmlbias.py on the same
floor plan. It holds no loads, so its third row carries one ntap1 strip
from 1.24 um inside each side. The reference device MNR (4/4 um) stands at
the left side in the place of a tail device, with its gate on track 5 as
VBN. The series device MNS (1/0.45 um) stands above it with its drain over
the drain of MNR, so IREF is one Metal1 line between the two drains. The
source line of MNS runs down over the gate of MNR to track 5, and the gate
of MNS rises on Metal1 to the VDD rail. The block draws no Metal2. It is
7.20 um wide, the width of MNR with 1.24 um on each side rounded up to
whole sites, which is more than the 4.52 um that a placed block needs for
its Metal4 straps.

In om_cmos2cml the pair is one strip of two 4 um fingers, A on the left and
A_N on the right of the shared tail diffusion, and the loads stand straight
above their drains. The two halves are mirror images about the middle. A
common centroid would need two fingers for each device, and is of less use
here, because the stage's pair is switched hard by CMOS levels and its
output levels are set by the loads.

Y and Y_N are routed alike. The four top strips of the voter are mirror
images in their output nets about the gap between C10 and C01. C11 has both
drains on Y_N and C00 both on Y, and C10 has Y_N on its outer device while
C01 has Y on its outer device. The Y_N and Y rows lie side by side between
the n1 and n0 rows, which end before the C strips, and the two output lines
rise in the middle gap to the loads, which stand over it. The Metal2 line
of the load gates crosses both output lines.

In om_cmlmaj3_bdd the first output drain lies on B1 (Y_N) and the last on
C0 (Y). The Y_N and Y rows lie side by side between the u1 and u0 rows,
and both are drawn over the span from the first output drain to the last,
so they have one length and cross the same straps. The Y row therefore
runs on over B1, where it has no via. Rows that ended at their own last
via left the two outputs' wiring 5.77 % apart in an earlier drawing
(design review, D6).

The wiring capacitance of each output, summed over Magic's capacitors on
that net, is given below from the run of `make cml-wiring` of 2026-12-21
(omvote/wiring.py, on the netlists of `signoff extract`). The figures of
om_cmos2cml and om_cmlmaj3_eds equal those of the run of 2026-12-20.

| cell | Y (fF) | Y_N (fF) | larger over smaller (%) | all wiring (fF) |
|---|---|---|---|---|
| om_cmos2cml | 0.984 | 1.015 | 3.13 | 7.728 |
| om_cmlmaj3_eds | 10.574 | 10.875 | 2.85 | 99.379 |
| om_cmlmaj3_bdd | 16.758 | 16.510 | 1.50 | 77.344 |

The outputs of om_cmlmaj3_bdd carry more wiring than those of
om_cmlmaj3_eds, because their rows run over four strips beside each other
and beside u1 and u0. om_cmlbias has
4.271 fF of wiring in all. tests/test_wiring.py holds every cell with
outputs under 5 %. The sum over all
capacitors equals signoff's pex figure wiring_fF of the same netlists.

The LEF abstracts (lef/om_cmos2cml.lef, lef/om_cmlmaj3_eds.lef,
lef/om_cmlmaj3_bdd.lef and lef/om_cmlbias.lef, written by omvote/lef.py) carry no SITE, because the cells are blocks, and declare
SYMMETRY X Y, the four flips that the grid gives a block and that `make
cml-abut` composes. The VDD and VSS pins hold only their rails. Every other
Metal1 of the supply nets is written under OBS, so that no supply pin has a
shape under the block's Metal2, which pdngen refuses (PDN-0006). The writer
refuses a block whose rail is missing or lies under Metal2. The signal pins
are on Metal1. The blocks' own Metal2 (the net rows and the VSS line) is
written as OBS and never as a pin port, because it carries the internal
nets of the tree and the balanced output lines, which must not take
routing.

Every signal pin holds a landing that a router can use. This is a crossing
of a Metal2 track (0.48 um pitch) and a Metal1 track (0.42 um pitch) inside
the pin's Metal1, where the Metal2 of a Via1 and the 0.20 by 0.72 um patch
along the track that the Metal2 area rule (0.144 um2) makes the router
leave keep M2.b (0.21 um) from the block's own Metal2, measured Euclidean
as the kit's deck does. The Via1 may lie either way round, as the kit's via
definitions allow. The landing must lie inside the block. The Metal1 tracks
next to the rails (track 1 and track 32) carry no landing, and no signal
pin of a block reaches onto them, because a Via1 there breaks M1.b to the
rail. omvote/lef.py holds this check, and tests/test_template.py runs it on
every committed LEF. The inputs and VBN lie on tracks 4 and 5, whose
landings end 0.92 um below the lowest Metal2 net row. IREF of om_cmlbias
is also drawn as a Metal1 segment on track 18 (7.56 um) that holds the
Metal2 track at 6.24 um. IREF drives no gate, so its LEF gives it the
diffusion area that it reaches (ANTENNADIFFAREA). Y and Y_N are tabs on
track 22, whose landings end 0.78 um below the Metal2 line of the load
gates and 1.42 um above the highest net row. The first drawing put these
tabs 0.12 um above that line, where a Via1 left its Metal2 0.055 um from it
(design review, P1). tests/cases/cmos2cml_strap.lef keeps that abstract,
and the check refuses it.

The blocks are composed on the row grid by `make cml-abut`
(omvote/abut.py), and the kit's KLayout DRC deck runs on the compositions
with the density rules left out only. Each block stands in R0 and MY on row
0 and in MX and R180 on row 1. A column of row cells in their rows' flips
stands against each side, over the block's three rows and one row above and
below, in three variants that put each of om_tap, om_inv_1 and om_dfrbp_1
beside each row, and each row beside ends in an om_tap. The rows above and
below are filled over the block's width with om_tap, om_inv_1, om_dfrbp_1
and om_fill_1. Each ordered pair of blocks, a block with itself included,
stands side by side with the right block staggered by -2 to +2 rows in both
flips of its row, and each ordered pair stands one above the other, head to
head on a VDD rail and foot to foot on a VSS rail. The run prints every
composition, 816 in all with om_cmlmaj3_bdd and om_cmlbias among the
blocks. Its run of 2026-12-21, the first with om_cmlmaj3_bdd, found no
violation.

The areas are given below for the LEF SIZE, the area that a placer
reserves, and for signoff's figure area_um2, from the run of `signoff run
signoff/omvote_cml.toml` of 2026-12-21. The figures of om_cmos2cml and
om_cmlmaj3_eds equal those of the run of 2026-12-20. signoff's area_um2 is
the box of every drawn shape, which includes the NWell past the sides and
the top edge and the half rails past the edges. One voting path holds
three input stages and one voter, and its signoff area is the sum of its
cells' figures. The paths are compared below with the static voter
om_maj3_1, whose LEF area and signoff area_um2 are both 42.134 um2. The
ratio is taken on the LEF area.

| cell or path | width (um) | LEF area (um2) | signoff area_um2 | against om_maj3_1 |
|---|---|---|---|---|
| om_cmos2cml | 10.56 | 146.36 | 172.75 | 3.5 |
| om_cmlmaj3_eds | 64.32 | 891.48 | 959.80 | 21.2 |
| om_cmlmaj3_bdd | 48.48 | 671.93 | 727.90 | 15.9 |
| om_cmlbias | 7.20 | 99.79 | 123.56 | 2.4 |
| EDS voting path, 3 om_cmos2cml and 1 om_cmlmaj3_eds | | 1330.56 | 1478.05 | 31.6 |
| BDD voting path, 3 om_cmos2cml and 1 om_cmlmaj3_bdd | | 1111.02 | 1246.15 | 26.4 |
| om_maj3_1 | 9.12 | 42.134 | 42.134 | 1 |

The BDD path takes 219.54 um2 (16.5 %) less LEF area than the EDS path,
because its voter has ten pair devices against fourteen. One om_cmlbias
can bias several paths (section 12), so it is not counted in a path.

The fourteen pair devices of the voter, 280 um of gate width, take 48.6 um
of its 64.32 um, and the 4/4 um tail device takes 4.68 um of the stage's
10.56 um. The three-row floor plan made the stage 1.44 um and the voter
1.44 um wider than the first drawing at 13.02 um, because the NMOS devices
now keep 1.24 um from the sides, and each block 0.84 um taller.

## 9. Extracted against schematic

`make cml-report` runs bench/dc_eds.sp and bench/tran_eds.sp on the
xschem netlists and on the extracted netlists of `signoff extract` at
30 uA. The table below gives its run of 2026-12-20 on the three-row
blocks. The tail current is the supply current of the case farthest off
the set I_SS.

| corner | netlist | VSR (%) | upset VSR (%) | tail current (uA) | least DC swing (V) | swing of Y (V) | swing of Y_N (V) | swing error (%) |
|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | schematic | 99.449 | 97.883 | 30.182 | 0.2601 | 0.2607 | 0.2603 | 0.229 |
| typ_3p30V_25C | extracted | 99.449 | 97.883 | 30.182 | 0.2601 | 0.2609 | 0.2605 | 0.300 |
| slow_3p00V_125C | schematic | 100.166 | 99.703 | 30.078 | 0.4783 | 0.4766 | 0.4763 | 0.414 |
| slow_3p00V_125C | extracted | 100.166 | 99.703 | 30.078 | 0.4783 | 0.4760 | 0.4760 | 0.489 |

The DC figures agree to the printed digits, because the extraction adds
only wiring capacitance (parasitics = "c") and the drawn devices have the
schematic's sizes. The run of `make cml-report` of 2026-12-21, with VBN
from om_cmlbias in place of the fixture, wrote build/reports/cml_eds.md
equal line for line to the run with the fixture on the same day, so the
figures of sections 3 to 9 stand. The transient swings differ by up to
0.6 mV. The extracted figures of this own run equal those of signoff's
spec rows in section 10, which simulate the same netlists in their own
runs. Section 13.6 sets the extracted om_cmlmaj3_bdd against its
schematic.

## 10. Sign-off

signoff/omvote.toml lists om_cmos2cml, om_cmlmaj3_eds, om_cmlmaj3_bdd
and om_cmlbias as blocks (`row = false`) with their GDS, xschem netlists,
LEF abstracts and Verilog models, beside the row cells. Until 2026-12-21
they were judged in a configuration of their own, signoff/omvote_cml.toml,
and the runs named below are of that configuration. Every bench and every block's fixture
biases VBN through an om_cmlbias fed with 30 uA. The run of `signoff run
signoff/omvote_cml.toml` of 2026-12-21 passed drc, lvs, pex, lef, original
and rebuilt for the four blocks, logic for om_cmos2cml and both voters at
both corners, and caught the faults eds_tail_cut and
bdd_outputs_exchanged. For om_cmlbias, which has no logic, the bench
dc_bias and its row mirror_bias stand in for logic. The run ended SIGNOFF
OPEN, with only the row of om_cml2cmos open. The rows of om_cmlmaj3_eds
and om_cmlbias on the extracted netlists are given below from the same
run, and those of om_cmlmaj3_bdd in section 13.5.

| row | typ_3p30V_25C | slow_3p00V_125C | bound |
|---|---|---|---|
| vsr_eds | 99.449 % | 100.166 % | 95 % or more |
| swing_eds | 0.300 % | 0.489 % | 5 % or less |
| upset_eds | 97.883 % | 99.703 % | 95 % or more |
| tail_eds | 0.606 % | 0.259 % | 5 % or less |
| vsr_eds_mismatch (stretch, 30 samples) | 97.812 % least | not run | 95 % or more |
| mirror_bias (own) | 1.236 % | 0.742 % | 5 % or less |

The EDS rows equal those of the run of 2026-12-20 with the fixture,
because MNS of om_cmlbias carries no current at DC. The least mismatch
sample moved from 97.241 % to 97.812 %, as the samples now draw the
mismatch of om_cmlbias's devices too.

The mismatch row runs at the typical corner only, as signoff runs
samples. The fault eds_tail_cut (tests/faults/eds_tail_cut.patch) parts
the drain of MNT from the tail node in the schematic and in the layout
generator of a copy. Logic fails on the copy at tt with Y at 3.300 V
where the model gives 0, because no current reaches the pairs.

The stage's legal inputs are `!(A & A_N)`. A copy with both lines high
is no legal input, because both outputs then stand at mid-swing, and a
copy with both lines low gives both outputs high, as the Verilog model
says.

The logic check drives the voter's inputs at VDD and at the low output
level of om_cmos2cml at each corner. The corners are locked and take no
parameter of the project's, so that level is written as the line
1.71 vdd - 2.609 through the stage's low output at both corners. The table
below compares the two, from the run of `make cml-report` of 2026-12-20
(bench/op_eds.sp at 30 uA).

| corner | stage low output (V) | 1.71 vdd - 2.609 (V) | difference (mV) |
|---|---|---|---|
| typ_3p30V_25C | 3.0339 | 3.0340 | 0.1 |
| slow_3p00V_125C | 2.5213 | 2.5210 | -0.3 |

tests/test_cml.py simulates the stage's low output at both corners and
requires the level of every voter input in signoff/omvote.toml within
10 mV of it, so a change of sizing that moves the stage's output fails
until the line is written again. A second test compares the stage's low
output at tt with VDD less the drop of one bare load at 30 uA from
bench/load_eds.sp.

## 11. Routed probe of the voting path

The block om_cml_path (rtl/om_cml_path.v) routes the EDS voting path among
row cells on the project's platform. Three om_dfrbp_1, each with its own
input, drive three om_cmos2cml through Q and Q_N, and the stages drive
om_cmlmaj3_eds. The tail bias vbn and the voter's outputs y and y_n are
pins. The same copies feed a static reference beside it: om_maj3_1 votes
their Q_N onto q, and err is high when the copies are not unanimous,
built of om_maj3_1 with tie cells as NAND and NOR and one om_inv_1. Both
outputs leave through om_buf_2. `make cml-path` runs the OpenROAD flow
with block/om_cml_path.mk, and omvote/cmlpath.py writes
build/reports/cml_path.md from its final DEF, netlist and route log and
from signoff's routed check. The same path, with the same placement, is the
instance path of the judged block om_tmr_top (doc/block.md), and `make
block` runs the same checks on it into build/reports/block_path.md. CI runs
the block, not the probe.

The static part is there for two reasons. The study can compare both voters
in one block, and signoff's routed check asks the block to use every row
cell that the configuration lists, while its liberty check asks the
configuration to list every cell of the Liberty (section 11.3).

The floor plan is 160 sites by 11 rows, the core starting at (4.80, 4.62)
as in om_tmr_cnt4. block/om_cml_path.macros.tcl places the blocks on the
grid and fixes them, and block/om_cml_path.pins.tcl places every pin, so
that global placement runs once with the pins in place. The placements are
given below.

| instance | cell | lower-left corner (um) | flip | rows |
|---|---|---|---|---|
| stage_a | om_cmos2cml | (4.80, 4.62) | R0 | 0 to 2 |
| stage_b | om_cmos2cml | (30.72, 4.62) | MY | 0 to 2 |
| stage_c | om_cmos2cml | (71.04, 4.62) | R0 | 0 to 2 |
| voter | om_cmlmaj3_eds | (4.80, 27.72) | MX | 5 to 7 |

Three things of the flow set this floor plan, each seen in a run of
2026-12-20.

- pdngen crashed (signal 11, deep in a recursion of its channel repair, by
  a gdb backtrace) when a row piece beside a block held no core Metal4
  strap. The stages and the voter therefore stand so that every row piece
  beside them holds a strap of each net or has no width.
- Rows 3 and 4 part the stages from the voter. With the voter resting on
  the stages, the straps of the two blocks met on their shared VDD rail,
  where a voter strap of one net crossed a stage strap of the other, and
  pdngen dropped every VDD strap of stage_a and stage_b without an error.
  Blocks that share a rail are not supported yet (review table, case C3).
- Global placement diverged at a target density of 0.60 and ran at 0.90.
  Timing-driven global placement removes every buffer first, which took
  out the two om_buf_2 that drive q and err, so it is off
  (GPL_TIMING_DRIVEN = 0). Ports are not buffered (DONT_BUFFER_PORTS = 1).

### 11.1 Macro grid

Metal5 runs horizontally in the kit's technology LEF, so only Metal4 can
cross a block's Metal1 rails. omvote/platform.py gives every block a macro
grid of its own: Metal4 straps 1.84 um wide at 4.80 um a net, the first
VSS strap centred 1.20 um from the block's left edge and each VDD strap
2.40 um after a VSS one, with via stacks from Metal1 to Metal4 on both
rails and Via4 to the core's Metal5. The rails lie half outside the block,
so the grid covers the supply pins and reaches 0.16 um past the top and
bottom edges (`-grid_over_pg_pins`, halo 0.16 um). With the grid held to
the block's outline, each via area was 0.16 um tall, and pdngen removed
all 30 via stacks with PDN-0195. The core's Metal5 straps now run mid-row
at two rows a net (VSS on even rows, VDD on odd ones), so that a block
three rows high has one of each across it wherever it stands. Metal5 at
four rows a net missed every block in R0 on rows 2, 6, 10 and so on.

The platform refuses a block that would miss a strap: one too narrow for a
whole Metal4 strap of each net (4.52 um at least), or too low for a Metal5
strap of each net on some row. tests/test_cml_path.py reads the written
pdn.tcl and checks each block of lef/ against its pitches.

### 11.2 Result

The figures below are those of `make cml-path` of 2026-12-20 on this
machine (8 cores). The flow took 48 s. Detail routing ended with 0
violations. The table gives the via arrays that the final DEF holds on
each block's rails (Via1 to Via3 on the rail of the net, Via4 over the
block).

| instance | net | Via1 | Via2 | Via3 | Via4 |
|---|---|---|---|---|---|
| stage_a, stage_b, stage_c | VDD | 2 | 2 | 2 | 2 |
| stage_a, stage_b, stage_c | VSS | 2 | 2 | 2 | 4 |
| voter | VDD | 13 | 13 | 13 | 26 |
| voter | VSS | 14 | 14 | 14 | 14 |

A stage takes two whole straps of each net. The third VSS strap would be
clipped to 0.68 um by the edge, and pdngen drops it. The voter takes 13
straps of VDD, and 13 whole ones of VSS and a fourteenth clipped to
1.64 um, which pdngen keeps. tests/test_cml_path.py holds these counts
against that hand count.

The 18 current-mode pins of the blocks (VBN, Y and Y_N of each stage, and
every pin of the voter) sit on nets that join the same ports and instance
pins in the final netlist as in rtl/om_cml_path.v. The flow's repairs of
capacitance and wire length added six om_buf_2 on the CMOS nets qn_a, qn_b
and q_c, which feed the stages' CMOS inputs among others. The final block
holds 11 om_buf_2 (three of the clock tree, two written, six of repairs),
2 om_inv_1 (one written, one clock load), 6 om_maj3_1, 3 om_dfrbp_1, 3
om_tiehi and 2 om_tielo (one for each tied input), 32 om_tap and 193
om_fill_1 beside the four blocks.

signoff's routed check of the same run (`signoff run
signoff/omvote_cml.toml --only routed`) passed: every listed cell is used
as now drawn, LVS matches 276 devices, and the kit's KLayout DRC finds no
violation. Its note says that the block's timing, antennas and density are
not checked there. The pins of both blocks are landed in R0, MY and MX
here, and no block is placed in R180.

### 11.3 Configuration

The routed LVS reads the schematic of every cell in the DEF, so the
configuration that judges a routed path must list the row cells too. The
row cells were first added to signoff/omvote_cml.toml for the probe, so
that configuration judged their Liberty, arcs and logic a second time
beside signoff/omvote_row.toml (design review, T2). One configuration,
signoff/omvote.toml, now holds every cell, and its routed check judges
om_tmr_top, which holds the counter and this path (doc/block.md). The
probe stays a flow of its own (`make cml-path`), whose report takes
signoff's routed check alone on the probe with `-D routed=...`. The liberty
check asks every cell of the Liberty to be listed, and the routed check
asks every listed row cell to be used, which is why the probe uses all
eight.

## 12. om_cmlbias

om_cmlbias is the tail bias of the current-mode cells, the simple NMOS
mirror of "Current-Mode Digital Circuits", section 2.3.3 (Figure 2.5). A
reference current IREF from outside the cell flows into the drain of the
reference device MNR, whose gate is VBN. Every tail device of the voters
and of om_cmos2cml has MNR's size, so each tail carries IREF times the
mirror ratio, the tail's W/L over MNR's, which is 1. IREF comes on a pin
and not from a resistor in the cell, because such a resistor moves I_SS by
-17 % to +21 % over the resistor and MOS corners and leaves the low output
of om_cmlmaj3_eds at ss only 0.04 V inside its bound (section 4). One
om_cmlbias can serve many voting paths.

MNR's gate reaches its drain through the series device MNS, whose gate is
on VDD. MNS carries no current at DC, so VBN equals the drain voltage and
the mirror is that of Figure 2.5, but IREF and VBN are two nets. xschem
stops with "Net shorted" on a schematic that gives two pins one net.

The pins and devices are listed below.

| pin | direction | function |
|---|---|---|
| IREF | input | reference current into the drain of MNR |
| VBN | output | gate voltage of every tail on the bias |
| VDD, VSS | supply | 3.3 V and ground, VDD on the gate of MNS |

| device | model | W/L (um) | role |
|---|---|---|---|
| MNR | sg13_hv_nmos | 4/4 | reference, drain on IREF, gate on VBN |
| MNS | sg13_hv_nmos | 1/0.45 | series gate device between IREF and VBN, gate on VDD |

The cell is drawn as a block three rows high and 7.20 um wide (section 8).
verilog/om_cmlbias.v holds the pins alone, since VBN is an analog level, so
signoff/omvote.toml names the bench dc_bias and its row mirror_bias in
place of the logic check for this cell, and lists IREF as a bias port,
which takes a reference current and carries no signal. Every bench of the
voters and the fixture of each block in signoff/omvote.toml take VBN from
an om_cmlbias fed with 30 uA.

bench/dc_bias.sp sweeps IREF from 10 to 100 uA into om_cmlbias and reads
the current of one tail device of the voters' size, whose drain is held
1.15 V below VDD, where a voter's tail node sits at 30 uA at both corners
(section 3). A voter itself is not used here, because at ss its loads
saturate above about 60 uA and its tail current collapses, which is the
voter's limit and not the mirror's. The table below gives the tail current
and its departure from IREF times the mirror ratio, from the run of `make
cml-report` of 2026-12-21 (build/reports/cml_bias.md).

| IREF (uA) | I_SS at tt (uA) | error at tt (%) | I_SS at ss (uA) | error at ss (%) |
|---|---|---|---|---|
| 10 | 10.12 | 1.24 | 10.07 | 0.74 |
| 20 | 20.16 | 0.78 | 20.08 | 0.40 |
| 30 | 30.17 | 0.57 | 30.07 | 0.23 |
| 40 | 40.17 | 0.43 | 40.05 | 0.12 |
| 50 | 50.17 | 0.34 | 50.02 | 0.04 |
| 60 | 60.16 | 0.27 | 59.98 | -0.04 |
| 70 | 70.15 | 0.21 | 69.92 | -0.12 |
| 80 | 80.13 | 0.17 | 79.84 | -0.21 |
| 90 | 90.11 | 0.12 | 89.73 | -0.30 |
| 100 | 100.09 | 0.09 | 99.60 | -0.40 |

The tail carries slightly more than IREF at low current, because its drain
sits about 1 V above that of MNR. The own row mirror_bias holds the largest
departure over the ten points within 5 % at both corners (figure
dc_bias.mirror_error_pct). As a hand check, IREF times the mirror ratio
read from the xschem netlists (W/L of MNT over W/L of MNR, 1 for om_cmos2cml
and both voters) gives 30.00 uA at 30 uA, against 30.17 uA at tt and
30.07 uA at ss in the same run. tests/test_cml_bdd.py holds the typical
corner within 5 %.

bench/tran_bias.sp puts sixteen voting paths, each of three om_cmos2cml
and one om_cmlmaj3_eds with 10 fF on each output, on one om_cmlbias at
30 uA, and toggles every copy of every path at once, so that 64 tails
switch together. The table below is from the same run.

| corner | VBN at rest (V) | largest departure (mV) | departure 2 ns after the edge (mV) |
|---|---|---|---|
| typ_3p30V_25C | 1.3714 | -12.89 | -0.064 |
| slow_3p00V_125C | 1.5118 | -12.42 | -0.394 |

The departure is larger than the 4.9 mV that the design review's reading
gives for sixteen paths, whose bench is not known here. In this bench the
three stages of every path switch with the voter. VBN is back within
0.4 mV 2 ns after the edge at both corners.

## 13. om_cmlmaj3_bdd

om_cmlmaj3_bdd is the MCML majority voter built from the binary decision
diagram (BDD) of MAJ, "Current-Mode Digital Circuits", section 3.1.1. The
A pair sits at the bottom. On each A branch a B pair follows, whose decided
edge ends at an output: on the A branch (A = 1) the B device pulls Y_N low,
since two copies are 1, and on the A_N branch the B_N device pulls Y low.
The other B device of each branch leads to an undecided node (u1 after
A = 1 and B = 0, u0 after A = 0 and B = 1), and each undecided node has a
C pair of its own that pulls Y_N low on C and Y low on C_N. The cell has the
pins, loads, tail and input levels of om_cmlmaj3_eds and ten pair devices
against its fourteen.

The fully reduced diagram merges u1 and u0 into one C node with one C pair.
That shared node joins the idle B branch to the active one when a copy's B
lines are both high (a both-low copy at the register), and Y_N leaks into
the tail through it. xschem/om_cmlmaj3_bdd_shared.sch keeps this form as a
schematic case of the BDD benches. It is no cell of the library.

The devices are listed below. The pairs, loads and tail have the sizes of
om_cmlmaj3_eds (section 2), so both voters meet the same stage levels and
the same bias.

| device | model | W/L (um) | role |
|---|---|---|---|
| MPL1, MPL2 | sg13_hv_pmos | 0.55/0.45 | triode loads of Y and Y_N, gates on VSS |
| MNT | sg13_hv_nmos | 4/4 | tail, gate on VBN |
| MA1, MA2 | sg13_hv_nmos | 20/0.45 (ng = 4) | bottom pair on A and A_N |
| MB1, MB2 | sg13_hv_nmos | 20/0.45 (ng = 4) | B pair of the A branch, MB1 to Y_N |
| MB3, MB4 | sg13_hv_nmos | 20/0.45 (ng = 4) | B pair of the A_N branch, MB4 to Y |
| MC1, MC2 | sg13_hv_nmos | 20/0.45 (ng = 4) | C pair of u1 |
| MC3, MC4 | sg13_hv_nmos | 20/0.45 (ng = 4) | C pair of u0 |

### 13.1 Levels

The levels were checked at A = 1, B = 0 and C = 1, where the tail current
takes the three-device path through u1, with bench/op_bdd.sp in the run of
`make cml-report` of 2026-12-21 (build/reports/cml_bdd.md). The columns are
those of section 3.

| corner | level | source (V) | on Vds (V) | off Vgs (V) | off Vth (V) | off margin (V) |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | top (C) | 2.251 | 0.786 | 0.783 | 0.952 | 0.169 |
| typ_3p30V_25C | middle (B) | 2.197 | 0.053 | 0.837 | 0.953 | 0.116 |
| typ_3p30V_25C | bottom (A) | 2.163 | 0.034 | 0.871 | 0.967 | 0.096 |
| slow_3p00V_125C | top (C) | 1.936 | 0.586 | 0.585 | 0.946 | 0.360 |
| slow_3p00V_125C | middle (B) | 1.875 | 0.061 | 0.646 | 0.951 | 0.305 |
| slow_3p00V_125C | bottom (A) | 1.835 | 0.040 | 0.687 | 0.952 | 0.266 |

On the two-device paths the tail node sits one on-device drop higher. The
tail device keeps 1.595 V of saturation margin at tt and 1.146 V at ss,
and the low output stays 0.373 V (tt) and 0.170 V (ss) inside one NMOS
threshold below VDD at 30 uA, as for om_cmlmaj3_eds.

### 13.2 DC figures

bench/dc_bdd.sp is bench/dc_eds.sp with om_cmlmaj3_bdd: the voter is
driven through three om_cmos2cml at the same I_SS and corner on the eight
patterns and on the twelve upsets, and omvote/cml checks the deck as in
section 5. Its figures are those of dc_eds, and each output also gets its
own swing, the least high level less the greatest low level of that output
over the eight patterns (dc_bdd.swing_y_v and dc_bdd.swing_yn_v). The
table below gives the figures over the nominal range from the same run.

| corner | I_SS (uA) | VSR (%) | upset VSR (%) | tail error (%) | swing of Y (V) | swing of Y_N (V) | misses |
|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | 27 | 98.78 | 98.41 | 0.67 | 0.2290 | 0.2290 | 0 |
| typ_3p30V_25C | 30 | 99.60 | 99.07 | 0.61 | 0.2609 | 0.2609 | 0 |
| typ_3p30V_25C | 33 | 100.03 | 99.52 | 0.56 | 0.2921 | 0.2921 | 0 |
| slow_3p00V_125C | 27 | 100.13 | 99.79 | 0.32 | 0.4217 | 0.4217 | 0 |
| slow_3p00V_125C | 30 | 100.17 | 99.96 | 0.27 | 0.4784 | 0.4784 | 0 |
| slow_3p00V_125C | 33 | 100.17 | 100.02 | 0.23 | 0.5377 | 0.5377 | 0 |

The stated swing of each output is its swing at 30 uA, 0.2609 V at tt and
0.4784 V at ss for both Y and Y_N. omvote/cml/figures.py holds them, and a
test requires them to equal the DC run's within 0.2 %.

The shared-node case runs the same deck with om_cmlmaj3_bdd_shared. Its
least upset VSR is printed beside the cell's below and is not judged.

| corner | om_cmlmaj3_bdd, least upset VSR (%) | shared C node, least upset VSR (%) | shared case's least upset |
|---|---|---|---|
| typ_3p30V_25C | 99.07 | 91.95 | ub_lo0 |
| slow_3p00V_125C | 99.96 | 89.46 | ub_lo0 |

The shared node misses 95 % in both B upsets with both lines low, at every
point of the nominal range (91.70 to 92.14 % at tt, 89.08 to 89.83 % at
ss), while its eight patterns stay at 98.7 % or more. The split C nodes cost
two pair devices and keep every upset at 98.41 % or more.

### 13.3 Transient swing and delays

bench/tran_bdd.sp holds six voting paths, each on its own om_cmlbias at
30 uA with 10 fF on each output. In each path one copy toggles at CMOS
levels every 20 ns under one of its two complementary backgrounds (A under
B = 1, C = 0 and under B = 0, C = 1, and so on), so Y follows the toggled
copy in every path. Levels and delays are read on the third and fourth
edges, where the branch that an edge wakes has been idle for exactly 20 ns.
Each delay runs from the differential crossing of the toggled voter input
to the output's pass through the middle of its own settled levels, in a
.control block, because a .meas crossing level can't take another
measure's value. The figures below are from the same run.

| corner | copy and background | Y tpLH (ps) | Y tpHL (ps) | Y_N tpLH (ps) | Y_N tpHL (ps) |
|---|---|---|---|---|---|
| typ_3p30V_25C | A, B=1 C=0 | 660 | 944 | 439 | 471 |
| typ_3p30V_25C | A, B=0 C=1 | 439 | 471 | 660 | 944 |
| typ_3p30V_25C | B, A=1 C=0 | 430 | 823 | 250 | 237 |
| typ_3p30V_25C | B, A=0 C=1 | 250 | 238 | 429 | 821 |
| typ_3p30V_25C | C, A=1 B=0 | 247 | 439 | 254 | 435 |
| typ_3p30V_25C | C, A=0 B=1 | 254 | 435 | 247 | 439 |
| slow_3p00V_125C | A, B=1 C=0 | 961 | 1377 | 645 | 778 |
| slow_3p00V_125C | A, B=0 C=1 | 645 | 778 | 961 | 1376 |
| slow_3p00V_125C | B, A=1 C=0 | 652 | 1119 | 343 | 445 |
| slow_3p00V_125C | B, A=0 C=1 | 343 | 445 | 652 | 1119 |
| slow_3p00V_125C | C, A=1 B=0 | 345 | 682 | 341 | 691 |
| slow_3p00V_125C | C, A=0 B=1 | 341 | 691 | 345 | 682 |

The BDD of MAJ is self-dual. With every line inverted the tree maps onto
itself with Y and Y_N exchanged, so the delays of Y on one background are
those of Y_N on the other. On one background alone Y falls in 944 ps and
Y_N in 471 ps at tt, a difference that belongs to the pattern and not to
the output. The worst delay of each output over both backgrounds, and its
spread, the largest difference between the two backgrounds of one copy,
are given below.

| corner | Y tpLH (ps) | spread | Y tpHL (ps) | spread | Y_N tpLH (ps) | spread | Y_N tpHL (ps) | spread | exchange error (ps) |
|---|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | 660 | 221 | 944 | 586 | 660 | 222 | 944 | 583 | 2.6 |
| slow_3p00V_125C | 961 | 316 | 1377 | 674 | 961 | 316 | 1376 | 674 | 1.4 |

The exchange error is the largest difference between a delay of Y on one
background and the same edge of Y_N on the other. tests/test_cml_bdd.py
runs the bench at tt and requires every such pair within 1 %, and the
delay of Y falling on the background B = 1, C = 0 to be more than 1.5 times
that of Y_N. The settled swings of Y and Y_N are 0.2616 V at tt and
0.4768 V at ss, within 0.34 % of their stated swings. The row swing_bdd
takes the worse of the two outputs, each against its own stated swing.
The maximum toggle rate of om_cmlmaj3_bdd is not measured yet
(signoff/pending).

### 13.4 Swing against a hand product

The swing at the pattern with the least swing was compared with I_on
times the load's large-signal resistance at I_on, with bench/load_eds.sp
as in section 7 (the loads are the same). The figures are from the same
run.

| corner | case | I_on (uA) | R_D (kOhm) | I_on x R_D (V) | DC swing (V) | difference (%) |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | p2 | 29.88 | 8.81 | 0.2634 | 0.2609 | -0.92 |
| slow_3p00V_125C | p2 | 30.05 | 15.92 | 0.4786 | 0.4784 | -0.04 |

A test holds the typical corner within 5 %.

### 13.5 Sign-off

om_cmlmaj3_bdd is listed in signoff/omvote.toml as a block with its
GDS, xschem netlist, LEF abstract, Verilog model and the benches dc_bdd
and tran_bdd, and with the input levels and fixture of om_cmlmaj3_eds.
The run of `signoff run signoff/omvote_cml.toml` of 2026-12-21 passed
drc, lvs (13 devices and 11 ports), pex, lef, original and rebuilt for the
cell, and logic at both corners (96 steps on each output). Its rows on the
extracted netlist are given below from the same run.

| row | typ_3p30V_25C | slow_3p00V_125C | bound |
|---|---|---|---|
| vsr_bdd | 99.602 % | 100.17 % | 95 % or more |
| swing_bdd | 0.275 % | 0.392 % | 5 % or less |
| upset_bdd (own) | 99.069 % | 99.96 % | 95 % or more |
| tail_bdd (own) | 0.615 % | 0.270 % | 5 % or less |

The fault bdd_outputs_exchanged (tests/faults/bdd_outputs_exchanged.patch)
exchanges Y and Y_N of the cell in the schematic and in the layout
generator of a copy, so that the two views still agree. Logic fails on
the copy at tt, where all 96 steps of Y differ from the model, the first
with Y at 3.035 V where the model gives 1.

### 13.6 Extracted against schematic

The run of `make cml-report` of 2026-12-21 (build/reports/cml_bdd.md)
also runs bench/dc_bdd.sp and bench/tran_bdd.sp on the extracted netlists
of `signoff extract` at 30 uA, with every cell of the path extracted. The
table below sets them against the xschem netlists. The tail current is
the supply current of the case farthest off the set I_SS, the swings of Y
and Y_N are the settled transient ones at 10 fF, and each delay is the
worst over the three copies and both backgrounds.

| corner | netlist | VSR (%) | upset VSR (%) | tail current (uA) | swing of Y (V) | swing of Y_N (V) | Y tpLH (ps) | Y tpHL (ps) | Y_N tpLH (ps) | Y_N tpHL (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_3p30V_25C | schematic | 99.602 | 99.069 | 30.184 | 0.2616 | 0.2616 | 660 | 944 | 660 | 944 |
| typ_3p30V_25C | extracted | 99.602 | 99.069 | 30.184 | 0.2616 | 0.2616 | 783 | 1052 | 794 | 1045 |
| slow_3p00V_125C | schematic | 100.175 | 99.960 | 30.081 | 0.4768 | 0.4768 | 961 | 1377 | 961 | 1376 |
| slow_3p00V_125C | extracted | 100.175 | 99.960 | 30.081 | 0.4766 | 0.4765 | 1161 | 1544 | 1182 | 1535 |

The DC figures agree to the printed digits, as for om_cmlmaj3_eds, and the
DC swing of each output stays 0.2609 V at tt and 0.4784 V at ss. The
wiring adds about 16.6 fF to each output (section 8) beside the 10 fF
load, so the worst delays grow by 11 to 23 %. The two outputs stay within
2 % of each other on each edge, at 783 and 794 ps rising and 1052 and
1045 ps falling at tt.
