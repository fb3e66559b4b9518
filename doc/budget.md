# omvote budgets

## 1. CI stages

.ci/run runs CI in the stages below, one after another, reads each stage's
wall time from its own clock and prints it beside the stage's budget on 2
cores. pytest and `signoff run` are the steps of `make test`, the README's
test command, and each writes its own wall time to build/reports/stages/,
where .ci/run reads it. The budgets are those of the plan's section 14, set
for the end of both releases. The report checkpoints come with
reports/cml.md, which is not written yet.

| stage | budget on 2 cores | f29414d, two configurations | b00c5bb | 35ff0ec | 0206aad | 76b1f24 |
|---|---|---|---|---|---|---|
| install, netlists, GDS, LEF, extraction | 240 s | about 280 s | 74 s | 50 s | 53 s | 34 s |
| characterisation of every row cell | 540 s | 313 s | 431 s | 325 s | 432 s | 219 s |
| OpenROAD flows | 300 s | about 95 s (two) | 78 s (one) | 57 s (one) | 78 s (one) | 35 s (one) |
| pytest | 420 s | 784 s | 491 s, over | 384 s | 435 s, over | 242 s |
| signoff run | 840 s | about 1,360 s (two) | 551 s | 586 s | 615 s | 311 s |
| report checkpoints | 180 s | none | none | none | none | none |
| whole run | 60 min, 25 min for this repair | 1,830 s | 1,625 s | 1,402 s | 1,614 s | 841 s |

The figures of f29414d are those of the run of 2026-12-21 on another
machine that the plan's section 14 names. The run of commit b00c5bb
was `bash .ci/run` in a fresh clone, under `taskset -c 0,1`, with HOME set
to an empty folder, on 2026-12-21, while a pytest of the same tests ran on
two other cores of the machine. It ended with exit 0, 799 tests passed and
SIGNOFF OPEN, with only the row vsr_cml2cmos of om_cml2cmos (not designed
yet) open.

Two figures missed there. pytest took 491 s, 71 s over its budget, and
the whole run took 1,625 s (27.1 min), 125 s over the 25 minutes that this
repair set. pytest now runs on both cores (pytest-xdist, tests that read one
shared run kept on one worker), and each planted bug runs only the tests
it must fail. Runs of the same tests under `taskset` on two cores of this
machine took 373 to 476 s as the load on the other cores changed, against
905 to 1,127 s for the tests of commit 6934d00 run beside them. About
360 s of the work is the kit's KLayout DRC on one thread: the two runs on
every composition of the row grid (blocks built of row cells, and the
drawn blocks) and the two runs of blocks placed too close, beside the
buffer bench at a tenth of the time step. signoff's run fell from about
1,360 s in two configurations to 551 s in one, with the DC benches of the
voters on the sparse solver KLU.

The run of commit 35ff0ec, which adds only this record to b00c5bb, was
started the same way on the same day with the other six cores idle. It
ended with exit 0, 799 tests passed and SIGNOFF OPEN with only
vsr_cml2cmos open, in 1,402 s (23.4 min), with every stage inside its
budget. The two runs of the same code differ by 223 s, most of it in the
characterisation (431 and 325 s) and pytest (491 and 384 s).

The run of commit 0206aad, which shares the flow settings of both designs
in one file and changes no check, was started the same way with the other
cores idle as far as this project's work goes. It ended with exit 0, 799
tests passed and SIGNOFF OPEN with only vsr_cml2cmos open, in 1,614 s
(26.9 min). pytest took 435 s, 15 s over its budget, and the whole run was
114 s over the 25 minutes of this repair. The characterisation, which runs
the same 1,222 decks in every run, took 432 s against 325 s in the run of
35ff0ec, so the machine itself was slower. Of the three runs of the one
configuration, only that of 35ff0ec met every budget and the 25 minutes,
so the repair has no margin yet. The largest share of pytest that is left
is the kit's KLayout DRC on one thread (about 360 s of work).

The run of commit 76b1f24, whose code and tests are those of 0206aad (it
changes documents and adds one project row to signoff/pending), was started
the same way on 2026-12-22 with the other cores idle. It ended with exit 0,
799 tests passed and SIGNOFF OPEN with only vsr_cml2cmos open, in 841 s
(14.0 min), every stage inside its budget. The same decks and tests took
about half the time of the day before, so the spread between runs of one
code on this machine is up to a factor of two.

## 2. CI time and disk

