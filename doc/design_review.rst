==========================
omvote design review table
==========================

1. Findings of the plan review
==============================

The plan was reviewed once before any design work, and the findings are
kept below with the fix taken here and the test or run that covers each.
A finding stays open until that test or run exists in the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - R1
     - high
     - This machine sets PDK to another kit, so the kit's .spiceinit loads
       no PSP103 model and the kit's xschemrc finds no sg13_hv symbol.
       xschem exits 0 on good and bad runs alike.
     - The Makefile exports PDK=ihp-sg13g2, and omvote/netlist.py and
       omvote/ngspice.py force it in each child. The netlist step fails on
       "IS MISSING", "Symbol not found", a missing ``.subckt CELL`` or a
       non-zero exit. The ngspice step fails on any error line or failed
       measure.
     - tests/test_netlist.py runs xschem and ngspice with PDK=nokit and
       requires both to fail.
     - closed
   * - R2
     - high
     - xschem without LVS netlisting writes ``**.subckt``, a comment, so
       signoff's lvs finds no subcircuit.
     - The netlist step sets ``lvs_netlist 1`` and requires an uncommented
       ``.subckt CELL`` line.
     - tests/test_netlist.py netlists om_inv_1 and checks the subcircuit,
       its four pins and both device widths.
     - closed
   * - R3
     - high
     - A fault planted in every view is a consistent renamed cell, and a
       fault build that remakes every view takes up to an hour.
     - Each fault patch changes only the schematic and the layout
       generator, its build remakes only that netlist and GDS, and it must
       fail ``logic``.
     - ``signoff run`` with each [[fault]] caught and its build time
       recorded. dfrbp_d_reset_swapped is planted and caught by logic
       (doc/dfrbp.md, doc/budget.md). eds_tail_cut is planted in the
       schematic and the layout generator of om_cmlmaj3_eds and caught by
       logic in the run of omvote_cml of 2026-12-20 (doc/cml.md, section
       10). bdd_outputs_exchanged waits for its cell.
     - open (one fault not planted)
   * - R4
     - high
     - The Icarus test forces Q while om_maj3_1 reads Q_N, so it passes with
       no voter.
     - Force the nets that the voter reads, and add a patch that breaks the
       voter, which must fail the test.
     - Icarus run with and without the patch. Not built yet.
     - open
   * - R5
     - high
     - The plan allowed CI 120 min, but the specification sets 60 min.
     - CI budget of 60 min on 2 cores, aiming for 45, with central cells
       first.
     - .ci/run timed on each landing, recorded in doc/budget.md.
     - closed for this landing
   * - R6
     - high
     - Characterisation had no run counts, and om_tmrdff_1 alone would
       exceed the CI budget.
     - 5 x 5 delay tables, 3 x 3 constraint tables, 8 search steps, many
       instances a deck, and a run count per release.
     - Run counts and CI time per issue. The characteriser runs 26 decks a
       combinational cell and corner (one a slew and load, and the
       leakage), and 530 for om_dfrbp_1 (25 timing decks, its leakage and 8
       steps of each of its 63 constraint searches, a deck of one search a
       step), 1164 in all for release 1 so far (doc/char.md, L4). The CI
       time on 2 cores is in doc/budget.md.
     - closed for this landing
   * - R7
     - medium
     - om_dfrbp_1 with all its arcs and its fault was more than one issue,
       and the block came after the current-mode cells.
     - om_dfrbp_1 is split into layout with logic, then arcs, and the block
       comes before every current-mode cell but om_cmlmaj3_eds.
     - Issue order. om_dfrbp_1 landed with layout, logic and its fault,
       and its arcs and constraints have an issue of their own, filed
       before the block.
     - closed
   * - R8
     - medium
     - Rawfiles of about 4,100 runs fill about 15 GB, and signoff copies
       the project for every fault.
     - Decks measure with .meas in batch mode and write no rawfile.
     - Disk used under build/ by a CI run, recorded in doc/budget.md.
     - closed for this landing
   * - R9
     - medium
     - With triode loads of fixed size the swing of om_cmlmaj3_eds moves
       tenfold over the I_SS sweep and with the corner.
     - Swing is stated per corner at the nominal I_SS, and the sweep
       reports the drift.
     - Spec row swing_eds at both corners. Not built yet.
     - open
   * - R10
     - medium
     - MCML outputs never cross half the supply, so 50 % Liberty arcs can
       be neither measured nor simulated again.
     - Current-mode Liberty has pin directions only, logic runs with
       ``levels``, and delays are checked against 0.69 R_D C_L.
     - signoff logic with levels, and the own delay check. Not built yet.
     - open
   * - R11
     - medium
     - Pins on x = 0.24 + 0.48k miss every Metal2 track of the kit's
       technology LEF, whose OFFSET is 0.
     - Every signal pin lies around a crossing of x = 0.48k and y = 0.42k
       inside the cell.
     - tests/test_template.py checks every committed LEF, and refuses a
       pin 5 nm off every track and a pin whose edge only touches one. The
       platform writer refuses such a LEF too (tests/test_block.py), and
       signoff's routed check passes on om_tmr_reg4 (doc/block.md).
     - closed
   * - R12
     - medium
     - "The voted output stays on its side of VDD/2" can't fail for an MCML
       output and barely can for a CMOS one.
     - The SEU run uses the static TMR path, holds the voted output within
       10 % of its rail, and shows that the strike flips an unvoted copy.
     - reports/seu.md. Not built yet.
     - open
   * - R13
     - low
     - Each configuration needs its own Liberty, and the VSR bench can't
       address renumbered devices of the extracted netlist.
     - lib/omvote_row_CORNER.lib and lib/omvote_cml_CORNER.lib, and the VSR
       bench finds the loads by their nets.
     - signoff liberty, and the VSR bench's tests. Not built yet.
     - open
   * - \-
     - none
     - No LU.b check was found in the kit deck.
     - Not a fault. LU.b runs in the main deck and LU.a in the extra rules,
       and signoff runs both.
     - None needed.
     - closed

2. Cases of the second reading and the first landing
====================================================

A second reading of the plan gave the four cases S1 to S4, none simulated
by the reviewer. Each concerns a current-mode cell that is not built yet,
so each rule is written into doc/current_mode.md and each case stands in
signoff/pending until its cell lands. Cases S1 and S4 were shown on a bare
MCML pair by ``make review-pair`` (bench/review_cml_pair.sp, typical
corner, I_SS of 50 uA, triode PMOS loads of 0.5/0.45 um, pair devices of
2/0.45 um), whose figures are quoted below from the run of 2026-12-19.
R14 was seen in a CI run of the first landing on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - S1
     - high
     - A strike that drives Q_N of one copy low while its Q is low turns
       off the bottom pair of an MCML voter fed straight from Q and Q_N, so
       the tail current stops and Y and Y_N both rise to VDD.
     - Each copy reaches an MCML voter through an MCML input stage
       (om_cmos2cml), counted in the study. A bench holds each copy's two
       lines both low, then both high, while the other two agree.
     - The bare pair with both gates at 0 V carried 0.46 pA of its 51.3 uA
       tail, and both outputs stood at 3.300 V. bench/dc_eds.sp holds the
       twelve upsets of om_cmlmaj3_eds through om_cmos2cml, and
       upset_eds passes at both corners on the extracted netlist of the
       drawn cell (doc/cml.md, section 10). The BDD voter's bench is not
       built yet (pending row brief:cml_voter_upset).
     - open, EDS met after extraction
   * - S2
     - high
     - A differential amplifier into an inverter cannot drive the inverter
       to full swing, because its output can't fall below the pair's
       common source, so the inverter's NMOS always conducts.
     - om_cml2cmos must have limits on the high and low levels of Y and on
       static current, and is designed to meet them (for example PMOS diode
       loads mirrored into a rail-to-rail node).
     - Its own spec rows when the cell is built (pending row
       brief:om_cml2cmos). Not simulated, since no converter exists.
     - open, not built yet
   * - S3
     - medium
     - Delay taken where Y and Y_N cross gives one instant for both
       outputs, so the report would always find the outputs equal.
     - Each output's tpHL and tpLH is taken at the midpoint of that
       output's own swing. The crossing delay is kept as a separate
       differential figure.
     - reports/cml.md when built (pending row brief:eds_bdd_statement).
       This case follows from the definition and needs no simulation.
     - open, not built yet
   * - S4
     - high
     - A VSR bench that drives full CMOS levels puts 0 V on every off gate
       and reads 100 % for any sizing.
     - VSR and swing benches drive inputs at VDD and at VDD less the
       driving cell's stated swing at that corner, for all three cells and
       every point of the I_SS sweep.
     - The bare pair read 100.00 % with CMOS levels and 98.76 % with a
       0.4 V MCML swing, so CMOS levels hide the off-branch current.
       omvote/cml/deck.py refuses a dc_eds or tran_eds deck whose voter
       inputs are not om_cmos2cml outputs, and tests/test_cml.py requires a
       deck at CMOS levels (tests/cases/dc_eds_cmos_levels.sp) to be
       refused. The VSR rows of the BDD voter and the converter wait for
       their cells
       (pending rows brief:om_cmlmaj3_bdd, brief:om_cml2cmos).
     - open, EDS met on the schematic
   * - R14
     - high
     - Two klayout processes that load the kit's PCell library at once race
       on a fixed file name in the temporary folder. One of two CI runs on
       a clean clone under ``taskset -c 0,1`` failed in ``make -j2 lef``
       with ``FileNotFoundError ... via_stack_code_pre.py`` and "SG13_dev
       has no PCell ntap1", and 4 of 20 concurrent generator runs failed.
     - The Makefile's GDS rule and ``make lvs-klayout`` make a TMPDIR for
       each klayout process under its run folder in build/, in the same
       recipe line as the run. The tests give every generator run its own
       TMPDIR. A folder that two processes are given on purpose under one
       name can't be told from an own one, and no recipe or test does so.
     - tests/test_layout.py starts eight generator runs at once, each
       with its own TMPDIR, in two rounds, and requires every GDS. A
       probe on this machine with one TMPDIR shared by four concurrent
       om_inv_1 runs, five rounds, saw 2 of 20 fail with the kit's
       errors. Three clean-clone CI runs under ``taskset -c 0,1`` are
       recorded in doc/budget.md.
     - closed

