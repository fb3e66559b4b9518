# om_dfrbp_1 D flip-flop with asynchronous reset

## 1. Function

om_dfrbp_1 is the static master-slave flip-flop of the row, on
sg13_hv_nmos and sg13_hv_pmos at 3.3 V. Q takes D at the rising edge of
CLK, and RESET_B low clears Q to 0 and sets Q_N to 1 whatever CLK does.

The pins are listed below.

| pin | direction | function |
|---|---|---|
| D | input | data, sampled at the rising edge of CLK |
| CLK | input | clock |
| RESET_B | input | asynchronous clear, active low, acting on both latches |
| Q | output | stored value |
| Q_N | output | inverse of the stored value |
| VDD, VSS | supply | Metal1 rails at the top and bottom edges |

## 2. Topology

CLK drives one inverter, which makes cn, and a second inverter makes cp from
cn, so the clock pin sees one gate pair and both internal phases have edges
of their own. D drives an input inverter, so D sits on a gate and the
flip-flop holds no storage node on an input.

The master latch is transparent while CLK is low. A clocked inverter (T1)
drives m1 from the inverted D, a NAND of m1 and RESET_B drives m2, and a
second clocked inverter (T2) feeds m2 back onto m1 while CLK is high. The
slave latch is transparent while CLK is high. A clocked inverter (T3) drives
s1 from m2, a NAND of s1 and RESET_B drives s2, and T4 feeds s2 back onto s1
while CLK is low. Q is driven from s2 and Q_N from s1, each by an inverter
of its own, so no storage node reaches an output pin.

The topology was chosen for the following reasons.

- Clocked inverters in the feedback paths are off while their latch is
  transparent, so no device fights the input stage, and the latches need
  no ratioed keeper.
- Each NAND stands in the forward path of its latch, so RESET_B low forces
  m2 and s2 to 1 at any clock phase. With m2 at 1, T3 or T4 holds s1 at 0,
  so Q = 0 and Q_N = 1 during reset.
- The input inverter makes the number of inversions from D to s2 odd, so
  that the forced 1 at s2 reads as Q = 0.

A transient run of the schematic netlist at the typical corner (clock period
10 ns, D and RESET_B changed between edges) gave the expected Q after every
edge and during and after reset. It was a single check while designing and is
not kept as a bench. signoff's logic check runs the extracted cell through
its own sequence at each corner (96 steps against the Verilog model before
the cell had a Liberty group, 55 steps against each of Verilog and Liberty
since).

## 3. Devices

Every device is one finger of the same size as a device of om_inv_1,
nmosHV 0.60/0.45 um or pmosHV 2.04/0.45 um, so om_inv_1 is the reference for
all of them. The series-stack rule of "Lab 4: experiments with a NAND2,
static and dynamic logic" (section 2.2) was not applied inside the
flip-flop. The series pairs of the clocked inverters and the NAND pull-downs
drive only inner nodes, at half the strength of om_inv_1, and the two output
inverters drive the pins with the strength of om_inv_1. Doubling the stacked
devices would need a second finger for each of them and widen the cell. The table below lists every device of the schematic, and
tests/test_dfrbp.py compares it with the xschem netlist.