The specification allows .ci/run 60 minutes on 2 cores, and the project aimed
for 45 until the stage budgets above. Each landing records its measured wall time and the disk used under
build/ in the table below. Every run was `bash .ci/run` in a fresh clone of
main, with CI=true, HOME set to an empty folder and no standard input. The
2-core runs were started under `taskset -c 0,1`.

| date | commit content | cores | wall time | build/ | verdict |
|---|---|---|---|---|---|
| 2026-12-19 | template, om_tap, om_fill_1, om_inv_1 | 2 | 62 s | 25 MB | SIGNOFF OPEN, 70 tests passed |
| 2026-12-19 | template, om_tap, om_fill_1, om_inv_1 | 8 | 45 s | 25 MB | SIGNOFF OPEN, 69 tests passed (one commit earlier) |
| 2026-12-19 | own TMPDIR for every klayout run (commit 0965ca5), run 1 | 2 | 136 s | 33 MB | SIGNOFF OPEN, 77 tests passed |
| 2026-12-19 | the same commit, run 2 | 2 | 148 s | 33 MB | SIGNOFF OPEN, 77 tests passed |
| 2026-12-19 | the same commit, run 3 | 2 | 156 s | 33 MB | SIGNOFF OPEN, 77 tests passed |
| 2026-12-19 | om_maj3_1 (commit 38eda2b) | 2 | 174 s | 33 MB | SIGNOFF OPEN, 103 tests passed |
| 2026-12-19 | characteriser, Liberty and Verilog (commit 3fdac45) | 2 | 268 s | 36 MB | SIGNOFF OPEN, 131 tests passed |
| 2026-12-19 | om_dfrbp_1 and its fault (commit 158839d) | 2 | 444 s | 52 MB | SIGNOFF OPEN, 150 tests passed |
| 2026-12-19 | om_dfrbp_1 arcs and constraints (commit e7d43fa) | 2 | 1532 s | not read | SIGNOFF OPEN, 169 tests passed |
| 2026-12-19 | routed block om_tmr_reg4 (commit 217a7c2) | 2 | 1528 s | 55 MB | SIGNOFF PASS, 183 tests passed |
| 2026-12-20 | preset arc of Q_N, OpenSTA arc check, one search a deck (commit c911642) | 2 | 884 s | 58 MB | SIGNOFF PASS, 216 tests passed |
| 2026-12-20 | om_cmlmaj3_eds and om_cmos2cml at schematic level, second configuration (commit eb7975e) | 2 | 967 s | 60 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 263 tests passed |
| 2026-12-20 | checks of the current-mode benches and their tests (commit 5459c68) | 2 | 593 s | 60 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 335 tests passed |
| 2026-12-20 | om_cmos2cml and om_cmlmaj3_eds drawn, fault eds_tail_cut (commit 15fd112) | 2 | 836 s | 72 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 388 tests passed |
| 2026-12-20 | om_buf_2, om_tiehi, om_tielo and the counter block om_tmr_cnt4 with a clock tree (commit d21eb4f) | 2 | 799 s | 77 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 432 tests passed |
| 2026-12-20 | tests that the block, buffer, counter, LEF and abutment checks can fail (commit 662d671) | 2 | 1098 s | 77 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 495 tests passed |
| 2026-12-20 | one Liberty table reader for the tests, the kit DRC runner killed whole past its limit (commit 547e6a6) | 2 | 1037 s | 77 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 496 tests passed |
| 2026-12-20 | current-mode blocks three rows high, pin landing check, abutment on the row grid (commit 7b1dbba) | 2 | 1012 s | 78 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 580 tests passed |
| 2026-12-20 | macro grid, routed probe om_cml_path, row cells in omvote_cml (commit 5d0d034) | 2 | 1126 s | 101 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 626 tests passed |
| 2026-12-21 | om_cmlbias drawn, om_cmlmaj3_bdd at schematic level, the BDD and bias benches (commit 22d467d) | 2 | 2263 s | 102 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 708 tests passed |
| 2026-12-21 | the same work after the mends of the second read and this record (commit ba1b0b6) | 2 | 2398 s | 102 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 708 tests passed |
| 2026-12-21 | om_cmlmaj3_bdd drawn and signed off on its extracted netlist, fault bdd_outputs_exchanged (commit 5b34184) | 2 | 2605 s | 128 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 723 tests passed |
| 2026-12-21 | abutment DRC on one KLayout thread, the mutant's text (commit 4faceee) | 2 | 2469 s | not read | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 725 tests passed |
| 2026-12-21 | the same work after the mend of the runner's last line (commit 168f1e9) | 2 | 2618 s | not read | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 725 tests passed |
| 2026-12-21 | tests for the checks that a second audit's changes passed (commit e7387b4) | 2 | 2743 s | 128 MB | omvote_row SIGNOFF PASS, omvote_cml SIGNOFF OPEN, 778 tests passed |
| 2026-12-21 | one configuration and the block om_tmr_top, before the pytest speed-up (commit 2b1ed82) | 2 | stopped in pytest (868 s) after stages of 58, 722 and 79 s | not read | 796 passed, 1 failed: a planted bug's text that the block's reading had changed; no signoff run |
| 2026-12-21 | one configuration, om_tmr_top, pytest on both cores (commit b00c5bb) | 2 | 1625 s | 125 MB | SIGNOFF OPEN, 799 tests passed |
| 2026-12-21 | the same code with the stage record (commit 35ff0ec), other cores idle | 2 | 1402 s | 125 MB | SIGNOFF OPEN, 799 tests passed |
| 2026-12-21 | one file of flow settings for both designs (commit 0206aad) | 2 | 1614 s | 125 MB | SIGNOFF OPEN, 799 tests passed |
| 2026-12-22 | documents: toggle rate pending, sign of recovery (commit 76b1f24) | 2 | 841 s | 125 MB | SIGNOFF OPEN, 799 tests passed |

