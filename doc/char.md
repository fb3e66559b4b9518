# omvote characterisation

## 1. Method

The characteriser (`make lib`, which runs `python -m omvote.char`) simulates
the netlists that `signoff extract` writes (build/extracted/CELL.spice) in
ngspice at each corner of the locked limits, typ_3p30V_25C (tt, 3.3 V,
25 C) and slow_3p00V_125C (ss, 3.0 V, 125 C). Every run loads the kit's
.spiceinit and the section of cornerMOShv.lib that the corner's process
names, runs on one thread in batch mode, measures with .meas and writes no
rawfile. It writes lib/omvote_CORNER.lib with liberty-parser, and `make
verilog` writes the Verilog models from the typical library. The same file
holds the current-mode blocks with their LEF area and pin directions, and
the input capacitance of the CMOS inputs A and A_N of om_cmos2cml, which
the flip-flop copies drive. That capacitance is the charge of each input
over a rail-to-rail ramp of 0.2 ns with the other input low and VBN from
om_cmlbias at 30 uA, on the extracted netlists (omvote/char/blockpins.py,
one ngspice run a corner). tests/test_blockpins.py compares it at the
typical corner with a second simulation that shares charge through a
100 fF series capacitor.

The delay, transition and energy tables have 5 x 5 points, listed below.
Delays are taken at 50 % of the supply and transitions from 20 to 80 %. The
driver is a straight ramp from rail to rail whose 20 to 80 % time is the
table's input slew, so the ramp lasts the slew divided by 0.6.

| index | values |
|---|---|
| input slew, 20 to 80 % (ns) | 0.05, 0.1, 0.2, 0.4, 0.8 |
| output load (pF) | 0.002, 0.005, 0.01, 0.02, 0.05 |

One deck holds every arc and side state of a cell at one input slew and one
load, each instance with its own supply and driver. The input rises 1 ns
into the run and falls after its ramp and 3 ns more, so every instance gives
both output edges. A delay or transition whose output crossing falls outside
the window of its edge is refused, and a measure that never crosses makes
the run fail. One more deck holds the cell in every input state and reads the
supply current, which gives the leakage power of each state. The tie cells
om_tiehi and om_tielo have no input and no arc, so this deck is their only
run, and their Liberty output pins carry the functions "1" and "0". A
supply current under 1 fA is taken as no leakage, and a larger one that
flows into the supply is refused (doc/buf.md, section 3).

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
(omvote/char/flop.py). Each timing deck holds one input slew and one load,
on Q and Q_N alike, in two instances that hold CLK low and high while
RESET_B falls. It runs the cell through a release of RESET_B, three rising
clock edges (storing 1, 0 and 1) and a fall of RESET_B. It gives the CLK to
Q and Q_N tables (rising_edge), the RESET_B to Q table (clear, Q falls), the
RESET_B to Q_N table (preset, Q_N rises), the energy of each event and the
capacitance of D, CLK and RESET_B. A clear arc drives its output to 0 and a
preset arc to 1, so the Liberty writer refuses a clear arc with a rise table
or a preset arc with a fall table, which STA would drop. The reset arcs are
taken at the slower of CLK low and CLK high while RESET_B falls. The energy
of an event is the supply charge over its window times the supply, less
C_L x VDD^2 for the output that rises. No leakage is taken off, because the
supply current at the end of a window still carries the slow discharge of
floating stack nodes, while the leakage of a held state is below a
thousandth of an event's energy.

Leakage is read from a DC solution of each of the twelve held states (D,
CLK and RESET_B at each level, with Q at 0 or 1 where RESET_B is high), in
which each latch starts at its stored level and Q is checked. A transient
leaves the floating nodes of the series stacks beyond the rails for more
than 300 ns.

