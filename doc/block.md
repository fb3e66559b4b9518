# om_tmr_top routed block

## 1. Design

om_tmr_top is the routed block of the library, and signoff's routed check
judges it. It holds two parts on one clock and one reset, and together they
use every row cell with a purpose. The first is om_tmr_cnt4, a four-bit TMR
counter of the row cells (section 1.1). The second is om_cml_path, the EDS
voting path, in which three register copies drive three om_cmos2cml into
om_cmlmaj3_eds beside a static reference voter (doc/cml.md, section 11).

rtl/om_tmr_top.v instantiates the two parts as cnt and path. `make
build/rtl/om_tmr_top.v` flattens it with Yosys alone (flatten with "_" as
the separator, the cells read as black boxes from verilog/), so every
instance and net of a part carries the part's name in front (cnt_reg0_a,
path_stage_a, path_cml_a). The flow takes the flat netlist as its synthesis
result, so no synthesis step can merge or remove a copy, and every name is
a plain identifier for the flow and for signoff. Gate cloning is left out
of the flow's timing repair, so the voters stay as written. om_buf_2 comes
from the flow's repairs and clock tree, one tie cell a load from its tie
repair, and om_tap and om_fill_1 from its placement.

The ports are listed below.

| port | direction | function |
|---|---|---|
| clk | input | clock of all fifteen flip-flops |
| reset_b | input | asynchronous clear, active low |
| en | input | count enable, the carry into bit 0 |
| q[3:0] | output | voted count |
| q_n[3:0] | output | inverse of q |
| co | output | carry out, high when q is 15 and en is high |
| d_a, d_b, d_c | input | D of the three copies of the voting path |
| vbn | input | tail bias of the current-mode blocks |
| y, y_n | output | MCML vote of om_cmlmaj3_eds |
| vote_q | output | static vote of the same copies by om_maj3_1 |
| err | output | high when the three copies differ |

### 1.1 Counter

om_tmr_cnt4 is a four-bit counter with triple modular redundancy, built
from the row cells. Each bit has three om_dfrbp_1 copies on
the same D, CLK and RESET_B, one om_maj3_1 that reads the three Q_N outputs
and drives the voted q, and one om_inv_1 that drives q_n. Majority is
self-dual, so !MAJ of the three Q_N is MAJ of the three Q. The incrementer
is built of om_maj3_1 too. With one input tied to om_tielo the inverting
voter is a NAND, and with one tied to om_tiehi it is a NOR. For the voted
bit q and the carry c into it, each bit forms the following.

| net | cell | function |
|---|---|---|
| nand_n | om_maj3_1 (q, c, om_tielo) | !(q & c) |
| nor_n | om_maj3_1 (q, c, om_tiehi) | !(q \| c) |
| carry out | om_inv_1 (nand_n) | q & c, a majority of q, c and 0 |
| sum | om_maj3_1 (carry out, nor_n, om_tiehi) | !(carry out \| nor_n), which is q ^ c |

The carry into bit 0 is en, and the carry out of bit 3 is co. The next
count goes to the D of all three copies of its bit. rtl/om_tmr_cnt4.v is
the structural netlist.

tests/test_counter.py runs tests/cases/om_tmr_cnt4_tb.v on this RTL with
the committed Verilog models of the cells in Icarus Verilog (with their
specify delays). The testbench holds reset for two cycles and en low for
two more, counts 33 times with en high (every value twice over, through two
wraps), holds for four cycles with en low, counts on, and asserts reset in
the middle of a count. At each of 49 points it compares q, q_n and co with
the expected count. The same test fails on a copy of the RTL whose bit 2
sum reads the NAND instead of the NOR.

A voter that reads one copy twice, or a copy with its D, CLK or RESET_B
on another net, still counts right while the copies agree, so the
simulation can't see it. A structural test in tests/test_counter.py
therefore reads the RTL and requires that vote k reads copy_a[k],
copy_b[k] and copy_c[k] once each, and that every reg k x takes D from
sum[k], CLK from clk, RESET_B from reset_b and drives copy_x[k] from Q_N.
Forcing one copy to a wrong value in Icarus is the study's demonstration
of the voting, and it stays a row of signoff/pending until then.

