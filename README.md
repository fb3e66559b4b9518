# omvote

omvote is a cell library and a Python 3.11 tool for IHP SG13G2 on the
thick-oxide devices sg13_hv_nmos and sg13_hv_pmos at 3.3 V. It lays out rival
majority-voter topologies (static CMOS, and MOS current-mode logic by the
differential-symmetric and the BDD method) and compares them after
extraction, so that a designer of SEU-tolerant 3.3 V control logic can see
what triple modular redundancy costs.

This release holds the row template and its cells: om_tap, om_fill_1, the
tie cells om_tiehi and om_tielo, the reference inverter om_inv_1, the buffer
om_buf_2, the static voter om_maj3_1 and the flip-flop om_dfrbp_1, and the
current-mode voters om_cmlmaj3_eds and om_cmlmaj3_bdd, their input stage
om_cmos2cml and the tail bias om_cmlbias, drawn as blocks with LEF
abstracts. doc/template.md describes the row, doc/maj3.md
the voter, doc/dfrbp.md the flip-flop, doc/buf.md the buffer and the tie
cells, doc/char.md the characterisation, doc/block.md the routed block
om_tmr_top (the TMR counter and the EDS voting path), doc/cml.md the
current-mode cells and their routed probe om_cml_path, and doc/budget.md
the CI time of each stage. signoff/pending lists every cell, report, check
and missed figure that is not met yet.

## 1. Set-up

Two commands do all the set-up and work, from the repository root:

| command | what it does |
|---|---|
| `make` | the main job: layouts, netlists, LEF abstracts, extraction, characterisation with Liberty and Verilog at both corners, the routed block, the routed probe of the current-mode voting path, the inverter threshold bench, the voter delay bench, the buffer sizing bench, the tap pitch, and the reports of om_cmlmaj3_eds, om_cmlmaj3_bdd and om_cmlbias |
| `make test` | the views and the routed block, pytest, then `signoff run signoff/omvote.toml`, then prints signoff/pending |

Both commands first write a Python venv under build/venv (with the system's
site packages) and install this package into it with `pip install -e .`,
so a fresh clone needs nothing else. Every step runs with the venv first on
PATH. `bash .ci/run` installs the Debian packages that both need, runs the
stages of the CI budget one after another (doc/budget.md) with `make test`
as the last, and prints the wall time of each stage.

## 2. Tools

The project needs these tools on PATH, as the `chip` machine provides them:
KLayout with the kit's SG13_dev PCells, xschem, ngspice, OpenROAD with the
OpenROAD flow scripts in $FLOW_HOME, OpenSTA (`sta`), Yosys, Icarus Verilog, GNU
Make, Python 3.11, and `signoff`. `.ci/run` installs Icarus Verilog from
Debian's iverilog package where the machine lacks it. The kit is found through `$PDK_ROOT/ihp-sg13g2`. This machine
sets PDK to another kit, so the Makefile and every own script export
PDK=ihp-sg13g2 for each tool step.

`signoff` is the project's sign-off. It judges the layouts against the kit's
DRC decks, the xschem netlists (its lvs), the LEF abstracts, the Verilog and
Liberty views and the routed block. The last line of its output decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending with its reason. One configuration,
signoff/omvote.toml, holds every cell of the library and includes the
locked signoff/omvote.limits.toml. The benches of the current-mode blocks
call `python3 -m omvote.cml` after each run (`post`), and its routed check
judges om_tmr_top, the one block that uses every row cell. The run ends
SIGNOFF OPEN while om_cml2cmos, which is not designed yet, holds a row in
signoff/pending.

The kit's own KLayout LVS runner can be run with `make lvs-klayout`. Its
output is shown as the kit prints it and is not judged by the project. Note
that the row cells are tapless, so the runner extracts each cell on its own
with its transistor bodies on floating well and substrate nets and reports a
mismatch. signoff's lvs passes these cells, and its routed check compares
each transistor's body once the cells stand in a placed block.

## 3. Targets

Every klayout process that the project starts gets a temporary folder of its
own, because the kit's PCell library writes and deletes a fixed file name
there as it loads, and two loads at once break each other. A layout
generator stops unless TMPDIR is set to an existing folder that is not
/tmp, /var/tmp or /usr/tmp, so a generator started outside make needs one too.

The Makefile has one target a step, and nothing but `make views` writes
outside build/.

