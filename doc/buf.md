# om_buf_2, om_tiehi and om_tielo

## 1. Function

om_buf_2 is the buffer of the row, two inverter stages on sg13_hv_nmos and
sg13_hv_pmos at 3.3 V with X = A. It is the cell that the OpenROAD flow
uses for port buffering, repair_design, clock tree synthesis and timing
repair. om_tiehi and om_tielo give a constant 1 and a constant 0 through a
device, so that no gate of the block is tied to a rail. The pins are
listed below, named as the kit names them.

| cell | pin | direction | function |
|---|---|---|---|
| om_buf_2 | A | input | buffer input |
| om_buf_2 | X | output | A |
| om_tiehi | L_HI | output | 1 |
| om_tielo | L_LO | output | 0 |
| all | VDD | supply | 3.3 V rail, Metal1 at the top edge |
| all | VSS | ground | Metal1 rail at the bottom edge |

## 2. Buffer sizing

The output stage has twice om_inv_1's widths, nmosHV 1.20 um and pmosHV
4.08 um at L = 0.45 um, each as two fingers. The first stage keeps
om_inv_1's P to N ratio of 3.4 and was sized for the least delay of the
path from an om_inv_1 driver through the buffer into the Liberty's middle
load of 10 fF, with the Liberty's middle input slew of 200 ps at the
driver. This path counts the load that the first stage puts on its driver
as well as the drive it gives the output stage.

A hand estimate by logical effort comes first. The om_inv_1 tables of the
typical Liberty at 50 ps input slew give a delay slope of 4.09 ps/fF rising
and 5.49 ps/fF falling (4.79 ps/fF mean) and an intercept of 30.9 ps at no
load, and its input capacitance is 4.92 fF. One unit of fanout therefore
costs 23.6 ps. With the first stage x times om_inv_1, the driver sees a
fanout of x, the first stage sees 2/x and the output stage sees
10 fF / (2 x 4.92 fF), so the path delay is 23.6 (x + 2/x) + 24.0 + 3 x 30.9
ps, least at x = 1.41. The table below sets this estimate beside the bench
bench/buf_size.sp, which simulates the same path at both corners on
om_inv_1's xschem netlist. Its figures are those of `make buf-size`
(build/reports/buf_size.md) in the run of 2026-12-20.

| first stage NMOS / PMOS (um) | x | hand estimate (ps) | typ_3p30V_25C mean (ps) | slow_3p00V_125C mean (ps) |
|---|---|---|---|---|
| 0.60 / 2.04 | 1.00 | 187.3 | 239.6 | 335.6 |
| 0.65 / 2.21 (drawn) | 1.08 | 185.6 | 239.5 | 334.3 |
| 0.70 / 2.38 | 1.17 | 184.5 | 239.6 | 333.5 |
| 0.75 / 2.55 | 1.25 | 183.7 | 239.9 | 333.1 |
| 0.80 / 2.72 | 1.33 | 183.3 | 240.5 | 333.1 |
| 0.90 / 3.06 | 1.50 | 183.3 | 242.2 | 334.2 |
| 1.00 / 3.40 | 1.67 | 184.1 | 244.4 | 336.3 |
| 1.20 / 4.08 | 2.00 | 187.3 | 250.1 | 342.6 |

Both curves are flat near their least. The estimate lies about 55 ps under
the bench, because it leaves out the 200 ps input ramp and the slower edges
that follow it. The bench puts the least at a smaller first stage than the
estimate does, at 1.08 at typ_3p30V_25C and 1.25 at slow_3p00V_125C. The
first stage is drawn at the typical least, nmosHV 0.65 um and pmosHV
2.21 um in two fingers each, and the slow corner's least is 1.2 ps (0.4 %)
faster. `make buf-size` fails if the drawn first stage is not the least of
the bench at typ_3p30V_25C.

The candidates are ranked by the mean of the fall and rise delays. The
drawn stage leads at typ_3p30V_25C by 0.06 ps, 239.51 ps against 239.57 ps
for 0.70 / 2.38 and 239.63 ps for 0.60 / 2.04, which is well under the
deck's time step of 1 ps. A second run of the deck at a time step of
0.1 ps with reltol 1e-5 gave every mean within 0.01 ps of the first at
both corners and the same least (run of 2026-12-20). The order is
therefore the simulator's own and not an artefact of the step, but a gap
of 0.06 ps has no weight in a real cell (design review, T3).
tests/test_bufsize.py repeats the two runs at typ_3p30V_25C. Two means
that are equal to the printed digit are refused as a tie. The bench reads
the widths of each chain from its instance lines and refuses a chain whose
first stage is not the size its name gives, at om_inv_1's P to N ratio, or
whose output stage is not the drawn one. A first stage of two fingers was taken over one
of om_inv_1's size because both stages then share their drains, which
gives the smallest output node.

## 3. Tie cells

om_tiehi holds an inner net n1 low with a diode-connected sg13_hv_nmos
(gate and drain on n1, source on VSS), and an sg13_hv_pmos with its gate on
n1 drives L_HI from VDD. om_tielo is its mirror image. A diode-connected
sg13_hv_pmos holds n1 high, and an sg13_hv_nmos with its gate on n1 pulls
L_LO to VSS. The devices have om_inv_1's sizes (0.60 um and 2.04 um at
L = 0.45 um). No gate is connected to a rail, so a discharge on the rail
reaches no gate oxide directly and an output shorted by mistake is limited
by a device.