In the first two runs pytest took about 15 s, most of it in the layout
generator tests, and signoff's drc and abutment checks took about 20 s. In
the three runs of commit 0965ca5 pytest took 71 to 77 s. The layout tests
now start 24 klayout processes (two rounds of eight at once, three runs
that must fail on their temporary folder, and the single runs), and each
process spends about 5 s loading the kit's PCell library.

Of the 25 MB under build/, 24 MB is the Python venv that .ci/run makes, and
signoff's own folder takes 1 MB. No bench writes a rawfile, because every
deck runs in batch mode and measures with .meas.

The run of commit e7d43fa shared the machine with a local characterisation
for part of its time, so its figure is high. In the run of commit 217a7c2
the characterisation took 1112 s of the 1528 s (25.5 minutes), pytest
143 s, the OpenROAD flow of the block 62 s and signoff's run about
3 minutes, of which its routed check took 66 s and its faults check 29 s,
beside the other checks.

In the run of commit c911642, which runs every constraint search of the
flip-flop in decks of one instance and every timing deck at one slew and
one load (doc/char.md), the characterisation took 502.3 s of the 884 s,
45 % of the 1112 s before. The times below were read from the run's own
output and from the times at which it wrote its files: the views up to
the LEF and extracted netlists 40 s, the characterisation 502 s, the
OpenROAD flow of the block 63 s, pytest 142 s and signoff's run about
135 s, of which its arcs check took 113 s and its faults check 19 s,
beside the other checks.

The run of commit eb7975e is the first with both configurations. The
characterisation took 471.9 s, the OpenROAD flow of the block 59 s and
pytest 160 s, of which the tests of omvote/cml.py with their four ngspice
runs took about 20 s. signoff's run of omvote_row took about 2 minutes as
before, and its run of omvote_cml 104 s, nearly all of it in the spec
check (dc_eds and tran_eds at both corners on the xschem netlists and 30
mismatch samples of dc_eds). The drawn checks of the current-mode blocks
do not run yet, because the blocks have no layout.

In the run of commit 5459c68 the characterisation took 255.7 s and the
OpenROAD flow of the block 43 s, as the run printed them, and pytest 106 s.
That pytest holds the five new ngspice runs of tests/test_cml.py and the
eleven pytest runs of tests/test_cml_mutants.py on a copy of the project,
which start no simulation. The characterisation ran the same 1164 decks as
in the run of commit eb7975e (471.9 s), and its code has not changed since,
so the difference lies in the machine that ran it.

The run of commit 15fd112 is the first with the current-mode blocks drawn.
The characterisation took 302.5 s, the OpenROAD flow of the block 39 s and
pytest 151 s, as the run printed them. That pytest adds two kit DRC runs
of tests/test_abut.py (the abutted blocks and a planted stack) and two
layout generator runs of the blocks. signoff's run of omvote_cml now holds
the drawn checks and logic on the extracted netlists, and its check times
as printed were drc 15 s, logic 40 s, spec 216 s and faults 12 s. The spec
check runs the same 34 decks as before, now on the extracted netlists.