| device | model | gate | drain | source | W (um) | L (um) | stage |
|---|---|---|---|---|---|---|---|
| MN1 | sg13_hv_nmos | CLK | cn | VSS | 0.60 | 0.45 | clock inverter (cn) |
| MP1 | sg13_hv_pmos | CLK | cn | VDD | 2.04 | 0.45 | clock inverter (cn) |
| MN2 | sg13_hv_nmos | cn | cp | VSS | 0.60 | 0.45 | clock inverter (cp) |
| MP2 | sg13_hv_pmos | cn | cp | VDD | 2.04 | 0.45 | clock inverter (cp) |
| MN3 | sg13_hv_nmos | D | Dn | VSS | 0.60 | 0.45 | D input inverter |
| MP3 | sg13_hv_pmos | D | Dn | VDD | 2.04 | 0.45 | D input inverter |
| MN4 | sg13_hv_nmos | cn | m1 | y1 | 0.60 | 0.45 | T1, master input |
| MP4 | sg13_hv_pmos | Dn | x1 | VDD | 2.04 | 0.45 | T1, master input |
| MN5 | sg13_hv_nmos | Dn | y1 | VSS | 0.60 | 0.45 | T1, master input |
| MP5 | sg13_hv_pmos | cp | m1 | x1 | 2.04 | 0.45 | T1, master input |
| MN6 | sg13_hv_nmos | RESET_B | m2 | z1 | 0.60 | 0.45 | master NAND |
| MP6 | sg13_hv_pmos | m1 | m2 | VDD | 2.04 | 0.45 | master NAND |
| MN7 | sg13_hv_nmos | m1 | z1 | VSS | 0.60 | 0.45 | master NAND |
| MP7 | sg13_hv_pmos | RESET_B | m2 | VDD | 2.04 | 0.45 | master NAND |
| MN8 | sg13_hv_nmos | cp | m1 | y2 | 0.60 | 0.45 | T2, master feedback |
| MP8 | sg13_hv_pmos | m2 | x2 | VDD | 2.04 | 0.45 | T2, master feedback |
| MN9 | sg13_hv_nmos | m2 | y2 | VSS | 0.60 | 0.45 | T2, master feedback |
| MP9 | sg13_hv_pmos | cn | m1 | x2 | 2.04 | 0.45 | T2, master feedback |
| MN10 | sg13_hv_nmos | cp | s1 | y3 | 0.60 | 0.45 | T3, slave input |
| MP10 | sg13_hv_pmos | m2 | x3 | VDD | 2.04 | 0.45 | T3, slave input |
| MN11 | sg13_hv_nmos | m2 | y3 | VSS | 0.60 | 0.45 | T3, slave input |
| MP11 | sg13_hv_pmos | cn | s1 | x3 | 2.04 | 0.45 | T3, slave input |
| MN12 | sg13_hv_nmos | cn | s1 | y4 | 0.60 | 0.45 | T4, slave feedback |
| MP12 | sg13_hv_pmos | s2 | x4 | VDD | 2.04 | 0.45 | T4, slave feedback |
| MN13 | sg13_hv_nmos | s2 | y4 | VSS | 0.60 | 0.45 | T4, slave feedback |
| MP13 | sg13_hv_pmos | cp | s1 | x4 | 2.04 | 0.45 | T4, slave feedback |
| MN14 | sg13_hv_nmos | RESET_B | s2 | z2 | 0.60 | 0.45 | slave NAND |
| MP14 | sg13_hv_pmos | s1 | s2 | VDD | 2.04 | 0.45 | slave NAND |
| MN15 | sg13_hv_nmos | s1 | z2 | VSS | 0.60 | 0.45 | slave NAND |
| MP15 | sg13_hv_pmos | RESET_B | s2 | VDD | 2.04 | 0.45 | slave NAND |
| MN16 | sg13_hv_nmos | s2 | Q | VSS | 0.60 | 0.45 | Q output inverter |
| MP16 | sg13_hv_pmos | s2 | Q | VDD | 2.04 | 0.45 | Q output inverter |
| MN17 | sg13_hv_nmos | s1 | Q_N | VSS | 0.60 | 0.45 | Q_N output inverter |
| MP17 | sg13_hv_pmos | s1 | Q_N | VDD | 2.04 | 0.45 | Q_N output inverter |

## 4. Layout and row height

The cell is 34 sites wide (16.32 um) on the 11-track row, so its area is
75.398 um2. signoff reported om_dfrbp_1.area_um2 = 75.398 in the `make
test` run of 2026-12-19 on the commit that adds this page, where drc,
abutment, lvs (34 devices and 7 ports), pex (22.75 fF of wiring), lef,
original and logic passed for the cell at both corners. The area is set
beside two references below. The kit's figure is its LEF size; the
retarget's is the figure that the specification gives and was not measured
here.

| cell | supply | row | area (um2) | ratio to om_dfrbp_1 |
|---|---|---|---|---|
| om_dfrbp_1 | 3.3 V, thick oxide | 11 tracks of 0.42 um | 75.398 | 1.00 |
| sg13g2_dfrbp_1 of the kit | 1.2 V, thin oxide | 9 tracks (3.78 um) | 52.62 | 0.70 |
| sg13g2_hv_dfrbp_1 of the public 3.3 V retarget | 3.3 V, thick oxide | 17 tracks | 157.65 | 2.09 |

The row height verdict is that the 11-track row holds the flip-flop, and
the template was not changed. Both strips are single Activ rows of
one-finger devices in four pieces (clock buffers, master latch with the
input inverter, slave latch, output inverters), with 17 gate columns that
run straight from NMOS to PMOS. The four enable columns of the clocked
inverters are split in the gap, so that the PMOS half and the NMOS half take
opposite clock phases.

