# omvote characterisation

## 1. Method

The characteriser (`make lib`, which runs `python -m omvote.char`) simulates
the netlists that `signoff extract` writes (build/extracted/CELL.spice) in
ngspice at each corner of the locked limits, typ_3p30V_25C (tt, 3.3 V,
25 C) and slow_3p00V_125C (ss, 3.0 V, 125 C). Every run loads the kit's
.spiceinit and the section of cornerMOShv.lib that the corner's process
names, runs on one thread in batch mode, measures with .meas and writes no
rawfile. It writes lib/omvote_row_CORNER.lib with liberty-parser, and `make
verilog` writes the Verilog models from the typical library.

The delay, transition and energy tables have 5 x 5 points, listed below.
Delays are taken at 50 % of the supply and transitions from 20 to 80 %. The
driver is a straight ramp from rail to rail whose 20 to 80 % time is the
table's input slew, so the ramp lasts the slew divided by 0.6.

| index | values |
|---|---|
| input slew, 20 to 80 % (ns) | 0.05, 0.1, 0.2, 0.4, 0.8 |
| output load (pF) | 0.002, 0.005, 0.01, 0.02, 0.05 |

One deck holds every arc, side state and load of a cell at one input slew,
each instance with its own supply, driver and load. The input rises 1 ns
into the run and falls after its ramp and 3 ns more, so every instance gives
both output edges. A delay or transition whose output crossing falls outside
the window of its edge is refused, and a measure that never crosses makes
the run fail. A sixth deck holds the cell in every input state and reads the
supply current, which gives the leakage power of each state.

The other figures are defined as follows.

- An arc of a pin with several side states takes, at each table point, the
  delay of the slowest side state and the longest transition of all the side
  states. The Liberty writes such arcs without a `when` condition.
- Internal energy is the charge drawn from the cell's supply in the window
  of an edge, times the supply, less the leakage over the window, and less
  C_L x VDD^2 where the edge is a rising output. It is the mean over the
  side states.
- Pin capacitance is the charge drawn from the input's driver over the
  swing, at the middle point of the grid (0.2 ns, 0.01 pF), as the mean over
  the side states.

## 2. Flip-flop

om_dfrbp_1 is characterised on the same grid by decks of its own
(omvote/char/flop.py). Each timing deck holds one input slew and every load,
each instance loading Q and Q_N alike, and runs the cell through a release
of RESET_B, three rising clock edges (storing 1, 0 and 1) and a fall of
RESET_B. It gives the CLK to Q and Q_N tables (rising_edge), the RESET_B to
Q and Q_N tables (clear), the energy of each event and the capacitance of
D, CLK and RESET_B. The clear arcs are taken at the slower of CLK low and
CLK high while RESET_B falls. The energy of an event is the supply charge
over its window times the supply, less C_L x VDD^2 for the output that
rises. No leakage is taken off, because the supply current at the end of a
window still carries the slow discharge of floating stack nodes, while the
leakage of a held state is below a thousandth of an event's energy.

Leakage is read from a DC solution of each of the twelve held states (D,
CLK and RESET_B at each level, with Q at 0 or 1 where RESET_B is high), in
which each latch starts at its stored level and Q is checked. A transient
leaves the floating nodes of the series stacks beyond the rails for more
than 300 ns.

The constraints have 3 x 3 tables (0.05, 0.2 and 0.8 ns of constrained by
related slew), and the pulse widths 3 points of the related slew. Each is
found by bisection over -0.5 to 1.5 ns (pulse widths 0.05 to 2.5 ns) in
exactly 8 steps, a deck a step holding all 63 searches of a corner with
0.01 pF on Q and Q_N. A step passes where Q reaches its new level no later
than 1.10 times the table delay at the same clock slew and load and ends
within 10 % of its rail (removal: where Q stays within 10 % of VSS). The
search keeps the last passing value, and fails unless it has seen both a
pass and a fail, since otherwise the boundary may lie outside its range.
Pulses narrower than one ramp are drawn as the two ramps meeting, short of
the rail.

## 3. Runs

A combinational cell takes six ngspice runs at each corner, one for each
input slew and one for the leakage states. The flip-flop takes fourteen,
five timing decks, the leakage deck and the eight search steps, and its
searches start once its timing decks of that corner are done. The table
below is build/reports/char.md of `make test` on 8 workers on 2026-12-19,
on the commit that adds the routed block. The ngspice time is the sum of
the cell's own runs.

| cell | corner | ngspice runs | ngspice time (s) |
|---|---|---|---|
| om_inv_1 | typ_3p30V_25C | 6 | 2.5 |
| om_maj3_1 | typ_3p30V_25C | 6 | 135.8 |
| om_dfrbp_1 | typ_3p30V_25C | 14 | 1076.4 |
| om_inv_1 | slow_3p00V_125C | 6 | 1.9 |
| om_maj3_1 | slow_3p00V_125C | 6 | 138.0 |
| om_dfrbp_1 | slow_3p00V_125C | 14 | 1058.6 |

The 52 runs took 949.8 s of wall time, of which the eight search steps of
each corner, run one after another beside those of the other corner, take
about 12 minutes. The voter's decks hold 30 instances each (3 pins, 2 side
states, 5 loads), the inverter's 5, the flip-flop's timing decks 10 and its
search decks 63. The figures of the 2-core CI run are in doc/budget.md.

## 4. Reference inverter

The delay of om_inv_1 at an input slew of 0.2 ns and a load of 0.01 pF is
given below, read from the Liberty files that `make lib` wrote at commit
3fdac45. The flip-flop's arcs did not change them.

| corner | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) |
|---|---|---|---|---|
| typ_3p30V_25C | 114.3 | 126.5 | 98.1 | 105.7 |
| slow_3p00V_125C | 148.7 | 168.2 | 127.3 | 133.8 |

In the CI run of commit 3fdac45 signoff's liberty, arcs and logic checks
passed for om_inv_1 and om_maj3_1 at both corners (57 arc items), where each simulated table
point agreed with the Liberty within 5 % or 2 ps. tests/test_char.py
compares the point at 0.05 ns and 0.05 pF with a deck of its own
(tests/cases/inv_one_point.sp), which shares no code with the characteriser,
within 2 % for each edge. There the rising output takes 231.2 ps and the
falling one 303.2 ps at the typical corner, so an exchange of the two edges
fails the test.
