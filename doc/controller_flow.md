# Controller flow

argot_ctrl is taken from rtl/argot_ctrl.sv to a routed layout by the stock OpenROAD-flow-scripts flow with its ihp-sg13g2 platform and sg13g2_stdcell. `make flow` runs it from an empty build/flow on whatever the RTL file holds, with flow/config.mk, flow/constraint.sdc and three small Tcl files beside them. The platform is read where it is installed ($FLOW_HOME) and never copied. The run takes about 1.5 minutes on two cores.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND, VERILOG_DEFINES | slang, -DARGOT_STDCELL | SystemVerilog source; the clock gates are the kit's cell, as in `make synth` |
| CORNERS | slow fast | both corners are repaired and reported |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | |
| DIE_AREA, CORE_AREA | 140 by 140 um, core 100 by 100 um | the platform's power ring wants a core of 100 um or more, 20 um inside the die |
| PLACE_DENSITY | 0.6 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree |
| CTS_BUF_LIST | sg13g2_buf_1 | at 12 MHz the tree's power matters, not its delay |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0 | |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | decap cells break rule M1.b |
| MAKE_TRACKS | flow/tracks.tcl: 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid; routing took half the time |
| FASTROUTE_TCL | flow/fastroute.tcl: layer adjustment 0.3 | |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl | worst paths of each corner after the final extraction |
| OR_SEED | 7 | the flow's only seed |
| NUM_CORES | from the environment, default 2 | |

## Constraints

flow/constraint.sdc sets a 12 MHz clock (83.333 ns, 50% duty), 0.2 ns of setup and 0.05 ns of hold uncertainty, and a 5% derate early and late on cells and nets. Every input is driven by sg13g2_buf_4 and every output carries 10 fF.

| Port | Budget |
|---|---|
| clk | 83.333 ns period |
| dec | settles 0 to 30 ns after the falling edge that starts the evaluation |
| tm_raw, tm_short | settle 0 to 20 ns after the rising edge |
| rst_n | no timed path: it clears its synchroniser at once, and its release is resynchronised |
| every output | valid within 10 ns of the edge that launches it (a quarter of the 41.7 ns in which the DAC settles) |

track is launched by both clock edges, so the output budget is a set_max_delay from the clock, not an output delay.

## Results

make flow on the controller with the test modes in the clean-clone CI run of commit 7138d96, routed design with the flow's final extraction (OpenRCX, the platform's rules):

| Figure | Value |
|---|---|
| cells (no fill) | 416 |
| flip-flops, clock gates | 52, 6 |
| clock tree buffers and inverters | 27 and 6 |
| cell area | 5846 um2 (62% of the core) |
| detailed-route DRC violations | 0 |
| antenna violations (nets, pins) | 0, 0 |
| worst setup slack, slow and fast | 7.63 ns and 9.07 ns (both on the output budget) |
| worst hold slack, slow and fast | 0.32 ns and 0.11 ns |
| worst enable slack of the gates, setup and hold | 80.6 ns, 0.28 ns |

`python3 -m argot.flow_report build/flow` reads the router's log (the last DRT-0199 count and the antenna check after it), its DRC report (5_route_drc.rpt, whose entries must match that count) and 6_corner_slack.rpt, and prints route_violations (DRC plus antenna nets), setup_slack_ns and hold_slack_ns, the worse of the two corners. A missing file, section or corner, or a line it cannot read, makes it exit 1. The flow bench in the sign-off configuration runs it on the folder that `make flow` left.

## Clock gates

The platform lists sg13g2_lgcp_1 among its cells not to use, and the kit's Liberty marks it dont_use as well. The flow applies that list to abc and dfflibmap in synthesis and as set_dont_use in placement, resizing, clock-tree synthesis and global routing. The cell's Liberty view is complete (a latch_posedge integrated clock gate with setup and hold on GATE), so the list keeps tools from choosing the cell, not from timing it.

The run keeps the six instances as instantiated. 1_2_yosys.v and 6_final.v hold the same six sg13g2_lgcp_1 instances under the same names (frame_gate.gate, phase_gate.gate, upper_gate.gate, middle_gate.gate, lower_gate.gate and raw_gate.gate), so no step resized, removed or replaced one (read from the two netlists, not from each step's database). Clock-tree synthesis takes the six gates as sinks of the clk tree, beside the registers that clk clocks directly, and builds a tree behind each gate's GCLK. The enables are timed at both corners (6_gate_enables.rpt).

The gates are kept, and the choice is made in flow/config.mk, which defines ARGOT_STDCELL. They carry the controller's power: before the test modes, OpenSTA gave the synthesised netlist 42 uW on the 300-cycle converting record with every register on CLK (commit 870d5db), against 17 uW gated (commit 5b91c71). The flow neither changes nor refuses them, and a latch and an AND built from separate cells would leave the glitch-free window to placement instead of to one characterised cell.

## Power

`python3 -m argot.controller_power RECORD` replays the inputs of an eprvcd record on build/flow's 6_final.v in Icarus, and OpenSTA reads that netlist with the typical Liberty view and 6_final.spef and reports the power of the gate-level activity. Every connected driver must carry parasitics. The record's clock defines the clock period.

| Record | Routed netlist with SPEF |
|---|---|
| adc_dc at tt, its controller record | 28.3 uW |
| 300 cycles converting, dec alternating, 12 MHz | 29.0 uW |
| the same at 6 MHz | 14.5 uW |
| 300 cycles held in reset | 20.2 uW |

All four come from the build of the clean-clone CI run of commit 7138d96: the first from that run's adc_dc bench, the others from `python3 -m argot.controller_power` on the records that tests/test_controller_power.py writes, run on the same build/flow. The routed controller misses its 20 uW budget in the plan's power budget. Before the test modes (make flow at commit 6f51a73, 45 flip-flops and five gates) the adc_dc record of the clean-clone CI run of commit 35dcf54 drew 26.1 uW: the flip-flops 11.9 uW, the logic 6.3 uW, the clock trees 4.4 uW, the gates 1.8 uW, and the repair and port buffers 1.6 uW, with 2.3 uW of the total in the wires' capacitance; with sg13g2_buf_4 in the trees the same record drew 29.7 uW. The test modes add seven flip-flops and the raw gate, and with them 2.2 uW on the adc_dc record.