The wiring uses the following resources.

- The NMOS contacts sit at the bottom of the strip for VSS and at the top
  for every other net. The PMOS contacts sit at the top for VDD and at the
  bottom for every other net. No strap therefore crosses the middle of the
  PMOS gates, which carries three Metal1 tracks along the cell. The lowest
  carries cp, the middle one cn and then s2, and the top one m2 and then s1.
- The gap between the strips holds the contacts on GatPoly in three rows
  (y = 1.26, 1.68 and 2.10 um), the drains that join NMOS to PMOS, and short
  jogs to the next gate.
- Metal2 carries RESET_B in one line along the top of the cell (y = 3.89
  to 4.09 um, below the Metal2 pads of the vias that a power strap drops
  onto the VDD rail), with a drop to each of its two gate contacts, and nine
  short stubs that join a track to a gate contact or a drain past a lower
  track.
  lef/om_dfrbp_1.lef lists all Metal2 as OBS. Every pin is Metal1 in the
  gap and crosses a Metal2 and a Metal1 track.

Adding om_dfrbp_1 to the abutment check exposed a fault of om_tap. The
other cells' pSD bands end 0.40 um inside a tap, and two taps a few sites
apart in abutting rows left a pSD notch of 0.16 um at the shared rail
(pSD.b). om_tap now draws a pSD band above its NWell tie, 0.03 um clear of
it (pSD.d1), so that the band runs on across every tap.

## 5. Fault

The fault dfrbp_d_reset_swapped of signoff/omvote.toml applies
tests/faults/dfrbp_d_reset_swapped.patch, which exchanges D and RESET_B in
the schematic and the layout generator of om_dfrbp_1 only. Its build remakes
the netlist and the GDS of the cell, and its Verilog model, Liberty and LEF
stay as the reference. In the run above signoff's faults check found it
caught by logic, where 7 of 96 steps of Q differ at the typical corner. Since
the flip-flop has its Liberty group, the check finds it caught against the
Liberty function, where 13 of 55 steps of Q differ.

## 6. Timing

The flip-flop is characterised at both corners with the other row cells
(doc/char.md). The table below gives its main figures at a slew of 0.2 ns on
every input and a load of 0.01 pF on Q and on Q_N. They are the middle
points of the Liberty tables that `make lib` wrote on 2026-12-20 on the
commit that runs each constraint search in decks of its own
(lib/omvote_row_CORNER.lib). The searches of that commit moved some
constraints by one or two bisection steps against the run of 2026-12-19
(doc/char.md, section 3). RESET_B low drives Q to 0 through a clear arc and
Q_N to 1 through a preset arc.

| figure (ps) | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| CLK to Q, Q rising | 615.5 | 905.7 |
| CLK to Q, Q falling | 695.9 | 1022.8 |
| RESET_B falling to Q falling (clear) | 221.8 | 305.3 |
| RESET_B falling to Q_N rising (preset) | 435.0 | 635.2 |
| setup of D, D rising | 132.8 | 210.9 |
| setup of D, D falling | 148.4 | 218.8 |
| hold of D, D rising | 23.4 | 23.4 |
| hold of D, D falling | -125.0 | -195.3 |
| recovery of RESET_B | -46.9 | -70.3 |
| removal of RESET_B | 242.2 | 351.6 |
| minimum width, CLK high | 365.8 | 509.4 |
| minimum width, CLK low | 337.1 | 499.8 |
| minimum width, RESET_B low | 212.7 | 279.7 |

A constraint is the least value at which Q still reaches its new level no
later than 1.10 times the CLK to Q delay of the Liberty table at the same
clock slew and load (for RESET_B low, the RESET_B to Q delay), and ends
within 10 % of its rail. Removal is the least value at which Q stays within
10 % of VSS. A negative hold means that D may change that long before the
clock edge, and a negative recovery means that RESET_B may rise that long
after it. In `signoff run signoff/omvote_row.toml`
on the same commit, signoff's arcs check found the cell working at each
constraint and disturbed 30 % short of it, and the delays (the RESET_B to
Q_N preset arc among them), slews, energy, pin capacitances and leakage of
the flip-flop within its bounds at both corners.

The CLK to Q delay is about five times that of om_inv_1 at the same load.
The clock passes two inverters and a clocked inverter of half strength
before the slave NAND and the output inverter switch.