| target | output |
|---|---|
| `gds` | build/gds/CELL.gds from layout/CELL.py (`klayout -zz -r`, with TMPDIR build/run/gds/CELL/tmp) |
| `netlist` | build/netlist/CELL.spice from xschem/CELL.sch (LVS netlist) |
| `lef` | build/lef/CELL.lef and build/lef/omvote_site.lef, the current-mode blocks as CLASS BLOCK |
| `extract` | build/extracted/CELL.spice of the logic cells, by `signoff extract` |
| `extract-cml` | build/extracted/CELL.spice of om_cmos2cml and om_cmlmaj3_eds, by `signoff extract` |
| `lib` | build/lib/omvote_CORNER.lib at typ_3p30V_25C and slow_3p00V_125C, by `python -m omvote.char`: the row cells characterised, the current-mode blocks with their area and pin directions only |
| `lib-arcs` | reads both Liberty files with OpenSTA and fails unless it builds exactly the arcs that each file writes |
| `verilog` | build/verilog/CELL.v, models whose specify delays come from the typical Liberty |
| `views` | copies the built LEF, Liberty and Verilog views into lef/, lib/ and verilog/ for commit |
| `platform` | build/platform/omvote, the flow platform of the row cells and the current-mode blocks, with a macro grid of Metal4 straps on every block's rails |
| `block` | the routed block om_tmr_top (the TMR counter om_tmr_cnt4 and the EDS voting path om_cml_path, flattened by Yosys into build/rtl/om_tmr_top.v) through the OpenROAD flow in build/block, build/reports/block.md with the counter's clock tree, the buffers that each step added and the reset path through a copy's Q_N and its voter, and build/reports/block_path.md with the voting path's blocks on the row grid, the via arrays on every block rail and the current-mode nets against rtl/, failing on any fault |
| `block-picture` | doc/block.png, the routed block drawn by KLayout, renewed only on request |
| `vm` | build/reports/inv_vm.md, the om_inv_1 threshold against PMOS width |
| `maj3-delay` | build/reports/maj3_delay.md, om_maj3_1 delay of every switching input against om_inv_1 at both corners |
| `buf-size` | build/reports/buf_size.md, the delay from an om_inv_1 driver through om_buf_2 into 10 fF for eight first stages at both corners, failing unless the drawn one is the least at typ_3p30V_25C |
| `tap-pitch` | build/reports/tap_pitch.txt, the tap pitch from LU.a and LU.b |
| `cml-report` | build/reports/cml_eds.md, on the xschem netlists at both corners: the levels of om_cmlmaj3_eds, the low output of om_cmos2cml against the voter's configured low input level, the DC figures over 27 to 33 uA, the replica check against replicas of half and twice the load's width, the transient swings of Y and Y_N, the DC and transient figures on the extracted netlists beside the xschem ones, and the swing against I_on x R_D |
| | build/reports/cml_bdd.md, on the xschem netlists at both corners: the levels of om_cmlmaj3_bdd, its DC figures over 27 to 33 uA with the swing of each output, the shared-node case's figures beside the cell's, the transient swings, each output's delays under both complementary backgrounds with their spread, the DC and transient figures with each output's worst delays on the extracted netlists beside the xschem ones, and the swing against I_on x R_D |
| | build/reports/cml_bias.md: the tail current of om_cmlbias against IREF over 10 to 100 uA at both corners, the same at 30 uA against IREF x the mirror ratio of the netlists, and VBN when sixteen voting paths toggle together |
| `cml-abut` | build/reports/cml_abut.txt, the kit's KLayout DRC without density, each deck on one KLayout thread (review D7), on om_cmos2cml, om_cmlmaj3_eds, om_cmlmaj3_bdd and om_cmlbias placed on the row grid: each block in R0 and MY on row 0 and in MX and R180 on row 1 with columns of om_tap, om_inv_1 and om_dfrbp_1 beside it and filled rows above and below, each pair staggered by -2 to +2 rows and each pair stacked, with every composition named |
| `cml-picture` | doc/cml_blocks.png, om_cmos2cml beside om_cmlmaj3_eds drawn by KLayout, renewed only on request |
| `cml-wiring` | build/reports/cml_wiring.md, the wiring capacitance of Y and Y_N of om_cmos2cml and both voters from their extracted netlists, failing at 5 % apart or more |
| `cml-path` | the routed probe om_cml_path (three om_dfrbp_1, three om_cmos2cml and om_cmlmaj3_eds, with a static reference voter) through the OpenROAD flow in build/cml_path, signoff's routed check alone on it (`-D routed=...`, which empties build/signoff/omvote), and build/reports/cml_path.md with the same checks as block_path.md and signoff's routed result; not run by `make test` |
| `signoff` | `signoff run signoff/omvote.toml -v`, every cell and the routed block |
| `release` | refuses while signoff/pending holds a row |
| `lvs-klayout` | the kit's KLayout LVS runner on each cell |
