# om_tmr_reg4 routed TMR register block

## 1. Design

om_tmr_reg4 is a four-bit register with triple modular redundancy, built
from the row cells and placed and routed by the installed OpenROAD flow. Each
bit has three om_dfrbp_1 copies on the same D, CLK and RESET_B, one
om_maj3_1 that reads the three Q_N outputs and drives the voted q, and one
om_inv_1 that drives q_n. Majority is self-dual, so !MAJ of the three Q_N is
MAJ of the three Q. rtl/om_tmr_reg4.v is the structural netlist, and the
flow takes it as its synthesis result, so no synthesis or resizing step can
merge or remove a copy. om_tap and om_fill_1 are placed by the flow.

The ports are listed below.

| port | direction | function |
|---|---|---|
| clk | input | clock of all twelve flip-flops |
| reset_b | input | asynchronous clear, active low |
| d[3:0] | input | data |
| q[3:0] | output | voted data |
| q_n[3:0] | output | inverse of q |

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
- Power on the Metal1 rails of the rows, with Metal4 straps (1.84 um at a
  pitch of 20.16 um) and Metal5 straps (1.68 um at 18.48 um) above them.
- Timing with the Liberty of slow_3p00V_125C.

The row has no buffer cell yet (om_buf_2 is not built), so the flow's port
buffering, timing-driven placement, repair_design, clock tree synthesis and
its timing repair, and the repair after global routing are switched off, and
block/no_buffer.tcl replaces repair_design and clock_tree_synthesis with a
note. Every net keeps its driver, and the clock is one routed net from the
clk port to the twelve flip-flops. The LEF abstracts carry ANTENNAGATEAREA
on inputs and ANTENNADIFFAREA on outputs, taken from the extracted layout,
and the flow found no antenna violation. The Metal2 line of RESET_B inside om_dfrbp_1
runs from y = 3.89 to 4.09 um, clear of the Metal2 pads of the vias that the
straps drop onto the VDD rail, so a strap may cross a flip-flop.

## 3. Results

The figures below are build/reports/block.md of `make test` on 2026-12-19
on the commit that adds this page, on 8 cores. The clock period is 10 ns
(block/om_tmr_reg4.sdc), and slack is reported by OpenROAD with the
slow_3p00V_125C Liberty. Utilisation is the placed cell area, taps included
and fill left out, over the core area.

| figure | value |
|---|---|
| die area | 3443.3 um2 |
| core area | 2261.9 um2 |
| utilisation of the core, taps included | 63.9 % |
| wire length after detailed routing | 516 um |
| worst setup slack at slow_3p00V_125C, clock 10.0 ns | 6.478 ns |
| worst hold slack at slow_3p00V_125C | 1.649 ns |
| flow wall time | 69 s |

The cells of the block are counted below from its final DEF.

| cell | instances |
|---|---|
| om_dfrbp_1 | 12 |
| om_fill_1 | 368 |
| om_inv_1 | 4 |
| om_maj3_1 | 4 |
| om_tap | 26 |

The path from reset_b through a copy's Q_N and its voter to q[0] is
given below from build/reports/block.md of `make block` on 2026-12-20 on the
commit that adds the RESET_B to Q_N preset arc, at slow_3p00V_125C with the
flow's parasitics (block/reset_path.tcl, which the flow runs after its final
report). OpenSTA ends paths at set and clear pins unless its variable
sta_preset_clear_arcs_enabled is set, so the script sets it for this report
alone, and the worst slacks above keep the default. Apart from the flow
wall time (57 s in this run), the figures of the two tables above did not
change with the new Liberty.

| pin | cell | edge | increment (ns) | time (ns) |
|---|---|---|---|---|
| reset_b | in | fall | 0.000 | 2.000 |
| reg0_a/RESET_B | om_dfrbp_1 | fall | 0.003 | 2.003 |
| reg0_a/Q_N | om_dfrbp_1 | rise | 0.746 | 2.750 |
| vote0/A | om_maj3_1 | rise | 0.001 | 2.751 |
| vote0/Y | om_maj3_1 | fall | 0.367 | 3.118 |
| q[0] | out | fall | 0.001 | 3.119 |

The data arrival time is 3.119 ns after 2.0 ns of input delay, so the path
through the block takes 1.119 ns, and the slack against the 2.0 ns output
delay of a 10 ns clock is 4.881 ns. The Q_N increment of 0.746 ns agrees
within 1 % with a bilinear interpolation of the preset table at the report's
slew (0.206 ns) and load (0.025 pF), 0.750 ns, while the clear table of Q
gives 0.428 ns there (tests/test_block.py). A separate OpenROAD run of the
same report on the same routed block, with global-route parasitics and the
slow Liberty that commit 7ece9ac writes, found no path, because that
Liberty's RESET_B to Q_N arc is dropped.

In the first run of this page signoff's routed check passed, and it
passed again in `signoff run signoff/omvote_row.toml` on the commit that adds
the preset arc. It found every row cell used
as now drawn, no violation of the kit's KLayout DRC deck in the block's GDS,
and 472 devices matched by its LVS. The picture below (doc/block.png) is the
final GDS drawn by KLayout with the kit's layer colours, written by `make
block-picture`.

![om_tmr_reg4 after routing](block.png)