3. Cases of the reading of the current-mode path
================================================

A later reading of the changed plan (input stages, converter, benches and
order of work) gave three cases on the current-mode path, of which one was
rejected, and a fourth on the fix of R14. The reviewer's figures come from
short ngspice runs at ss, 3.0 V and 125 C that were not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - V1
     - high
     - No cell held the MCML input stages, so the study could not price
       them. At I_SS of 50 uA and 10 fF a stage from Q and Q_N took
       0.37 ns before the tree's 0.28 ns, and three stages add 15 devices
       and three tail currents to a voter of 17 devices, so the MCML rows
       would show about half the area, power and area-delay product.
     - om_cmos2cml is a cell with every view, and each study row prices the
       whole path from the register outputs to a full-swing CMOS output.
     - The study rows of each path, with path power compared with VDD times
       the sum of its tail currents. om_cmos2cml is drawn and signed off
       with its LEF abstract and Verilog model (doc/cml.md, section 8).
       The study is not written yet (pending row brief:study_report).
     - open, study not written
   * - V2
     - medium
     - Triode loads of fixed size give a real driver a swing that scales
       with I_SS (0.08 V at 10 uA, 0.41 V at 50 uA). A tree driven at a
       fixed 0.40 V read 97.2 % or more everywhere, but 61.7, 80.8 and
       93.2 % at 10, 20 and 30 uA from a real driver, and with small pairs
       at 100 uA the error ran the other way.
     - Each sweep point is driven through an instance of the real driving
       stage at the same I_SS and corner, and points under 95 % are
       printed misses.
     - The sweep benches, with a test that refuses a deck with a fixed-swing
       source. tests/test_cml.py requires tests/cases/dc_eds_fixed_swing.sp
       to be refused. The sweep itself is not built yet (pending row
       brief:cml_sweeps).
     - open, sweep not built yet
   * - V3
     - none
     - The current-mode configuration would judge om_cmlmaj3_eds together
       with cells that are not central, and the row configuration judges
       om_tiehi, om_tielo and om_buf_2 before it.
     - Rejected. signoff prints the verdict of every cell of a
       configuration in one run, so a central cell's result never waits on
       another cell, and the order of work already puts the central cells
       and the block first. A third configuration would split the locked
       specification and change no check.
     - None needed.
     - rejected
   * - V4
     - low
     - Python's ``tempfile.gettempdir()`` falls back to the shared folder
       when TMPDIR names a folder that does not exist, so the fix of R14
       can vanish with no error, and a race test of eight runs passes about
       one time in six without the fix.
     - Each recipe makes the folder in the same line as the run. Every
       generator builds its cell through ``RowCell``, which stops with a
       message unless TMPDIR is set, exists, is the folder that tempfile
       resolved, and is not /tmp, /var/tmp or /usr/tmp.
     - tests/test_layout.py runs a generator with TMPDIR unset, with
       TMPDIR naming a missing folder and with TMPDIR=/tmp, and requires
       each to fail with its message and write no GDS. Two more tests call
       the check with its own folder and with a folder other than TMPDIR.
     - closed

4. Findings of the project's own runs
=====================================