The run of commit d21eb4f is the first with om_buf_2, the tie cells and the
counter block. The characterisation ran 1220 decks in 276.2 s, the OpenROAD
flow of the block, now with port buffering, repair_design, clock tree
synthesis and the timing repairs, took 46 s, and pytest 168 s, as the run
printed them. pytest adds the Icarus runs of the counter, one buffer bench
at the typical corner and one trig-targ deck.

In the run of commit 662d671 the characterisation ran the same 1220 decks
in 347.2 s, the OpenROAD flow of the block took 45 s and pytest 344 s, as
the run printed them. Of the 176 s that pytest added, two sources are
known: tests/test_block_mutants.py, which took 78 s on 8 cores outside CI
with its 28 pytest runs of copies and three kit DRC runs, and the buffer
bench at a time step of 0.1 ps, which took 69 s outside CI. Their times
within the CI run were not read apart.

In the run of commit 7b1dbba the characterisation ran the same 1220 decks
in 282.4 s and pytest took 347 s, as the run printed them. pytest now
starts four kit DRC runs in tests/test_abut.py, two of them on all 216
compositions of the row grid (once with blocks built of row cells, once
with the drawn blocks). A run of tests/test_abut.py alone on 8 cores
outside CI, before the stacked pairs were added, took 180 s.

The run of commit 5d0d034 adds the routed probe om_cml_path. Its flow took
37 s and the counter block's 43 s, as the run wrote them, and pytest took
368 s. signoff/omvote_cml.toml now lists the row cells beside the blocks,
so its run also judges their drawn views, Liberty, arcs and logic: its
arcs check took 104 s and its routed check 35 s there, beside its other
checks, against 54 s and 24 s in the run of omvote_row. `make cml-path`
runs signoff's routed check once more on its own (11 s). build/ grew to
101 MB: signoff's folders take 46 MB, the venv 32 MB and the probe's flow
folder 7.2 MB.

The run of commit 22d467d took 2263 s, twice the 1126 s of commit
5d0d034 above, and stays inside the 45 minutes aimed at.
Other runs of this work went on on cores 2 to 7 while it ran. The
characterisation ran its 1220 decks in 444.7 s, against 282.4 s in the run
of commit 7b1dbba, with no deck added. pytest took 919 s and signoff's run
of omvote_cml 495 s in its spec check alone, which now simulates dc_bdd,
tran_bdd and dc_bias at both corners beside the EDS benches. A second
pytest run of the same clone with `--durations=30`, on cores 2 and 3 with
cores 0 and 1 idle, took 927 s. Its slowest tests were the two kit DRC
runs of tests/test_abut.py on every composition of the row grid (126 s
and 104 s, now 468 compositions with om_cmlbias among the blocks), the
buffer sizing at a tenth of the time step (121 s), and the two tran_bdd
tests of tests/test_cml_bdd.py (57 s and 47 s). The run of commit ba1b0b6
had the machine to itself: the characterisation took 473.3 s and pytest
933 s, so the slower characterisation is not owed to the other work.

The run of commit 5b34184, with om_cmlmaj3_bdd drawn, took 2605 s, the
same as the 2601 s of commit f3766e2 and 95 s inside the 45 minutes
aimed at. The machine ran nothing else. The characterisation took
479.9 s and pytest 1014 s, as the run printed them. In signoff's run of
omvote_cml the spec check took 591 s, now with dc_bdd and tran_bdd on the
extracted netlists, the arcs and logic checks 272 s each and the faults
check 129 s with the second fault. tests/test_abut.py now composes 816
layouts with om_cmlmaj3_bdd among the blocks. In a pytest run of the same
code with `--durations=25` on the 8-core machine outside CI, its two kit
DRC runs on every composition took 186 s (blocks built of row cells) and
118 s (the drawn blocks), the largest shares of pytest.

The runs of commits 4faceee and 168f1e9 are the first with the abutment
DRC on one KLayout thread. A local pytest ran on six other cores for the
first 16 minutes of the run of commit 4faceee.

