# om_tmr_cnt4 routed TMR counter block

## 1. Design

om_tmr_cnt4 is a four-bit counter with triple modular redundancy, built
from the row cells and placed and routed by the installed OpenROAD flow. It
uses every row cell with a purpose. Each bit has three om_dfrbp_1 copies on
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
the structural netlist, and the flow takes it as its synthesis result, so
no synthesis step can merge or remove a copy. Gate cloning is left out of
the flow's timing repair (block/config.mk), so the voters stay as written.
om_buf_2 comes from the flow's buffering and clock tree, one tie cell a load
from its tie repair, and om_tap and om_fill_1 from its placement.

The ports are listed below.

| port | direction | function |
|---|---|---|
| clk | input | clock of all twelve flip-flops |
| reset_b | input | asynchronous clear, active low |
| en | input | count enable, the carry into bit 0 |
| q[3:0] | output | voted count |
| q_n[3:0] | output | inverse of q |
| co | output | carry out, high when q is 15 and en is high |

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

## 2. Flow

`make block` writes the platform to build/platform/omvote with
omvote.platform and then runs the flow of $FLOW_HOME with block/config.mk,
its work folder in build/block. The platform is made from the kit's
technology LEF, the site and cell LEFs, the Liberty files of both corners
and the cells' GDS, and is refused if a signal pin of a cell LEF misses every
track crossing. It sets the following.

- Tracks of 0.48 um in x and 0.42 um in y, offset 0, on Metal1 to Metal5,
  and the site OmSite.
- om_tap at both row ends and at 40.8 um (85 sites), the pitch of
  doc/template.md, and om_fill_1 as the only filler.
- om_buf_2 as the buffer of port buffering, repair_design, clock tree
  synthesis (CTS_BUF_LIST) and timing repair, and om_tiehi and om_tielo
  as the tie cells of the tie repair.
- Power on the Metal1 rails of the rows, with Metal4 straps (1.84 um at a
  pitch of 20.16 um) and Metal5 straps (1.68 um, mid-row, at 9.24 um a net)
  above them, and a macro grid on the current-mode blocks, which this block
  does not use (doc/cml.md, section 11).
- Timing with the Liberty of slow_3p00V_125C.

The flow runs every step with its defaults apart from gate cloning: tie
repair, port buffering, timing-driven placement with repair_design, clock
tree synthesis with its timing repair, and the repair after global routing.
block/final_reports.tcl runs after the final report and writes the clock
latency, the clock skew, the worst hold path and the reset path. The LEF
abstracts carry ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs,
taken from the extracted layout, and the flow found no antenna violation.

## 3. Results

The figures below are build/reports/block.md of the `make block` run of
2026-12-20 on 8 cores, on the commit that adds this page. The run of the
same day after the Metal5 straps moved from 18.48 um a net to 9.24 um
printed the same figures, cell counts and reset path. The clock period
is 10 ns (block/om_tmr_cnt4.sdc), and slack, insertion delay and skew are
reported by OpenROAD with the slow_3p00V_125C Liberty and the parasitics of
the routed block. Utilisation is the placed cell area, taps and buffers
included and fill left out, over the core area.

| figure | value |
|---|---|
| die area | 4859.5 um2 |
| core area | 3603.6 um2 |
| utilisation of the core, taps included | 75.8 % |
| wire length after detailed routing | 1183 um |
| worst setup slack at slow_3p00V_125C, clock 10.0 ns | 1.635 ns |
| worst hold slack at slow_3p00V_125C | 1.414 ns |
| clock insertion delay at slow_3p00V_125C, least and greatest | 0.554 / 0.566 ns |
| clock skew at slow_3p00V_125C, setup and hold | 0.012 / 0.012 ns |
| flow wall time | 50 s |

The cells of the block are counted below from its final DEF. tests/test_block.py
checks that all twelve copies reg0_a to reg3_c are there as om_dfrbp_1.

| cell | instances |
|---|---|
| om_buf_2 | 29 |
| om_dfrbp_1 | 12 |
| om_fill_1 | 394 |
| om_inv_1 | 8 |
| om_maj3_1 | 16 |
| om_tap | 33 |
| om_tiehi | 8 |
| om_tielo | 4 |

The om_buf_2 instances are sorted below by the step that added them, which
OpenROAD names in their instance names. The tie repair added no buffer and
turned the one om_tiehi and one om_tielo of the RTL into one tie cell a
load (8 and 4).

| step that added om_buf_2 | instances |
|---|---|
| port buffering | 11 |
| repair_design in global placement | 15 |
| clock tree synthesis | 3 |
| hold repair | 0 |
| other repair | 0 |

The clock tree is an H-tree of one level with a root buffer (clkbuf_0_clk)
and two leaf buffers of six flip-flops each, so every flip-flop sees two
om_buf_2 between clk and its CLK pin. Its 12 ps of skew is 1 % of the 0.56
ns insertion delay. tests/test_block.py compares the insertion delay with a
sum of Liberty arcs. For each clock path of the hold path report, the
om_buf_2 rise arcs of the slow Liberty are looked up at the slew on each
buffer's A pin and the load on its X pin. For the path to reg2_c that is
0.261 + 0.306 = 0.568 ns against an arrival of 0.566 ns. The test holds the
sum within 3 % of each path's arrival, and each arrival between the least
and greatest delay of the latency report. The timing repair after clock
tree synthesis and after global routing found no setup or hold violation.
The worst hold slack is the removal check of reset_b at reg2_c, and the
worst hold slack between two flip-flops is 2.120 ns, from reg3_c through
vote3, a repair buffer, nor3 and sum3 to reg3_b.

The path from reset_b through a copy's Q_N and its voter to q[0] is given
below from the same run. OpenSTA ends paths at set and clear pins unless its
variable sta_preset_clear_arcs_enabled is set, so block/final_reports.tcl
sets it for this report alone, and the worst slacks above keep the default.

| pin | cell | edge | increment (ns) | time (ns) |
|---|---|---|---|---|
| reset_b | in | fall | 0.000 | 2.000 |
| input14/X | om_buf_2 | fall | 0.365 | 2.365 |
| place59/X | om_buf_2 | fall | 0.361 | 2.727 |
| reg0_a/RESET_B | om_dfrbp_1 | fall | 0.002 | 2.728 |
| reg0_a/Q_N | om_dfrbp_1 | rise | 0.729 | 3.457 |
| vote0/Y | om_maj3_1 | fall | 0.456 | 3.913 |
| place58/X | om_buf_2 | fall | 0.397 | 4.312 |
| output16/X | om_buf_2 | fall | 0.241 | 4.553 |
| q[0] | out | fall | 0.000 | 4.554 |

The data arrival time is 4.554 ns after 2.0 ns of input delay, and the
slack against the 2.0 ns output delay of a 10 ns clock is 3.446 ns. The
path now holds the input buffer, a repair buffer on the reset tree, a repair
buffer after the voter and the output buffer. tests/test_block.py compares
the Q_N increment with a bilinear interpolation of the preset table at the
report's slew and load.

`signoff run signoff/omvote_row.toml` on the same views ended SIGNOFF PASS.
Its routed check found every row cell used as now drawn, no violation of
the kit's KLayout DRC deck in the block's GDS, and 788 devices matched by
its LVS. The picture below (doc/block.png) is the final GDS drawn by
KLayout with the kit's layer colours, written by `make block-picture`.

![om_tmr_cnt4 after routing](block.png)