### 1.2 Voting path

om_cml_path is the path that doc/cml.md, section 11 describes. Its blocks
stand where the probe of that section places them, on the same core origin
and rows, because the block's placement file (block/om_tmr_top.macros.tcl)
reads the probe's own with the prefix path_. block/om_tmr_top.pins.tcl puts
the path's pins where the probe has them. The checks of the probe run on
the block (omvote.cmlpath, build/reports/block_path.md): every block on the
row grid in a flip that its row takes and FIXED, the via arrays on every
block rail, no detail-route violation, and every current-mode pin on a net
that joins the same ports and pins as in build/rtl/om_tmr_top.v. The probe
itself stays a flow of its own (`make cml-path`), which CI does not run.

## 2. Flow

`make block` writes the platform to build/platform/omvote with
omvote.platform and then runs the flow of $FLOW_HOME with
block/om_tmr_top.mk, its work folder in build/block. That file sets the
design's netlist, floorplan and density, and reads block/omvote_flow.mk,
which holds the settings that the probe om_cml_path shares. The platform is made
from the kit's technology LEF, the site and cell LEFs, the Liberty files of
both corners and the cells' GDS, and is refused if a signal pin of a cell
LEF misses every track crossing. It sets the following.

- Tracks of 0.48 um in x and 0.42 um in y, offset 0, on Metal1 to Metal5,
  and the site OmSite.
- om_tap at both row ends and at 40.8 um (85 sites), the pitch of
  doc/template.md, and om_fill_1 as the only filler.
- om_buf_2 as the buffer of repair_design, clock tree synthesis
  (CTS_BUF_LIST) and timing repair, and om_tiehi and om_tielo as the tie
  cells of the tie repair.
- Power on the Metal1 rails of the rows, with Metal4 straps (1.84 um at a
  pitch of 20.16 um) and Metal5 straps (1.68 um, mid-row, at 9.24 um a net)
  above them, and a macro grid of Metal4 straps on each current-mode
  block's own rails (doc/cml.md, section 11).
- Timing with the Liberty of slow_3p00V_125C. The current-mode blocks are
  in it with their area and pin directions only, so no timed path starts
  or ends at their pins.

The die is 86.40 by 106.26 um with a core of 160 sites by 21 rows: the
probe's eleven rows with ten more above them for the counter. No port is
buffered (DONT_BUFFER_PORTS), because vbn, y and y_n are current-mode nets,
so the counter's ports also drive and load their cells directly. The flow
runs every other step with its defaults: tie repair, placement with
repair_design, clock tree synthesis with its timing repair, and the repair
after global routing. block/final_reports.tcl runs after the final report
and writes the clock latency, the clock skew, the worst hold path and the
reset path. The LEF abstracts carry ANTENNAGATEAREA on inputs and
ANTENNADIFFAREA on outputs, taken from the extracted layout.

## 3. Results

The figures below are build/reports/block.md of the `make block` run of
2026-12-21 on 8 cores, on the commit that made om_tmr_top the routed
block. The clock period is 10 ns (block/om_tmr_top.sdc), and slack,
insertion delay and skew are reported by OpenROAD with the slow_3p00V_125C
Liberty and the parasitics of the routed block. Utilisation is the placed
cell area, taps, blocks and buffers included and fill left out, over the
core area.

| figure | value |
|---|---|
| die area | 9180.9 um2 |
| core area | 7451.1 um2 |
| utilisation of the core, taps included | 62.8 % |
| wire length after detailed routing | 2714 um |
| worst setup slack at slow_3p00V_125C, clock 10.0 ns | 2.039 ns |
| worst hold slack at slow_3p00V_125C | 0.979 ns |
| clock insertion delay at slow_3p00V_125C, least and greatest | 0.616 / 0.647 ns |
| clock skew at slow_3p00V_125C, setup and hold | 0.031 / 0.031 ns |
| flow wall time | 71 s |