The run of commit e7387b4 took 2743 s, 43 s over the 45 minutes aimed at
and inside the limit of 60 minutes. A local pytest of the same code ran on
cores 2 to 7 for its first 18 minutes. The characterisation took 477.6 s,
the probe's flow 73 s and pytest 1027 s, as the run printed them. In
signoff's run of omvote_cml the spec check took 707 s and the arcs and
logic checks about 400 s each, beside each other. pytest now holds 22 more
runs of changed copies in tests/test_block_mutants.py and three more of
unchanged ones. On the 8-core machine outside CI, tests/test_block_mutants.py
and tests/test_cml_mutants.py took 251 s together in a run of the same day.

## 3. Run counts

A CI run starts the ngspice runs listed below. Every deck runs in batch
mode, measures with .meas and writes no rawfile.

| step | runs | note |
|---|---|---|
| characterisation (`make lib`) | 1220 | 26 for each of om_inv_1, om_buf_2 and om_maj3_1, one for each of om_tiehi and om_tielo and 530 for om_dfrbp_1, at each of the two corners (doc/char.md) |
| buffer sizing (`make buf-size`) | 2 | bench/buf_size.sp at both corners |
| pytest | 35 | nine read from tests/test_cml_bdd.py: dc_bdd at both corners, dc_bdd with the shared-node case at both corners, tran_bdd at the typical corner once, which the exchange test and the second measure both read, with the second measure's own deck, dc_bdd and load_eds at the typical corner for the hand swing, and dc_bias at the typical corner. One read from the tests added with the repair of the block and buffer checks: bench/buf_size.sp at the typical corner at a time step of 0.1 ps, set beside the run at 1 ps below (tests/test_bufsize.py); tests/test_block_mutants.py starts none. Two read from the tests added with om_buf_2: bench/buf_size.sp at the typical corner, which the Liberty comparison and the ranking at a tenth of the time step both read (tests/test_bufsize.py), and the trig-targ deck of tests/test_review_pair.py. Nine runs of tests/test_cml.py, read from the tests: dc_eds at both corners, dc_eds and load_eds at the typical corner, op_eds at both corners, op_eds and load_eds at the typical corner, and dc_eds with a half-width replica at the slow corner; tests/test_cml_mutants.py starts none. The other 14 were counted by a logging wrapper around ngspice in one pytest run of commit 217a7c2: six decks that test the ngspice step and the characteriser's failure on a flat output, the om_inv_1 threshold sweep and its operating-point check, the bare MCML pair, the om_maj3_1 delay bench at the typical corner, and the second simulations of om_maj3_1, om_inv_1 and the flip-flop (two). The tests added between that commit and tests/test_cml.py start no ngspice run |
| signoff spec | 40 | dc_eds, tran_eds, dc_bdd, tran_bdd and dc_bias at both corners, and 30 mismatch samples of dc_eds at the typical corner, on the extracted netlists; dc_eds and dc_bdd run on the sparse solver KLU, which took one mismatch sample from 21 s to 12 s in a run by hand with the same operating points |
| signoff logic and arcs | set by signoff | not counted here; from commit 5d0d034 to the one configuration both configurations ran the row cells' arcs and logic, and the one configuration runs them once |
| characterisation of the blocks' CMOS inputs | 2 | om_cmos2cml's A and A_N at each corner (omvote/char/blockpins.py), inside `make lib` |

The flip-flop's share of the characterisation in two CI runs on 2 cores is
listed below. In the run of commit 217a7c2 its timing and leakage decks ran
among those of the other cells, and the eight search steps of each corner,
a deck of 63 searches each, ran one after another beside those of the other
corner. In the run of commit c911642 each search runs its eight steps, a
deck of one instance each, in one worker, beside the other searches and
decks. The ngspice time is the sum of the cell's own runs.

| corner | runs, 217a7c2 | ngspice time, 217a7c2 (s) | runs, c911642 | ngspice time, c911642 (s) |
|---|---|---|---|---|
| typ_3p30V_25C | 14 | 956.0 | 530 | 428.0 |
| slow_3p00V_125C | 14 | 979.2 | 530 | 406.3 |

The characterisation of the same decks on this machine outside CI, also
on two cores, took 464.2 s (doc/char.md), so two runs of the same decks on
two cores differ by about 40 s. The main job `make` also runs the om_maj3_1
delay bench at both corners (two runs), which CI does not run. The fault
dfrbp_d_reset_swapped, whose build remakes the netlist and GDS of om_dfrbp_1
in signoff's copy of the project and whose check runs logic on it, runs
beside signoff's other checks. This leaves the CI run at 967 s, against the
specification's limit of 60 minutes and the project's aim of 45 minutes.