The constraints have 3 x 3 tables (0.05, 0.2 and 0.8 ns of constrained by
related slew), and the pulse widths 3 points of the related slew. Each is
found by bisection over -0.5 to 1.5 ns (pulse widths 0.05 to 2.5 ns) in
exactly 8 steps, with 0.01 pF on Q and Q_N. A step passes where Q reaches
its new level no later than 1.10 times the table delay at the same clock
slew and load and ends within 10 % of its rail (removal: where Q stays
within 10 % of VSS). The search keeps the last passing value, and fails
unless it has seen both a pass and a fail, since otherwise the boundary may
lie outside its range. Pulses narrower than one ramp are drawn as the two
ramps meeting, short of the rail.

Every search runs on its own. A step is a deck of one instance, and the
eight steps of a search run one after another in one worker, while the
other workers run the other searches and decks. A deck of many searches
steps at the edges of all of them, so its ngspice time grows faster than
its instance count, and the same holds more weakly for the timing decks.
The searches of a corner start once its timing decks are done.

OpenSTA must build every arc that the Liberty writes. `make lib-arcs` (python
-m omvote.char.sta) reads each Liberty file with OpenSTA, lists the arcs of
every cell with `report_lib_cell`, and fails where the two lists differ in
either direction, or where OpenSTA prints a warning or a line that the
check cannot read. tests/test_sta.py runs it on both committed files, and on
the typical Liberty of commit 7ece9ac (tests/cases/dfrbp_q_n_clear.lib), in
which OpenSTA drops the RESET_B to Q_N arc that was written as a clear arc
with a rise table.

## 3. Runs

A combinational cell takes 26 ngspice runs at each corner, one for each
input slew and load and one for the leakage states. The flip-flop takes
530, 25 timing decks, the leakage deck and 8 steps of each of its 63
searches. The tables below are build/reports/char.md of two runs of `make
lib` on this machine on 2026-12-20, each limited to two cores by `taskset`,
so each used two workers. The ngspice time is the sum of the cell's own
runs. The first run is commit 7ece9ac, whose timing decks held every load of
a slew and whose search steps were one deck of all 63 searches of a corner.
The second is the code of commit c911642, which splits the decks, run
before it was committed.

| cell | corner | runs before | ngspice time before (s) | runs after | ngspice time after (s) |
|---|---|---|---|---|---|
| om_inv_1 | typ_3p30V_25C | 6 | 2.4 | 26 | 4.1 |
| om_maj3_1 | typ_3p30V_25C | 6 | 122.2 | 26 | 80.9 |
| om_dfrbp_1 | typ_3p30V_25C | 14 | 972.3 | 530 | 373.3 |
| om_inv_1 | slow_3p00V_125C | 6 | 2.3 | 26 | 4.1 |
| om_maj3_1 | slow_3p00V_125C | 6 | 117.1 | 26 | 79.3 |
| om_dfrbp_1 | slow_3p00V_125C | 14 | 937.3 | 530 | 380.6 |

The wall time of the characterisation fell from 1096.8 s (52 runs) to
464.2 s (1164 runs). The flip-flop's ngspice time fell by 61 % at the
typical corner and by 59 % at the slow one.

The two runs were compared table by table. The delay and transition tables
of every cell moved by less than 0.04 %, and the energy tables by less than
0.04 % except those of om_inv_1 at the slow corner (0.64 %, on energies of a
few fJ). Of the 63 constraint values of each corner, 21 moved at the
typical corner and 18 at the slow one, each by one or two steps of its
bisection (7.8 ps a step, 9.6 ps for pulse widths), because a deck of one
search takes its time steps at its own edges only. The CI time on two cores
is recorded in doc/budget.md.

## 4. Reference inverter

The delay of om_inv_1 at an input slew of 0.2 ns and a load of 0.01 pF is
given below, read from the Liberty files that `make lib` wrote at commit
3fdac45. The flip-flop's arcs did not change them, and the Liberty files
of the split decks (section 3) give the same values to 0.1 ps.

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