Every device terminal of a tie cell sits at its bulk potential in both
cells, so the device models give no leakage. ngspice returns a supply
current of about 1e-17 A of either sign, four decades under om_inv_1's.
The characteriser takes a current under 1 fA as no leakage, so both tie
cells carry a cell_leakage_power of 0 in each Liberty file.

## 4. Layout

All three cells are drawn on the 11-track row of doc/template.md by
layout/om_buf_2.py, layout/om_tiehi.py and layout/om_tielo.py. The cell
sizes are given below.

| cell | sites | width (um) | height (um) | area (um2) |
|---|---|---|---|---|
| om_buf_2 | 9 | 4.32 | 4.62 | 19.958 |
| om_tiehi | 3 | 1.44 | 4.62 | 6.653 |
| om_tielo | 3 | 1.44 | 4.62 | 6.653 |

om_buf_2 has one NMOS and one PMOS strip of four gate columns (A, A, xn,
xn) with the diffusions VSS, xn, VSS, X, VSS (VDD in PMOS), so the two
fingers of each stage share their drain. Each strip is drawn at the first
stage's finger width and steps up to the output stage's width inside the
shared middle source, 0.11 um from the first-stage gate (Gat.d asks
0.07 um) and 0.27 um from the output gate (Act.c asks 0.23 um). The two A
columns and the two xn columns are each joined by a GatPoly bar with its
contact between the strips. Pin A holds the track crossing (0.96, 1.68)
and pin X the crossing (3.36, 1.68).

The tie cells keep om_inv_1's device positions. One GatPoly column carries
n1 to both gates, and its contact is joined in Metal1 to the drain of the
diode device. In om_tiehi the contact sits just above the NMOS Activ, and
in om_tielo just below the PMOS Activ, because the L_LO tab over the NMOS
gate leaves no room lower down. n1 is not a pin and is covered by OBS in
the LEF. L_HI holds the crossing (0.96, 2.52) and L_LO the crossing
(0.96, 0.84).

## 5. Characterisation

The figures below are those of the committed Liberty files, written by
`make lib` from the extracted netlists in the run of 2026-12-20. Delays and
transitions are at 200 ps input slew and 10 fF, and om_inv_1 is given for
comparison.

| figure | om_buf_2 typ | om_buf_2 slow | om_inv_1 typ | om_inv_1 slow |
|---|---|---|---|---|
| input capacitance (fF) | 6.14 | 5.93 | 4.92 | 4.72 |
| rise delay (ps) | 162.1 | 219.2 | 114.3 | 148.7 |
| fall delay (ps) | 170.7 | 230.2 | 126.5 | 168.2 |
| rise delay at 50 fF (ps) | 247.4 | 350.9 | 281.1 | 398.9 |
| fall delay at 50 fF (ps) | 280.8 | 389.5 | 341.5 | 474.0 |
| rise transition (ps) | 50.3 | 72.5 | 98.1 | 127.3 |
| fall transition (ps) | 53.0 | 75.3 | 105.7 | 133.8 |
| leakage (pW) | 1.55 | 201.4 | 0.48 | 63.2 |

The buffer is slower than the inverter at 10 fF and faster at 50 fF, and
its output edges are half as long, which is what the clock
tree and the repairs ask of it. tests/test_bufsize.py compares the bench's
path delay of the drawn first stage with the sum of the om_inv_1 and
om_buf_2 arcs of the typical Liberty, edge by edge within 10 %. The bench
lies 2.9 % above the Liberty on the falling edge and 6.1 % above on the
rising edge in the run of 2026-12-20. The two differ in more than one way
(the bench has a schematic driver and no wiring, the Liberty's arcs are
extracted and joined at an interpolated slew), and no one cause was
isolated.

This comparison catches a factor of 2 in either figure, a lost stage and
a load or slew taken at the wrong index of a table. It can't catch two
exchanged edges with any margin. With the bench's edges exchanged, the
falling edge lies 0.7 % under the Liberty and the rising edge 10.0 % over
it, so the exchange fails by under 0.1 %. The two edges of the bench lie
only 4 % apart. Nor can it catch a first stage of another candidate's
size, since the candidates lie within 1 % of each other. Those faults are
held by other tests. The ranking test uses candidates whose two edges
order them differently, and the deck's widths are read and checked as
described in section 2.

## 6. Area beside other libraries

The areas are set beside the kit's 1.2 V cells and the public 3.3 V
retarget of the kit's cells (the sg13g2_stdcell_hv library of
ChipDesign-BV, 17 tracks of 0.42 um). Both references are LEF sizes and
were not measured here.

| cell | omvote (um2) | kit 1.2 V (um2) | ratio | 3.3 V retarget (um2) | ratio |
|---|---|---|---|---|---|
| om_buf_2 | 19.958 | 9.072 (sg13g2_buf_2, 2.40 x 3.78) | 2.20 | 23.990 (sg13g2_hv_buf_2, 3.36 x 7.14) | 0.83 |
| om_tiehi | 6.653 | 7.258 (sg13g2_tiehi, 1.92 x 3.78) | 0.92 | 13.709 (sg13g2_hv_tiehi, 1.92 x 7.14) | 0.49 |
| om_tielo | 6.653 | 7.258 (sg13g2_tielo, 1.92 x 3.78) | 0.92 | 13.709 (sg13g2_hv_tielo, 1.92 x 7.14) | 0.49 |

The kit's tie cells hold four devices each, and the tie cells here hold
two, so they are smaller than the kit's own despite the thick oxide.