The cells of the block are counted below from its final DEF.
tests/test_block.py checks that all twelve copies cnt_reg0_a to
cnt_reg3_c and the three copies path_reg_a to path_reg_c are there as
om_dfrbp_1, and that the block holds exactly 15 om_dfrbp_1, 22 om_maj3_1,
3 om_cmos2cml and one om_cmlmaj3_eds.

| cell | instances |
|---|---|
| om_buf_2 | 18 |
| om_cmlmaj3_eds | 1 |
| om_cmos2cml | 3 |
| om_dfrbp_1 | 15 |
| om_fill_1 | 811 |
| om_inv_1 | 9 |
| om_maj3_1 | 22 |
| om_tap | 57 |
| om_tiehi | 11 |
| om_tielo | 6 |

The om_buf_2 instances are sorted below by the step that added them, which
OpenROAD names in their instance names. The 15 of other repairs carry the
names that the repair after placement gives, which omvote.block does not
sort further.

| step that added om_buf_2 | instances |
|---|---|
| port buffering | 0 |
| repair_design in global placement | 0 |
| clock tree synthesis | 3 |
| hold repair | 0 |
| other repair | 15 |

The clock tree is an H-tree of one level with a root buffer (clkbuf_0_clk)
and two leaf buffers, so every flip-flop sees two om_buf_2 between clk and
its CLK pin. Its 31 ps of skew is 5 % of the 0.65 ns insertion delay.
tests/test_block.py compares the insertion delay with a sum of Liberty
arcs. For each clock path of the hold path report, the om_buf_2 rise arcs
of the slow Liberty are looked up at the slew on each buffer's A pin and
the load on its X pin, and the test holds the sum within 3 % of each path's
arrival, and each arrival between the least and greatest delay of the
latency report. The worst hold slack is the removal check of reset_b at
cnt_reg0_b.

The path from reset_b through a copy's Q_N and its voter to q[0] is given
below from the same run. OpenSTA ends paths at set and clear pins unless its
variable sta_preset_clear_arcs_enabled is set, so block/final_reports.tcl
sets it for this report alone, and the worst slacks above keep the default.

| pin | cell | edge | increment (ns) | time (ns) |
|---|---|---|---|---|
| reset_b | in | fall | 0.000 | 2.000 |
| cnt_reg0_a/RESET_B | om_dfrbp_1 | fall | 0.010 | 2.010 |
| cnt_reg0_a/Q_N | om_dfrbp_1 | rise | 0.737 | 2.747 |
| cnt_vote0/A | om_maj3_1 | rise | 0.001 | 2.748 |
| cnt_vote0/Y | om_maj3_1 | fall | 0.469 | 3.217 |
| q[0] | out | fall | 0.003 | 3.220 |

The data arrival time is 3.220 ns after 2.0 ns of input delay, and the
slack against the 2.0 ns output delay of a 10 ns clock is 4.780 ns. With no
port buffered, the path holds no input or output buffer. tests/test_block.py
compares the Q_N increment with a bilinear interpolation of the preset
table at the report's slew and load.

build/reports/block_path.md of the same run found the four blocks of the
voting path on the row grid and FIXED, the via arrays on every block rail
equal to the probe's (two of Via1 to Via3 on each rail of a stage, 13 and
14 on the voter's VDD and VSS rails), no detail-route violation, and all 18
current-mode pins on the nets of build/rtl/om_tmr_top.v.

## 4. Sign-off

signoff/omvote.toml judges every cell of the library, and its routed check
takes the final database and GDS of this block. The check requires every
listed row cell to be used as now drawn, runs the kit's KLayout DRC deck on
the block's GDS and compares each transistor and net of the GDS with the
DEF's own nets (its LVS). doc/budget.md names the run of `signoff run
signoff/omvote.toml` that judged the block and its verdict.

The picture below (doc/block.png) is the final GDS of the same run, drawn
by KLayout with the kit's layer colours and written by `make
block-picture`. The voter spans rows 5 to 7 and the three stages rows 0 to
2, and the counter fills the rows above the voter and the gaps beside the
stages.

![om_tmr_top after routing](block.png)