The cases below come from this project's own runs, not from a reading of
the plan. L1 was found by signoff's abutment check. L2 and L3 were found
when OpenSTA read the committed Liberty files (``report_lib_cell`` of
om_dfrbp_1) and the Verilog model was read against them, and L4 by the CI
times of doc/budget.md.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - L1
     - high
     - With om_dfrbp_1 in the row set, signoff's abutment check placed two
       om_tap cells 0.96 um apart in abutting rows. The pSD bands of the
       cells beside them end 0.40 um inside each tap, and the two band ends
       left a gap of 0.16 um at the shared rail (pSD.b, 0.31 um).
     - om_tap draws a pSD band from 0.03 um above its NWell tie (pSD.d1) to
       0.40 um past the top edge and both sides, so the band of the row runs
       on across every tap.
     - signoff's abutment check of every row cell in every flip, in each
       ``make test``.
     - closed
   * - L2
     - high
     - The Liberty wrote the RESET_B to Q_N arc of om_dfrbp_1 as a clear arc
       with only a rise table. A clear arc drives its output to 0, so
       OpenSTA builds it from the fall table and drops it without a
       message. The voters of om_tmr_reg4 read Q_N, so the path from
       reset_b through a copy and its voter to q was untimed, at both
       corners, and signoff's checks passed the files.
     - The arc is written as a preset arc (negative_unate, cell_rise and
       rise_transition). The Liberty writer refuses a clear arc with a rise
       table and a preset arc with a fall table. ``make lib-arcs`` compares
       the arcs that each Liberty file writes with those that OpenSTA
       builds, in both directions. The block's report times the path from
       reset_b through reg0_a/Q_N and vote0 to q[0] at slow_3p00V_125C.
     - tests/test_sta.py passes both committed files and finds the dropped
       arc in the Liberty of commit 7ece9ac (tests/cases/dfrbp_q_n_clear.lib)
       and in a copy whose clear arc of Q is made a preset arc.
       tests/test_char.py refuses both wrong directions.
       tests/test_block.py requires the reset path through a rising Q_N and
       a voter output in build/reports/block.md, and compares the Q_N
       increment with a hand interpolation of the preset table. With the
       Liberty of commit 7ece9ac the same report finds no path
       (doc/block.md).
     - closed
   * - L3
     - medium
     - The Verilog model of om_dfrbp_1 wrote ``(negedge RESET_B => (Q_N :
       1'b0))``, while Q_N goes to 1 on reset.
     - The model writes ``(Q_N : 1'b1)`` with the delay of the preset arc.
     - tests/test_char.py checks both reset paths of the built and the
       committed model against the Liberty, and runs the model in Icarus
       (tests/cases/dfrbp_reset_tb.v), where Q_N rises one preset delay
       after RESET_B falls.
     - closed
   * - L4
     - medium
     - The eight search steps of om_dfrbp_1, each one deck of all 63
       searches of a corner, took about 17 of the 23 minutes of the CI run
       of commit 7ece9ac on 2 cores. The sequential cells of the next
       release could not fit the specification's 60 minutes at that cost.
     - Every search runs on its own, a deck of one instance a step, and
       every timing deck holds one slew and one load. The bisection keeps
       its range, its 8 steps and its pass rule.
     - doc/char.md, section 3, gives the ngspice runs and time before and
       after at each corner (flip-flop 972.3 s to 373.3 s at the typical
       corner, 937.3 s to 380.6 s at the slow one, characterisation wall
       time 1096.8 s to 464.2 s on 2 cores). doc/budget.md records the CI
       time. tests/test_flop_char.py checks that each search step is a
       deck of one instance and that timing decks of one slew that lack or
       repeat a load fail.
     - closed

5. Cases of the reading of the current-mode stack
=================================================

A reading of sections 2 and 9 of the plan before om_cmlmaj3_eds was drawn
gave the four cases M1 to M4, from DC and operating-point runs on bare
devices at the sizes of bench/review_cml_pair.sp (pairs 2/0.45 um, loads
0.5/0.45 um, tail 2/1 um). Those runs were the reviewer's and were not
repeated here. Each case binds the design of doc/cml.md, whose figures come
from ``make cml-report`` and ``signoff run signoff/omvote_cml.toml`` of
2026-12-20 on the xschem netlists. The extracted rows wait for the layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - M1
     - high
     - The middle and bottom on devices sit in triode, so with inputs at VDD
       and VDD less the swing the least VSR at ss and 50 uA was 59.9 % at a
       0.4 V swing with 2 um pairs, and 90.6 % at tt through a real input
       stage.
     - I_SS of 30 uA, pairs of 20/0.45 um at every level, loads of
       0.55/0.45 um and a 4/4 um tail, sized from a three-level DC run
       through three om_cmos2cml stages at both corners. A hand table gives
       each level's source voltage, on Vds, off margin below threshold and
       the tail's saturation margin (doc/cml.md, section 3). The least off
       margin is 0.097 V (bottom level, tt), and no level needs a shifted
       input.
     - ``make cml-report`` (bench/op_eds.sp and bench/dc_eds.sp at both
       corners). vsr_eds/schematic passes at both corners, least 99.45 %
       at tt.
     - closed on the schematic
   * - M2
     - high
     - A copy whose lines are both high puts VDD on both gates of the idle
       top pairs, which join Y_N to Y once the low output is a threshold
       below VDD. With 8 um pairs and 0.5/0.45 loads at ss and 50 uA, copy
       C both low read 92.15 %, and C both high read 93.2 %.
     - The low output stays below VDD by less than the zero-bias threshold
       of a pair device at ss over 27 to 33 uA (0.538 V against 0.649 V at
       33 uA). The upset row upset_eds holds each copy with both lines low,
       then both high, the other two agreeing at 0 and at 1, to 95 % at
       both corners.
     - ``make cml-report`` (doc/cml.md, section 4). upset_eds/schematic
       passes at both corners, least 97.88 % at tt (copy C both high).
       tests/test_cml.py picks the least upset in either order.
     - closed on the schematic
   * - M3
     - high
     - The 0.5/0.45 load saturates near 63 uA at ss, so set currents of 70
       to 100 uA give 59 to 64 uA of tail current, yet VSR against the
       measured tail reads 100.00 %.
     - omvote/cml/figures.py divides by the set I_SS printed by the deck,
       and a case is a miss where the supply current is more than 5 % off
       the set value. The own row tail_eds bounds the worst departure
       to 5 %.
     - tests/test_cml.py counts a case with the tail 10 % low as a miss
       (VSR 90 %) and checks the 5 % bound just past it on both sides.
       tail_eds/schematic passes, worst 0.61 % at tt. The I_SS sweep of
       reports/cml.md is not built yet (pending row brief:cml_sweeps).
     - closed on the schematic, sweep open
   * - M4
     - medium
     - The swing is about (2 VSR - 1) I_SS R_D, so a toggle at tt moved Y
       8.3 % short of I_SS R_D, and the triode R_D moved from 15.9 to
       23.6 kOhm between 10.5 and 49.5 uA at ss.
     - The stated swing is the least high less low output of dc_eds over
       the eight patterns at 30 uA, per corner (0.2601 V at tt and 0.4783 V
       at ss), held in omvote/cml/figures.py.
     - tests/test_cml.py requires the stated swings to equal the DC run's
       least swing within 0.2 %, and compares the swing with I_on times
       the load's large-signal R_D at I_on (1.06 % at tt).
       swing_eds/schematic passes at both corners, worst 0.41 % at ss.
     - closed on the schematic

6. Cases of the reading of the current-mode checks
==================================================

A reading of omvote/cml.py and tests/test_cml.py at commit c24bfee, with
changed copies of the checks run against the tests, found the five cases
C1 to C5. The reading found the figures themselves right: a second run of
the DC bench gave the same values, and a DC deck of the voter with
ammeters in its two loads gave the same least VSR over the patterns and
the upsets at both corners. Each case below is closed by a test of
tests/test_cml.py or tests/test_cml_mutants.py, or by the run of ``make
cml-report`` of 2026-12-20. tests/test_cml_mutants.py applies each named
change to a copy of the file of omvote/cml that holds the changed text,
runs the tests of the copy's tests/test_cml.py and tests/test_cml_bdd.py
that the change must fail, from a folder outside the copy and without
their simulations, and requires a failure; the unchanged copy must pass
every test so named.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - C1
     - medium
     - The replica limit of 20 % of I_SS had one test, a replica 69 % off,
       so the limit set to 60 % or to 2 % passed every test. The figures of
       47 % and 94 % for a replica of half or twice the load's width came
       from no committed run.
     - The replica's width is the deck's parameter wrep of bench/dc_eds.sp,
       held equal to the schematic's load by a test. ``make cml-report``
       runs dc_eds with replicas of half and twice the width at both
       corners and prints the worst replica error of the twenty cases
       (-44.2 % and 89.0 % at tt, -47.3 % and 94.0 % at ss), which
       doc/cml.md, section 5, quotes from that run.
     - Replicas 19.99 % and 20.01 % of I_SS off, both high and low, with
       the limit written out in the test. A half-width replica run at ss
       must read between -57.5 % and -42.5 % and be refused. The mutants
       replica_limit_60 and replica_limit_2 fail a test.
     - closed
   * - C2
     - high
     - The deck check looked only at sources on a voter input, so
       ``lhold b vdd 1n``, ``rhold b_n 0 1m`` or a subcircuit instance on
       the net, each added to bench/tran_eds.sp, was accepted, while
       ``vh b 0 3.0`` was refused.
     - Every input net of the voter must be driven by exactly one
       om_cmos2cml output on the voter's VBN and carry nothing else but
       voter inputs. The nets of every element are found by its kind,
       and an element of unknown kind is taken to touch every net it
       names. A rail, a global net, a port of the enclosing subcircuit, a
       second stage output and a deck that reads another file are refused
       too, each with its own message.
     - tests/cases/tran_eds_inductor.sp, tran_eds_resistor.sp,
       tran_eds_subckt.sp, tran_eds_source.sp and tran_eds_capacitor.sp
       are each refused with their own message and accepted without their
       probe lines. Further cases add a second stage output, a stage or
       voter pin other than a voter input, a current source, a sensing
       controlled source, an unknown element, a global net, a subcircuit
       port and an include; a second voter on the same inputs is
       accepted.
     - closed
   * - C3
     - medium
     - The least swing of summary() and hand_swing() was tested with the
       least value on the first pattern only, so a picker that took the
       first pattern passed every synthetic test. The other pickers were
       not tested with the extreme value on the first and last case.
     - The pattern of the least swing is picked by one function,
       least_swing_point(), for both the summary and the hand product.
       The worst tail error and worst replica error are picked by
       greatest_magnitude().
     - Each picker (VSR over the patterns, VSR over the upsets, tail error,
       swing, the hand product's pattern and the replica error) is tested
       with unequal values with the extreme on the first and on the last
       case, and the tail and replica errors with the extreme both low and
       high. The mutants least_takes_first and _last, worst_takes_first
       and _last, swing_takes_first and _last and tail_without_abs each
       fail a test.
     - closed
   * - C4
     - medium
     - test_post_refuses_cmos_level_deck and
       test_post_of_unknown_corner_fails asserted the exit code only. Run
       from outside the repository, the relative path of the limits file
       failed first, so with the deck check removed from post() the
       refusal test still passed.
     - Every test of tests/test_cml.py runs with the repository root as
       its working directory, as signoff starts every post there, and
       every refusal test asserts the message that names its reason.
     - The mutant post_without_deck_check fails
       test_post_refuses_a_deck_that_holds_an_input, run from a folder
       outside the copy.
     - closed
   * - C5
     - low
     - The transient swings of doc/cml.md, section 6, and the stage low
       levels of its sign-off section, section 10 since the cells were
       drawn (3.034 V and 2.521 V), which set the logic
       level line 1.71 vdd - 2.609, were printed by no make target.
     - ``make cml-report`` prints the transient swings of Y and Y_N and
       the stage's low output against the configured low level at both
       corners, and doc/cml.md names that run.
     - tests/test_cml.py simulates the stage's low output at both corners
       and requires every voter input's low level in
       signoff/omvote_cml.toml within 10 mV of it (0.1 mV at tt and
       -0.3 mV at ss in the report), and compares it at tt with VDD less
       the drop of one bare load at 30 uA.
     - closed


7. Findings of the drawn current-mode cells
===========================================

These cases were found while om_cmos2cml and om_cmlmaj3_eds were drawn,
extracted and signed off, by the runs of 2026-12-20 named in doc/cml.md,
sections 8 to 10.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - L1
     - medium
     - The legal inputs of om_cmos2cml were written as ``A | A_N``, which
       admits both lines high and excludes both low, the reverse of its
       comment, of doc/cml.md and of the Verilog model. Logic had never
       run on the stage, and its first run, on the extracted netlist,
       failed at tt after A=1 A_N=1 with both outputs at 3.172 V against
       a low bound of 3.15 V.
     - ``legal = "!(A & A_N)"``. Both lines high (mid-swing) is no legal
       input, and both lines low, which the model gives as both outputs
       high, is driven.
     - The run of ``signoff run signoff/omvote_cml.toml`` of 2026-12-20
       passes logic at both corners, 9 of 9 items. tests/test_cml.py
       requires the configured expression.
     - closed
   * - L2
     - low
     - The first drawing of om_cmos2cml had 0.843 fF of wiring
       capacitance on Y_N and 0.792 fF on Y (6.4 %), because the tail row
       crossed the Y_N strap and stopped short of the Y strap.
     - The tail row runs on across the Y strap. Of the remaining 0.030 fF
       (3.75 %), 0.022 fF is coupling to VDD (0.106 against 0.084 fF).
       The tail device's drain strap beside Y_N moves about 0.1 fF of Y_N
       from VSS to tail (0.319 against 0.212 fF to tail, 0.291 against
       0.394 fF to VSS) with little change to its total. The cell is
       within 5 %, so nothing was moved further.
     - tests/test_wiring.py requires less than 5 % on both drawn cells,
       and ``make cml-wiring`` prints 0.813 and 0.843 fF.
     - closed
   * - L3
     - low
     - The first row order of om_cmlmaj3_eds put the Y_N and Y rows
       between the n10 and n01 rows, which run beside them over different
       lengths, and the outputs differed by 3.8 % (12.494 and 12.980 fF).
     - The output rows lie between the n1 and n0 rows, which end before
       the C strips, so that each output row has only the other beside it
       over the C strips.
     - ``make cml-wiring`` prints 10.400 and 10.716 fF (3.04 %), and
       tests/test_wiring.py holds it under 5 %.
     - closed

8. Findings of the buffer, the tie cells and the clock tree
===========================================================

These cases were found while om_buf_2, om_tiehi and om_tielo were drawn and
characterised and the block became a counter with a clock tree, by the runs
of 2026-12-20 named in doc/buf.md and doc/block.md.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - T1
     - medium
     - The first characterisation with the tie cells stopped with
       ``s0_i is 1.33222e-17 A: the supply sinks current in state 0``.
       Every device terminal of a tie cell sits at its bulk potential, so
       the models give no leakage, and ngspice returns noise of either sign
       near 1e-17 A, four decades under om_inv_1's 7e-14 A.
     - The characteriser takes a supply current under 1 fA
       (``RESOLUTION_A``) as no leakage, and still refuses a current at
       or above it that flows into the supply. Both tie cells carry a
       cell_leakage_power of 0. signoff simulates no leakage of a cell
       without arcs, so the figure is the characteriser's alone.
     - tests/test_char.py: 0.99 fA of either sign is no leakage, 1.01 fA
       into the supply fails, 1.01 fA out of it is kept, and both tie
       cells have a leakage of 0 in each Liberty file.
     - closed
   * - T2
     - low
     - ``python3 -m omvote.ngspice`` printed only measures of the form
       ``name = value`` and failed with "printed no measure" on a deck
       whose measures are all trig-targ delays, whose lines end in their
       targ and trig times. Seen while the buffer's delay was checked
       by hand.
     - The command also prints a measure line that ends in its targ and
       trig times. A deck with no measure still fails.
     - tests/test_review_pair.py runs an RC deck with one trig-targ
       measure and compares it with a hand value.
     - closed
   * - T3
     - low
     - The path delay of bench/buf_size.sp is flat near its least. At
       typ_3p30V_25C the drawn first stage (0.65/2.21 um) is 0.1 ps ahead
       of the next candidates, and at slow_3p00V_125C the least is a first
       stage of 0.75/2.55 um, 1.2 ps (0.4 %) faster than the drawn one.
       A small change of the models can move the least to a neighbour.
     - None. The choice is by the typical corner, as doc/buf.md states,
       and every candidate from 0.60 to 0.80 um lies within 1 ps of the
       least there. ``make buf-size`` fails when the drawn stage stops
       being the least, so a change of the models will be seen.
     - ``make buf-size`` (build/reports/buf_size.md) and
       tests/test_bufsize.py, which also compares the drawn stage's path
       delay with the two Liberty arcs within 10 %.
     - open, accepted
   * - T4
     - low
     - The block's flow had port buffering, repair_design, clock tree
       synthesis and every timing repair switched off, because the row had
       no buffer, and the clock was one routed net.
     - block/no_buffer.tcl and its switches are gone. The flow builds a
       clock tree of three om_buf_2 with 12 ps of skew, and its repairs add
       26 om_buf_2. Gate cloning alone stays off, so that the voters stay
       as written.
     - ``make block`` (build/reports/block.md); tests/test_block.py
       requires om_buf_2 in the clock tree and every copy of every
       register in the final DEF.
     - closed

9. Cases of the audit of the block, buffer, counter and LEF checks
===================================================================

A mutation audit of the checks added with the drawn blocks, om_buf_2 and
the counter block changed 51 lines of a copy one at a time and ran the
matching tests, and 21 changes passed every test. The cases below are the
ones it named, with two lesser points of the same audit (A11, A12) and two
faults seen while this repair was built (A13, A14). tests/test_block_mutants.py
applies each named change to a copy of the repository as a deliberate test
bug, runs the tests of the copy that the change must fail from another
folder and requires one of them to fail. It also requires each unchanged
copy to pass every test named for its suite. All 21 changes failed a test
in the run of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - A1
     - medium
     - omvote/bufsize.py ranks the candidates by the mean of fall and
       rise, but the test data moved both edges alike, so ranking by fall
       only, rise only, the larger edge or the sum passed. The printed mean
       was never compared with anything.
     - Tests with one candidate at 240/230 ps (and 230/240 ps) beside one
       at 236/236 ps, in both orders of the set. The mean of one known
       pair is asserted, and so are the means that main prints.
     - tests/test_bufsize.py; mutants rank_by_fall, rank_by_rise,
       rank_by_larger_edge, mean_is_the_sum.
     - closed
   * - A2
     - medium
     - ``candidates()`` took the widths from the instance names alone, so a
       deck whose xs_n325 simulated 0.9/3.06 um passed every test, the
       Liberty comparison too.
     - The bench reads wn and wp of each chain's first and output stage. A
       first stage off its name's width or off om_inv_1's P to N ratio by
       more than half the 5 nm grid is refused with the chain named, and
       so is an output stage other than the drawn one.
     - tests/test_bufsize.py (each refusal, a chain just inside the grid);
       mutants first_stage_widths_unread, deck_n325_simulates_n450.
     - closed
   * - A3
     - medium
     - ``main`` of omvote/bufsize.py was never run to its verdict.
     - Tests replace the simulation by fixed figures. main returns 0 when
       the drawn stage is least, 1 with the stage named when it is not,
       and 1 when a run fails.
     - tests/test_bufsize.py; mutant bufsize_main_passes_all.
     - closed
   * - A4
     - low
     - The comparison of the bench with the Liberty arcs caught exchanged
       edges only narrowly. The rising edge lands at 1.100 of the Liberty
       with a tolerance of 0.10.
     - None to the comparison. doc/buf.md section 5 says what it catches
       (a factor of 2, a lost stage, a wrong table index) and what it
       can't (exchanged edges, a neighbour's width). An exchange leaves
       every mean and so the bench's verdict unchanged. The parse test
       holds each measure to its edge.
     - tests/test_bufsize.py
     - open, accepted
   * - A5
     - high
     - Dropping the fault "the clock tree holds no om_buf_2", or the fault
       for a missing copy, passed every test. No test ran ``main`` of
       omvote/block.py.
     - main takes ``--root``. Tests run it on a copy of the flow's result
       files: as built (exit 0), with the clock tree's instances renamed
       (exit 1, "the clock tree holds no om_buf_2"), without reg1_b
       (exit 1, "copy reg1_b is missing"), and without the hold skew
       report (exit 1).
     - tests/test_block.py; mutants no_clock_tree_fault, no_copy_fault.
     - closed
   * - A6
     - medium
     - Reading the setup skew from the hold report and the reverse passed,
       because the flow's two reports hold the same 0.012 ns.
     - A test writes unequal skews (0.046 and 0.031 ns) in both orders
       and checks the figures and main's printed table.
     - tests/test_block.py; mutant skew_reports_exchanged.
     - closed
   * - A7
     - medium
     - The insertion delay could be doubled unnoticed. It was compared
       with nothing outside the latency report.
     - A hand sum of the om_buf_2 rise arcs of the slow Liberty along each
       clock path of the hold path report, at each buffer's input slew
       and load (0.261 + 0.306 = 0.568 ns to reg2_c), is held within 3 %
       of the path's arrival. Each arrival must lie between the least and
       greatest insertion delay of the latency report, and main must
       print the report's figures.
     - tests/test_block.py; mutants latency_doubled_when_read,
       latency_doubled_when_printed.
     - closed
   * - A8
     - medium
     - In tests/test_counter.py the voter of bit 1 reading copy a twice,
       reg2_c taking D from sum[1] and reg0_b with RESET_B tied high all
       passed. They count right while the copies agree, and the test named
       for three copies checked names and counts only.
     - A structural test of rtl/om_tmr_cnt4.v requires vote k to read
       copy_a[k], copy_b[k] and copy_c[k] once each, and every reg k x to
       take D from sum[k], CLK from clk, RESET_B from reset_b, and to
       drive copy_x[k] from Q_N. Forcing a copy in Icarus is the study's
       demonstration and stays in signoff/pending (brief:voting_icarus).
     - tests/test_counter.py (five changed connections, each named);
       mutants vote1_reads_copy_a_twice, reg2_c_takes_sum_1,
       reg0_b_reset_tied_high.
     - closed
   * - A9
     - medium
     - Writing om_cmlmaj3_eds as CORE, or giving the blocks a SITE or
       SHAPE ABUTMENT, passed every test, because the tests read the
       committed lef/ only.
     - A test writes both blocks' LEF with omvote.lef from the built GDS
       and netlists into a temporary folder, asserts CLASS BLOCK, no SITE
       and no SHAPE ABUTMENT, and requires the text to equal lef/.
     - tests/test_layout.py; mutants voter_block_written_as_core,
       blocks_given_a_site, blocks_given_abutment.
     - closed
   * - A10
     - medium
     - Adding ``--no_beol`` to the DRC runner's arguments, or
       ``return 0`` in main of omvote/abut.py, passed every test.
     - A test runs main on a voter beside a stage drawn 0.1 um apart. It
       requires exit 1 and the whole rule set of the kit's deck, M1.b 4,
       NW.b 1 and TGO.e 1, the metal rule included. On the three-row
       blocks, whose NWell runs past their sides, it requires M1.b 4 and
       TGO.e 1 (section 10). Which flips must abut is left to the repair
       of the current-mode floor plan.
     - tests/test_abut.py; mutants abut_drc_without_metal,
       abut_main_passes_all. A copy's run catches them by
       test_runner_is_given_every_deck_but_density and
       test_marker_named_by_its_composition, without the kit's DRC.
     - closed
   * - A11
     - low
     - The wiring parser was said to count capacitors of a second
       subcircuit. A test found a second subcircuit of another name kept
       out. A second definition of the same cell was counted twice,
       though, and a subcircuit opened inside the cell ended it early, so
       that its later capacitors were lost.
     - Both are refused with their line named.
     - tests/test_wiring.py; mutant wiring_counts_a_second_definition.
     - closed
   * - A12
     - low
     - The buffer ranking decides on under 0.1 ps with a 1 ps time step
       and a tie rule of exact equality. The drawn stage leads at
       typ_3p30V_25C by 0.06 ps.
     - None to the rule. A run at a time step of 0.1 ps with reltol 1e-5
       gave every mean within 0.01 ps of the 1 ps run at both corners and
       the same least, so the order is not an artefact of the step. The
       gap has no weight in a cell, as T3 says.
     - tests/test_bufsize.py repeats both runs at typ_3p30V_25C and
       requires the same least and every mean within 0.02 ps.
     - open, accepted
   * - A13
     - low
     - ``make -j8`` on a new clone stopped in the block flow with "No rule
       to make target 2_1_floorplan.sdc". The flow's make, started under
       make -j, asks for that file before the floorplan step has written
       it. CI runs ``make test`` without -j and never saw it.
     - The flow's make runs with -j1. OpenROAD still uses every core
       within a step.
     - ``make -j8 block`` after build/block was removed, run of
       2026-12-20, routed the block. No test runs the flow under -j.
     - closed
   * - A14
     - medium
     - In one local pytest run of 2026-12-20 the kit's DRC of the voter
       beside a stage 0.1 um apart (the unchanged copy's abutment suite)
       did not end. Its main table finished in 9 s. The sg13g2_maximal
       table logged its start and nothing more, and klayout.bin ran at
       200 % CPU for over 30 minutes. A debugger showed two of its threads
       in KLayout's polygon comparisons and the rest waiting. The copy's
       run hit its 900 s limit, but klayout kept running, because the
       limit killed only the runner and not the klayout it had started,
       and a SIGTERM did not stop it. The same composition passed in 14 to
       19 s in every other run of the session, and 15 runs of the runner
       in a row on it did not hang.
     - The cause lies in KLayout or the kit's deck and was not found. The
       abutment check and the mutation test now start the runner in a
       process group of its own and kill the whole group with SIGKILL
       past the limit. The run then fails with "did not finish within N s
       and was killed", and no klayout is left on the cores.
     - tests/test_abut.py: a stand-in runner that starts a child and never
       ends must fail after 3 s, with its child gone.
     - open (the hang itself)

10. Cases of the blocks on the row grid
=======================================

A routing probe placed three om_cmos2cml and om_cmlmaj3_eds with three
om_dfrbp_1 in an OpenROAD flow-scripts block on the project's platform, and
a mutation audit found that the abutment check never composed R0 beside
MX. The reading "Reading of the blocks on the row grid" of the design
review holds its cases P1 to P4 and B1 to B4. The table below gives P1, P2,
P3 and B1, which this repair answers, and the faults found while it was
built (G1 to G4). P4 and B2 to B4 belong to the routed probe block and its
platform, and section 11 gives them.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - P1
     - high
     - The Y_N tab of each block held its only track crossing at y 8.82,
       0.12 um above the Metal2 VSS line (y 8.38 to 8.62, under OBS). A
       Via1 there left its Metal2 0.055 um from the line, which gave 4
       detail-route errors and 4 M2.b in the probe. The pin check asked
       only for a crossing with no Metal2 toward the edge.
     - The tabs lie on track 22 (y 9.24) and the VSS line at y 10.50, so
       every landing ends 0.78 um below that line. The pin check of
       omvote/lef.py now asks for a crossing inside the pin where the
       Metal2 of a Via1, either way round, and the 0.20 by 0.72 um patch
       along the track keep M2.b (0.21 um, Euclidean) from the block's own
       Metal2, inside the block and off the tracks next to the rails.
     - tests/test_lef_pins.py: the abstract of the first drawing
       (tests/cases/cmos2cml_strap.lef) fails on Y_N with the line named,
       a tab 0.21 um clear passes, one 0.20 um clear fails, limits above,
       beside and diagonal, a garbled and a missing LEF fail.
       tests/test_template.py runs the check on every committed LEF.
     - closed
   * - P2
     - high
     - The VSS pin listed a Metal1 landing square that the Metal2 OBS
       covered, so pdngen stops with PDN-0006 once a macro grid reaches
       the block.
     - A block's supply pin holds only its rail, the full-width Metal1 on
       its edge, and every other supply Metal1 is written under OBS. The
       writer refuses a block whose rail is missing or lies under Metal2.
     - tests/test_lef_pins.py: a landing square under Metal2 goes to OBS,
       a block without a rail and a rail under Metal2 are refused, and the
       row cells' LEF is unchanged. The macro grid itself is not built yet
       (P4).
     - closed
   * - P3
     - high
     - 13.02 um is not a whole number of 4.62 um rows, so the block rails
       never met the row rails. Each stage took 4 rows and the voter 5
       with a halo, and automatic macro placement put the stages off the
       grid (DRT-0419 at every stage pin).
     - The floor plan of omvote/cmldraw.py is three rows high (13.86 um)
       with the VSS rail centred on the bottom edge and the VDD rail on
       the top edge, 0.32 um wide. Both blocks were redrawn on it, with
       the pair sizes, the matching and the output balance kept. The LEF
       writer refuses a block that is not a whole number of rows. The
       macro placement file that puts the blocks on the grid comes with
       the routed probe block.
     - signoff run signoff/omvote_cml.toml of 2026-12-20 on the redrawn
       blocks: drc, lvs, pex, lef, original, rebuilt and logic pass, and
       eds_tail_cut is caught. tests/test_layout.py: the floor plan on
       three rows, a height off the rows refused. The placement file
       block/om_cml_path.macros.tcl puts the blocks of the routed probe on
       the grid, and ``make cml-path`` fails a block off the sites, off the
       rows, in a flip its row can't take, or not fixed (section 11).
     - closed
   * - B1
     - high
     - The abutment check composed block pairs at one height. On the grid
       the rows beside a block bring their NWell and ptap1 against its
       sides, and R0 beside MX at one height is a pair the grid never
       makes.
     - omvote/abut.py composes on the grid: each block in R0 and MY on
       row 0 and in MX and R180 on row 1, with columns of om_tap, om_inv_1
       and om_dfrbp_1 in their rows' flips against each side, filled rows
       above and below, each pair staggered by -2 to +2 rows, and each pair
       stacked. The NMOS devices keep 1.24 um from the sides (NW.d1 from
       the rows' NWell beside), and the upper third copies the third row
       (NWell band, loads in its PMOS zone, ntap1 at om_tap's height). The
       LEF declares SYMMETRY X Y, the four flips composed.
     - ``make cml-abut`` of 2026-12-20: 216 compositions named, 0
       violations of the kit's deck without density. tests/test_abut.py:
       the compositions, rails on the row rails in every flip, each row
       cell beside each block row, refusals, and the drawn blocks clean.
     - closed
   * - G1
     - medium
     - A probe composition of the first three-row drawing (NWell ending at
       the block's edges, ntap1 1.00 um from the sides, rows beside left
       partly empty) gave 42 NBL.b. The kit's deck grows nBuLay 1.0 um
       inside every NWell wider than 3.0 um, and the ntap1 PCell's own ring
       stood out of that grown region beside a step of the neighbours'
       NWell, leaving notches under 1.50 um.
     - The block's NWell runs 0.62 um past the sides and the top edge, as
       a row cell's does, and the ntap1 strips stand 1.24 um from the
       sides, so that their rings end where the grown nBuLay ends. The
       same probe then left 4 NBL.b, all at the stairs of rows it had left
       empty above and below a staggered block, which ``make cml-abut``
       fills as a placed row is filled.
     - ``make cml-abut`` of 2026-12-20, 0 violations. The probe was a
       script outside the project and is not kept.
     - closed
   * - G2
     - medium
     - The new pin check, with the Metal2 of a Via1 taken as the square of
       both ways round, failed om_dfrbp_1/RESET_B: its crossing at (3.36,
       1.26) lies 0.19 um from an OBS Metal2 across the track, and 0.235 um
       along it.
     - The kit's technology LEF defines Via1 both ways round, and the
       router lands with the one that is clean, so a crossing needs one of
       the two. The check takes each way round with the patch and passes a
       crossing when either is clean.
     - tests/test_lef_pins.py: an obstruction 0.21 um right of the patch
       passes, where the Via1 across the track would leave 0.165 um; one
       0.20 um right fails.
     - closed
   * - G3
     - low
     - The pin check works on the abstract alone. It does not measure the
       Metal1 of the Via1 against other Metal1 (a 0.19 um Via1 is wider
       than a 0.16 um output line, so its Metal1 reaches past the pin), it
       models landings on track crossings only, and it cannot see a
       neighbour's Metal2.
     - None to the check. The routed probe om_cml_path lands every pin of
       both blocks, with the blocks in R0, MY and MX.
     - ``make cml-path`` of 2026-12-20: 0 detail-route violations, and
       signoff's routed check finds no violation in the kit's KLayout DRC
       of the routed GDS (section 11). No block is placed in R180.
     - closed for R0, MY and MX
   * - G4
     - low
     - signoff's figure area_um2 of a block is the box of every drawn
       shape. With the NWell past the sides and the top edge it reads
       172.75 um2 for om_cmos2cml, whose LEF size is 146.36 um2.
     - None to signoff. doc/cml.md section 8 gives both areas, and the
       path's area is taken from the LEF size.
     - signoff run of 2026-12-20.
     - open, accepted


11. Cases of the macro grid and the routed probe
================================================

The reading "Reading of the blocks on the row grid" of the design review
holds P4 and B2 to B4, which the routed probe om_cml_path and the
platform's macro grid answer (doc/cml.md, section 11). C1 to C5 are faults
of the flow and of the configuration found while the probe was built, each
in a run of 2026-12-20 on this machine.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - P4
     - medium
     - The platform's GDS list left the blocks out, so the merge wrote
       empty cells, and its pdn.tcl had no macro grid, so no block rail got
       a via and no error was raised.
     - omvote/platform.py copies the blocks' LEF into the platform's LEF
       and their GDS into its GDS list, and writes a macro grid for every
       block. It refuses a missing block view, and a LEF folder whose
       blocks are not the platform's.
     - tests/test_block.py: the platform holds every row cell and block in
       its LEF and GDS list, a missing block GDS and a block LEF of another
       class are refused. tests/test_cml_path.py: each block of lef/ gets
       straps of both nets. ``make cml-path``: via arrays on every block
       rail.
     - closed
   * - B2
     - high
     - signoff's routed LVS reads the schematic of every cell in the DEF,
       so a routed block in a configuration of blocks alone stops at
       om_dfrbp_1.
     - The row cells are listed in signoff/omvote_cml.toml with their
       Liberty at both corners, beside the blocks. A third configuration
       would need a locked limits file of its own name, which the
       specification does not hold.
     - ``signoff run signoff/omvote_cml.toml`` of 2026-12-20: routed passes
       12 of 12 items (every listed cell used as now drawn, LVS of 276
       devices, KLayout DRC clean), and the row cells pass drc, lvs, pex,
       lef, original, abutment, liberty, arcs and logic there too.
     - closed
   * - B3
     - high
     - The flow buffers ports unless told not to, so vbn or a voter
       output can gain an om_buf_2, and the routed LVS, which compares the
       GDS with the DEF's own nets, passes.
     - block/om_cml_path.mk sets DONT_BUFFER_PORTS = 1. omvote/cmlpath.py
       compares every current-mode pin of the blocks (VBN, Y and Y_N of a
       stage, every pin of the voter) with rtl/om_cml_path.v, each net by
       the ports and instance pins it joins, and ``make cml-path`` fails
       on a difference.
     - tests/test_cml_path.py: the final netlist keeps all 18 pins' nets;
       tests/cases/om_cml_path_vbn_buffered.v, a copy of the final netlist
       with an om_buf_2 on vbn, fails at all four VBN pins; exchanged voter
       outputs and a block of another cell fail; a buffered CMOS input of
       a stage is no fault.
     - closed
   * - B4
     - high
     - Metal5 is horizontal in the kit's technology LEF and can't cross the
       Metal1 rails, and Metal5 at four rows a net missed every block in R0
       on rows 2, 6, 10 and so on.
     - A macro grid of Metal4 straps on each block's own rails (1.84 um at
       4.80 um a net), and core Metal5 mid-row at two rows a net, so that a
       three-row block has one of each net across it on any row. The
       platform refuses a block that some strap would miss.
     - tests/test_cml_path.py: every block of lef/ against the written
       pdn.tcl, a block 4.51 um wide and a block one row high refused, the
       hand count of the via arrays of the probe (2 of each net on a stage
       rail, 13 and 14 on the voter's). ``make cml-path`` of 2026-12-20:
       Via1 to Via4 on every block rail.
     - closed
   * - C1
     - high
     - pdngen crashed with signal 11 (deep in a recursion of its channel
       repair) on a floor plan where a row piece beside a block held no
       core Metal4 strap.
     - None in the platform. The placement file keeps every row piece
       beside a block holding a core strap of each net, or of no width,
       and says so. A crash stops the flow, so it cannot pass unseen.
     - ``make cml-path`` of 2026-12-20 on that placement.
     - open, met by the floor plan
   * - C2
     - high
     - A macro grid held to the block's outline met each rail over its
       inner half only, 0.16 um tall, and pdngen removed all 30 via stacks
       from Metal1 to Metal4 with warnings (PDN-0195) and no error.
     - The grid covers the supply pins and reaches 0.16 um past the top
       and bottom edges (``-grid_over_pg_pins``, halo 0.16 um).
       omvote/cmlpath.py fails a block rail without Via1, Via2 and Via3,
       and a block without Via4.
     - tests/test_cml_path.py: a rail with its Via1 removed from the DEF
       fails, and the counts of the probe equal the hand count.
     - closed
   * - C3
     - medium
     - With the voter resting on the stages, the two blocks shared a VDD
       rail, a voter strap of one net crossed a stage strap of the other
       there, and pdngen dropped every VDD strap of stage_a and stage_b
       without an error.
     - None yet. Each block's straps stand at offsets from its own left
       edge, so two blocks on one rail line up only by chance. The probe
       parts the stages from the voter by two rows, and ``make cml-path``
       fails a block rail left without vias.
     - The probe run of 2026-12-20 with the voter on rows 3 to 5 (the
       via counts of a standalone pdngen run, not kept).
     - open
   * - C4
     - medium
     - signoff's liberty check asks every cell of the Liberty to be
       listed, and its routed check asks every listed row cell to be used,
       so a probe of three flip-flops and four blocks failed routed at
       om_maj3_1, om_tiehi and om_tielo.
     - The probe also holds the static reference: om_maj3_1 votes the
       same copies onto q, and err flags copies that are not unanimous,
       with om_maj3_1 and tie cells as NAND and NOR. Every row cell is
       used, each for a purpose of the block.
     - ``signoff run signoff/omvote_cml.toml`` of 2026-12-20: routed 12 of
       12, liberty 84 of 84.
     - closed
   * - C5
     - low
     - Global placement of the probe diverged (GPL-0305) at a target
       density of 0.60, and timing-driven global placement removed the two
       written om_buf_2 that drive q and err.
     - block/om_cml_path.mk sets PLACE_DENSITY = 0.90 and
       GPL_TIMING_DRIVEN = 0.
     - ``make cml-path`` of 2026-12-20: out_q and out_err in the final
       netlist.
     - closed


12. Cases of the bias and the BDD voter
=======================================

The reading "Reading of the bias, the BDD voter and the converter" of the
design review holds F1 to F5. F1 and F4 bind om_cmlmaj3_bdd and are
answered here (doc/cml.md, sections 12 and 13). F2, F3 and F5 bear on
om_cml2cmos, the delay hand check and the path power, which are not built
yet and stand in signoff/pending. D1 to D5 are findings of the design of
om_cmlbias and om_cmlmaj3_bdd, and D6 a finding of the drawing of
om_cmlmaj3_bdd, each from a run of 2026-12-21 on this machine. D7 is the
failure of the project's CI on the landing of the drawn BDD voter.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - F1
     - high
     - The reduced BDD's shared C node joins the idle B branch to the
       active one when a copy's B lines are both high, and Y_N leaks into
       the tail: least upset VSR 89.46 % at ss and 91.95 % at tt at 30 uA.
     - om_cmlmaj3_bdd gives each undecided branch its own C pair (ten pair
       devices). The shared form is kept as the schematic case
       xschem/om_cmlmaj3_bdd_shared.sch, which ``make cml-report`` runs
       through bench/dc_bdd.sp beside the cell.
     - ``make cml-report`` of 2026-12-21: least upset VSR 99.07 % (tt) and
       99.96 % (ss) for the cell, 91.95 % and 89.46 % for the shared case,
       whose least upset is ub_lo0 at every point of 27 to 33 uA.
       tests/test_cml_bdd.py requires the shared case within 0.5 % of the
       reading's 92.0 % and 89.5 % with a B upset as its least case. The
       row upset_bdd on the extracted netlist of the drawn cell in
       ``signoff run signoff/omvote_cml.toml`` of 2026-12-21: 99.069 %
       (tt) and 99.96 % (ss).
     - closed
   * - F4
     - medium
     - The BDD of MAJ is self-dual, so a single background reports an
       output difference that belongs to the pattern, and the C node's
       delay moves with its idle time.
     - bench/tran_bdd.sp toggles every copy under both complementary
       backgrounds, each edge waking a branch idle for exactly 20 ns, and
       omvote/cml prints each output's worst tpLH and tpHL, taken at the
       middle of its own settled levels, with the spread over backgrounds
       and the exchange error.
     - tests/test_cml_bdd.py runs the bench at tt: every delay of Y on one
       background equals the same edge of Y_N on the other within 1 %,
       and Y falls more than 1.5 times slower than Y_N on B = 1, C = 0.
       Synthetic cases pick the worst delay and the spread in both orders.
       ``make cml-report`` of 2026-12-21: Y falls in 944 ps and Y_N in
       471 ps on that background at tt, the worst of both outputs is
       944 ps, the exchange error 2.6 ps.
     - closed
   * - D1
     - medium
     - The mirror of Figure 2.5 has one node for the reference current and
       the bias, and xschem stops with "Net shorted: IREF - VBN" on a
       schematic that gives that node the two pins IREF and VBN.
     - A series device MNS (1/0.45 um, gate on VDD) joins the drain of the
       reference device to its gate. It carries no current at DC, so VBN
       equals the drain voltage and the mirror ratio is unchanged.
     - ``make cml-report`` of 2026-12-21: the tail current is within
       1.24 % of IREF over 10 to 100 uA at both corners, and VBN is back
       within 0.4 mV 2 ns after 64 tails switch together.
     - closed
   * - D2
     - high
     - signoff measures every row of a deck on the schematic when one cell
       of the deck has no layout. A trial run with om_cmlbias in the EDS
       benches before it was drawn failed vsr_eds, swing_eds, upset_eds
       and tail_eds with "om_cmlbias has no layout yet; met on the
       schematic", rows that had passed on the extracted netlists.
     - om_cmlbias is drawn in the same change (layout/om_cmlbias.py), so
       the EDS rows run on the extracted netlists of all three cells.
     - ``signoff run signoff/omvote_cml.toml`` of 2026-12-21: the EDS rows
       pass on the extracted netlists.
     - closed
   * - D3
     - low
     - A .meas crossing level can't take another measure's value (ngspice
       stops with "Undefined parameter"), so the delay to each output's
       own midpoint can't be written in .meas lines alone.
     - bench/tran_bdd.sp measures in a .control block and puts each
       output's midpoint into its crossing with ngspice's $& substitution.
     - tran_bdd in ``signoff run signoff/omvote_cml.toml`` at both
       corners, and the run of tests/test_cml_bdd.py at tt.
     - closed
   * - D4
     - medium
     - An I_SS sweep through a real voter reads the voter's own collapse as
       a mirror error: at ss the loads saturate above about 60 uA, and the
       tail current of om_cmlmaj3_bdd is 66.6 uA at IREF = 70 uA and
       69.0 uA at 100 uA (a scratch deck of this design, not committed).
     - bench/dc_bias.sp reads a tail device of the voters' size at the
       voters' tail voltage. The voters' own range over 10 to 100 uA
       belongs to the I_SS sweep of reports/cml.md, which is not written
       yet.
     - dc_bias in ``make cml-report`` of 2026-12-21 and the row
       mirror_bias in ``signoff run signoff/omvote_cml.toml``.
     - open for the voters' sweep (signoff/pending, brief:cml_sweeps)
   * - D5
     - low
     - The VBN step of bench/tran_bias.sp is printed in
       build/reports/cml_bias.md and doc/cml.md, section 12, with no hand
       calculation or second simulation of its own, so a wrong sign or
       scale of its reading would pass unseen.
     - None yet. The synthetic tests pick the farthest departure in both
       directions, and the step is judged by no row.
     - tests/test_cml_bdd.py, synthetic cases only.
     - open
   * - D6
     - medium
     - In the BDD voter the first output drain lies on B1 (Y_N) and the
       last on C0 (Y), so Metal2 output rows that end at their own last
       via differ in length by about one strip. signoff extract of two
       earlier drawings (not committed) put the outputs' wiring
       capacitance 9.44 % apart with the
       rows of om_cmlmaj3_eds, and 5.77 % apart with Y_N and Y between u1
       and u0, against the 5 % that tests/test_wiring.py holds.
     - Y_N and Y lie side by side between u1 and u0, and both output rows
       are drawn over the span from the first output drain to the last
       (omvote/cmldraw.py, the row's span), so they have one length and
       cross the same straps. Each output gains about 2.5 fF.
     - ``make cml-wiring`` of 2026-12-21: Y 16.758 fF, Y_N 16.510 fF,
       1.50 % apart. tests/test_wiring.py holds every block with outputs
       under 5 %, and tests/test_layout.py requires the two rows of the
       drawn cell to span the same x.
     - closed
   * - D7
     - high
     - The project's CI failed test_drawn_blocks_abut_clean on commit
       43573f6: the kit DRC runner exited 1 with no full report. The same
       composition of 816 layouts run here again: klayout crashed with
       signal 11 in the kit's sg13g2_maximal deck in one run of three at
       8 threads, and one run of four at 2 threads spun at full load for
       over 10 minutes until it was killed. The message named only the
       runner's log, which CI does not keep.
     - The abutment check runs each deck of the kit's runner on one
       thread (omvote/abut.py, THREADS, given as the runner's
       --density_thr): six runs of the maximal deck at one thread all
       ended clean in 76 s each. A runner that breaks off now fails with
       its last printed line in the message. The rules run are unchanged.
     - tests/test_abut.py: a stand-in runner that breaks off fails with
       its last line named and is given --density_thr=1; the drawn and
       stand-in compositions in test_drawn_blocks_abut_clean and
       test_row_cell_blocks_compose_clean.
     - closed

13. Cases of the second audit of the grid, path and probe checks
================================================================

A second mutation audit of the checks added with the blocks on the row
grid, the macro grid and the routed probe changed 96 lines of a copy one
at a time and ran the matching tests. 69 changes failed a test, 3 could
never change a result, and 24 passed every test. The 24 are the cases
below (E1 to E19, where one row may hold several changes of one check).
In each case the product's check was already right and its test was
missing, so the fix is a test, and the change itself is now a deliberate
test bug of tests/test_block_mutants.py, which applies it to a copy of the
repository and requires a test of the copy to fail. The copy's suites for
the routed path, the LEF reader and the abutment check without the kit's
DRC are cmlpath, lefread and abut_no_drc.

Each of the 22 changes named in the table failed the test given beside it
in a run on copies of 2026-12-21 (one copy a change, the suite started from
another folder), and ``pytest tests/test_block_mutants.py
tests/test_cml_mutants.py`` passed whole on the same day.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - E1
     - high
     - ``faults_of()`` of omvote/cmlpath.py without the net faults, or
       without the grid faults, passed every test, so a probe whose
       current-mode nets differ from rtl/om_cml_path.v, or whose block is
       off the grid, not FIXED or in a flip its row can't take, would pass
       with the difference only printed.
     - A test gives ``faults_of()`` one grid, one via and one net fault
       and requires all three, in that order.
     - tests/test_cml_path.py, test_faults_of_names_the_grid_via_and_net_faults;
       mutants path_faults_without_nets, path_faults_without_grid.
     - closed
   * - E2
     - high
     - ``main()`` of omvote/cmlpath.py returning 0 whatever it found
       passed, because no test ran it.
     - Tests run ``main`` on a copy of the probe's files: 0 with the
       report printed as built, 1 with ``stage_a is PLACED, not FIXED``
       on stderr when the copy's DEF places stage_a PLACED, and 1 when a
       file is missing.
     - tests/test_cml_path.py, test_main_*; mutant path_main_passes_all.
     - closed
   * - E3
     - medium
     - Counting only a FAIL line of signoff's routed check as a fault
       passed, so a routed check printed as N/A or OPEN counted as passed.
     - The routed check is a fault whenever its line does not start with
       PASS, asserted for FAIL, N/A and OPEN.
     - tests/test_cml_path.py, test_a_routed_check_that_did_not_pass_is_a_fault;
       mutant path_routed_only_fail_counts.
     - closed
   * - E4
     - medium
     - ``signoff_routed()`` running on past the routed check's indented
       lines into the next check's passed.
     - A signoff output with a failed drc check after the routed one must
       give the three lines of the routed check and the verdict line only.
     - tests/test_cml_path.py, test_signoff_routed_stops_at_the_next_check;
       mutant path_routed_runs_on.
     - closed
   * - E5
     - low
     - Without its own check, an RTL that leaves a current-mode pin open
       (``.VBN()``) ended in ``KeyError: None``, and no test held the
       message.
     - The RTL with voter's VBN left open must be refused with ``the RTL
       leaves voter/VBN open``.
     - tests/test_cml_path.py,
       test_an_rtl_that_leaves_a_current_mode_pin_open_is_refused; mutant
       path_open_rtl_pin_unnamed.
     - closed
   * - E6
     - high
     - ``write()`` of omvote/platform.py ignoring ``strap_faults()``
       passed, so the platform would be written for a block that a Metal4
       strap of one net misses.
     - The platform written with block straps 40 um apart from x 30 um,
       which cross the voter and miss the 10.56 um stage, must be refused
       with om_cmos2cml's VSS strap named, and nothing written.
     - tests/test_block.py, test_a_block_that_a_metal4_strap_misses_is_refused;
       mutant platform_without_strap_faults.
     - closed
   * - E7
     - medium
     - The tracks test compared the written tracks with
       ``platform.LAYERS`` itself, so a LAYERS without Metal5 passed while
       MAX_ROUTING_LAYER is Metal5.
     - The test reads MAX_ROUTING_LAYER = Metal5 from the written
       config.mk and requires tracks on Metal1 to Metal5, named in the
       test.
     - tests/test_block.py,
       test_tracks_are_made_on_metal1_to_the_highest_routing_layer; mutant
       platform_tracks_without_metal5.
     - closed
   * - E8
     - medium
     - The LEF reader of omvote/lef.py, each check taken out in turn, read
       without complaint a MACRO inside an open MACRO, a macro defined
       twice, SIZE 0 BY 4.62 and a pin closed by another pin's name.
     - Each is a refused case with its line named: ``line 13 is not LEF:
       MACRO om_other``, ``line 14: macro om_probe is defined twice``,
       ``SIZE 0.000 BY 4.620`` and ``SIZE 1.440 BY 0.000``, ``END B``
       closing pin A.
     - tests/test_lef_pins.py, test_garbled_lef_is_refused; mutants
       lef_macro_inside_a_macro, lef_macro_twice, lef_size_zero,
       lef_pin_ended_by_any_name.
     - closed
   * - E9
     - medium
     - The reset-path check of omvote/block.py accepted a Q_N point of
       either edge, so a reset path through a falling Q_N (the clear arc)
       passed.
     - The routed block's reset path with its Q_N point made falling must
       be refused with ``rising Q_N``.
     - tests/test_block.py,
       test_block_reset_path_report_that_misses_a_part_fails; mutant
       reset_q_n_either_edge.
     - closed
   * - E10
     - low
     - ``--root`` with ``--picture`` drawing the GDS under the current
       folder, not under the root, passed.
     - ``main`` run from another folder with ``--root`` must draw
       the root's 6_final.gds (the drawing step is replaced by a recorder
       in the test).
     - tests/test_block.py, test_main_draws_the_picture_of_the_root_given;
       mutant picture_of_the_folder.
     - closed
   * - E11
     - medium
     - omvote/bufsize.py taking a measured delay of exactly 0 s as a delay
       passed, and such a candidate would win the ranking.
     - A fall delay of 0 must be refused with ``n300_fall is 0.0, not a
       delay``.
     - tests/test_bufsize.py, test_a_delay_of_zero_is_refused; mutant
       zero_delay_taken.
     - closed
   * - E12
     - medium
     - WIDTH_TOL doubled to a whole 5 nm step passed. The one refusal
       case, 5 nm off, was refused only by floating-point rounding.
     - Chains 3 nm off in the first stage's NMOS and PMOS and in the
       output stage's PMOS must be refused. Chains 2 nm off in both stages
       are read.
     - tests/test_bufsize.py,
       test_a_chain_whose_widths_disagree_with_its_name_is_refused and
       test_a_chain_just_inside_the_grid_is_read; mutant width_tol_doubled.
     - closed
   * - E13
     - medium
     - The output stage's PMOS width was never compared in a test.
     - Output stages of 1.2/4.2 um and 1.2/4.083 um must be refused with
       the widths named.
     - tests/test_bufsize.py,
       test_a_chain_whose_widths_disagree_with_its_name_is_refused; mutant
       output_pmos_unread.
     - closed
   * - E14
     - high
     - omvote/abut.py killing only the runner, not its process group,
       passed test_runner_past_its_time_out_is_killed_whole_and_fails
       after 600 s, because the test had no time bound of its own. The
       same test read /proc straight after the kill and failed once on the
       unchanged code under load (the killed sleep still in state R with
       PPid 1).
     - The test runs the call in a thread and fails if it has not
       returned 20 s after its start (its time-out is 3 s), killing the
       runner's child itself so that nothing stays behind. It then polls
       the child's state every 0.1 s, 50 times at most, until it is gone
       or a zombie.
     - tests/test_abut.py,
       test_runner_past_its_time_out_is_killed_whole_and_fails; mutant
       abut_kills_only_the_runner. On a copy with only the runner killed,
       the test failed in 20.0 s (2026-12-21).
     - closed
   * - E15
     - medium
     - Two full DRC reports in a run folder were judged on the first by
       name when the count check was taken out.
     - A stand-in runner that writes two full reports must be refused with
       ``2 full DRC reports``.
     - tests/test_abut.py, test_runner_that_leaves_two_full_reports_refused;
       mutant abut_first_of_two_reports.
     - closed
   * - E16
     - low
     - Without its database unit check, a cell drawn at another database
       unit was refused later, as a block of the wrong height.
     - A voter drawn at 0.5 nm must be refused with its database unit
       named.
     - tests/test_abut.py,
       test_cell_at_another_database_unit_refused_by_its_unit; mutant
       abut_any_database_unit.
     - closed
   * - E17
     - medium
     - Without its origin check, a cell whose prBoundary does not start at
       the origin was placed shifted and composed without complaint.
     - A stage whose prBoundary starts 5 nm right of the origin must be
       refused with the boundary's place named.
     - tests/test_abut.py, test_prboundary_off_the_origin_refused; mutant
       abut_boundary_anywhere.
     - closed
   * - E18
     - low
     - A marker of a cell held by exactly the crowd limit of compositions
       named by the cell instead of by each composition passed.
     - The marker test runs at one composition, at CROWD and at CROWD + 1,
       and requires the compositions named up to CROWD.
     - tests/test_abut.py,
       test_marker_of_a_cell_named_by_its_place_or_by_its_cell; mutant
       abut_crowd_limit_included.
     - closed
   * - E19
     - medium
     - A copy of tests/test_block_mutants.py and tests/test_cml_mutants.py
       imports its own omvote only because pyproject.toml is copied with
       it. Nothing asserted so.
     - Every run of a copy loads tests/origin_plugin.py, which prints the
       folder omvote was imported from, and each unchanged-copy test
       requires it to be the copy's.
     - tests/test_block_mutants.py and tests/test_cml_mutants.py,
       test_unchanged_copy_passes_from_elsewhere.
     - closed

The audit's report does not list its three changes that could never
change a result, so they can't be named here. Three changes
of the same kind found in a reading of the same files are listed below,
each with the reason it cannot change a result. Each was applied to a copy
on 2026-12-21, and the suites that read the changed code passed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - reason
     - suites run on the copy
   * - omvote/block.py, ``instances()`` compares ``len(found)`` with the
       declared count in place of its own counter
     - A component listed twice is refused before it is counted, so the
       counter always equals the number of names found.
     - block, cmlpath
   * - omvote/cmlpath.py, ``members()`` also keeps pins left open, under
       the net None
     - The None net is never looked up. A pin open in the RTL is refused
       first, and one open in the final netlist is reported before its
       net would be read.
     - cmlpath
   * - omvote/abut.py, ``landings()`` counts the places of a marker
       unsorted
     - The order only sets the order of a Counter's keys. ``main`` prints
       each rule's places sorted, and the results are compared as
       dictionaries.
     - abut_no_drc, abut

14. Cases of the CI budget and the one configuration
====================================================

The reading of the CI budget and the report checkpoints (design review,
cases T1 to T5) found that CI of commit f29414d took 1,830 s on one machine
and 2,562 to 2,743 s on another, on 2 cores, against the 60 minutes of the
specification, and that the finished brief would pass that limit. Cases T2
and T3 bind the repair below. T1, T4 and T5 bind the report checkpoints,
which come with reports/cml.md and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - T1
     - high
     - A transient checkpoint of a whole voter deck runs all six paths
       (79 to 85 s at one thread), so the checkpoints of a report would
       take about 20 min on 2 cores against 3 min.
     - None yet: the checkpoints come with reports/cml.md, which is not
       written yet (signoff/pending, brief:cml_sweeps).
     - none yet
     - open
   * - T2
     - high
     - The routed check of signoff/omvote_cml.toml read every master of
       the probe's DEF and needed every listed row cell used, so the row
       cells' drawn views, Liberty, arcs and logic were judged twice, once
       in each configuration.
     - One configuration, signoff/omvote.toml, holds all twelve cells and
       includes the locked signoff/omvote.limits.toml. Its routed check
       judges om_tmr_top, one block of the counter and the EDS voting path
       (doc/block.md). One Liberty file a corner holds every cell, the
       blocks with their area, pin directions and the input capacitance
       of om_cmos2cml's CMOS pins. signoff/omvote_row.toml and
       signoff/omvote_cml.toml are gone, and their limits files stay as
       copies of the lock.
     - .ci/run of commit b00c5bb on a clean clone, 2 cores, 2026-12-21:
       ``signoff run signoff/omvote.toml`` took 551 s and ended SIGNOFF
       OPEN with only vsr_cml2cmos open, its routed check passed 12 of 12
       on om_tmr_top, and the three faults were each caught by logic.
       tests/test_block.py and tests/test_cml_path.py run the counter's
       and the path's own checks on the block.
     - closed
   * - T3
     - high
     - Priced from measured counts, the finished brief needs about 64 min
       of CI on 2 cores, and no stage's time was printed.
     - .ci/run prints the wall time of each stage of the plan's section 14
       and whether it is inside its budget. make and make test write the
       venv under build/ themselves. pytest runs on every core
       (pytest-xdist, tests that read one shared run kept on one worker),
       a planted bug runs only the tests it must fail, and the tests that
       read one buffer or tran_bdd run share it. signoff runs once, and
       the voters' DC benches use the sparse solver KLU.
     - The run of b00c5bb printed 74 s for install and views, 431 s for
       the characterisation, 78 s for the flow, 491 s for pytest (799
       tests, over its 420 s while other cores were busy) and 551 s for
       signoff, 1,625 s in all. The run of 35ff0ec, with the other cores
       idle, printed 50, 325, 57, 384 and 586 s, 1,402 s in all, every
       stage inside its budget. The run of 0206aad printed 53, 432, 78,
       435 and 615 s, 1,614 s in all. The run of 76b1f24, the same code,
       took 841 s with every stage inside (doc/budget.md, section 1).
     - open: two runs of four met every budget and 25 minutes; the run
       of 0206aad had pytest 15 s over and the run 114 s over
   * - T4
     - high
     - An end-point checkpoint at ss and 100 uA fails every landing, and
       a boundary between pass and miss can move while the nominal and
       end points hold.
     - None yet: binds the checkpoints of reports/cml.md.
     - none yet
     - open
   * - T5
     - medium
     - Y and Y_N of om_cmlmaj3_bdd exchanged move the worst figures over
       both backgrounds by at most 1.8 %.
     - None yet: binds the transient checkpoints of reports/cml.md.
     - none yet
     - open

The repair itself found the cases below, each in a run of this work.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - G1
     - high
     - Tried as a new user would, ``make`` on a fresh clone stopped with
       "No module named 'liberty'", because only .ci/run made the venv
       and installed the Python packages.
     - The Makefile includes build/venv/omvote.mk, whose rule writes the
       venv (with the system's site packages) and installs the package
       into it before any other step, and puts the venv first on PATH for
       every step. .ci/run no longer makes a venv or changes PATH.
     - .ci/run of commit b00c5bb on a clean clone, which calls make with
       no venv on PATH.
     - closed
   * - G2
     - high
     - With the blocks in the Liberty files, signoff's liberty check
       refused om_cmos2cml (A and A_N have no capacitance) and om_cmlbias
       (IREF has no capacitance): a block pin that is not listed under
       ``levels`` or ``bias`` needs a capacitance.
     - A and A_N of om_cmos2cml are CMOS inputs that the flip-flops drive,
       so their capacitance is now simulated on the extracted netlists
       (omvote/char/blockpins.py) and written at both corners. IREF takes
       a reference current and carries no signal, so it is listed as a
       bias port of om_cmlbias.
     - tests/test_blockpins.py (refusals, both orders, a charge just past
       zero, the second simulation by charge sharing, 0.7 % apart at
       typ_3p30V_25C); the liberty and arcs checks of the run of commit
       b00c5bb (arcs compares the two pins with ngspice at both corners).
     - closed
   * - G3
     - high
     - With the blocks in the Liberty files, signoff's logic check took
       its vector step of 1.8 ns from the library's tables instead of the
       6 ns it used while the blocks had no Liberty, and both voters
       missed the level of 1 (2.879 V against 2.95 V at
       slow_3p00V_125C), so logic failed in the first run of the one
       configuration.
     - ``step_ns = 6`` on om_cmos2cml and both voters, the step of every
       earlier run, with the reason in signoff/omvote.toml. The voters'
       settling is a figure of reports/cml.md, not of the logic check.
     - The logic check of the run of commit b00c5bb, 42 of 42 passed.
     - closed

15. Statements of the documents
===============================

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 27 24 10

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
     - status
   * - K1
     - medium
     - The voters' maximum toggle rate was neither given nor pending,
       and the om_dfrbp_1 datasheet, section 6, read a negative recovery
       as before the clock edge.
     - Pending row brief:cml_toggle_rate; recovery's sign restated.
     - none: documents only
     - closed
