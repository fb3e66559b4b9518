# omvote budgets

## 1. CI time and disk

The specification allows .ci/run 60 minutes on 2 cores, and the project aims
for 45. Each landing records its measured wall time and the disk used under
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

In the first two runs pytest took about 15 s, most of it in the layout
generator tests, and signoff's drc and abutment checks took about 20 s. In
the three runs of commit 0965ca5 pytest took 71 to 77 s. The layout tests
now start 24 klayout processes (two rounds of eight at once, three runs
that must fail on their temporary folder, and the single runs), and each
process spends about 5 s loading the kit's PCell library.

Of the 25 MB under build/, 24 MB is the Python venv that .ci/run makes, and
signoff's own folder takes 1 MB. No bench writes a rawfile, because every
deck runs in batch mode and measures with .meas.

## 2. Run counts

The benches of this landing are the threshold sweep of om_inv_1 (seven
inverters in one DC run), the operating points that check it, and the bare
MCML pair of the second review, each one ngspice run. pytest runs them once
each, together with five short decks that test the ngspice step, so a CI
run starts eight ngspice runs, each of under a second. The characteriser is not built yet, so no characterisation run is
counted.
