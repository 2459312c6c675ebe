# Controller argot_ctrl

argot_ctrl is the SAR controller of ARGOT: a frame sequencer of 12 CLK cycles, the code register that drives both DACs, the refresh sequencer that runs the offset cancellation, and the test modes TM_RAW and TM_SHORT. It is synthesisable SystemVerilog (rtl/argot_ctrl.sv). Transistor runs use it through ngspice's d_cosim (Verilator), and its power comes from OpenSTA on the routed netlist of the stock flow.

## Frames

| Cycle | Conversion frame | Refresh frame |
|---|---|---|
| 0 | sample, track; done and the new dout if the previous frame converted | pre, track; done and the new dout if the previous frame converted |
| 1 | sample; track falls at the falling CLK edge | pre, track |
| 2 to 11 | comp_en; bit 11 minus the cycle under trial | 2 to 4: pre, track; 5 to 10: cal, comp_en, track; 11: track only |

In a refresh frame the pump lines step the pump current down in the last three cancellation cycles, so that less comparator noise is frozen into the bodies. Each line is high where its units conduct.

| Cycle of a refresh frame | pump_full | pump_half | pump_third | Pump current |
|---|---|---|---|---|
| 0 to 7, 11 | 1 | 1 | 1 | full |
| 8 | 0 | 1 | 1 | 1/2 |
| 9 | 0 | 0 | 1 | 1/3 |
| 10 | 0 | 0 | 0 | 1/4 |

In a conversion frame all three are high; the pump runs only while cal is high.

At the rising edge that starts a bit cycle the bit under trial is set in dac_p and cleared in dac_n, and the previous decision is registered (dec = 1 keeps the bit). The LSB decision is registered at the rising edge after cycle 11, together with dout and done, so done is high in cycle 0 of the next frame, also where that frame is a refresh frame. In a conversion frame dac_n is the complement of dac_p; in a refresh frame both are 0. The first frame after reset is a refresh frame, and then every 200th frame; a refresh frame that follows a mode change restarts that count.

## Test modes

TM_RAW and TM_SHORT are registered at the rising edge that starts cycle 11, and at every edge while the synchronised reset is low, and the frame takes them at the next frame boundary. A pin that changes near an edge thus has a whole cycle to settle before any frame register reads it, and a change takes effect at the end of the frame in which it occurs, or of the next frame where it occurs in cycle 11. Where either registered pin differs from the mode of the ending frame, the next frame is a refresh frame. No conversion is reported into a frame of another mode: where a mode change ends a conversion frame, done stays low and dout keeps its value.

| TM_RAW, TM_SHORT | Other frames | Refresh frames |
|---|---|---|
| 0, 0 | conversion | cancellation in cycles 5 to 10 |
| 1, 0 | conversion, pre high throughout | precharge only: pre high, cal and comp_en low |
| 0, 1 | short | cancellation in cycles 5 to 10 |
| 1, 1 | short, pre high throughout | precharge only: pre high, cal and comp_en low |

With TM_RAW the bodies stay precharged to VDD and the pump, which runs only while cal is high, stays off, so the comparator keeps its raw offset. In a short frame sample is low, track is high (top plates on VCM), dac_p and dac_n are 0 (every bottom plate on VREFN), cal is low, so the latch is enabled, and comp_en is high in every cycle. The decision of each cycle is registered at the rising edge that ends it, so raw and raw_valid show it through the next cycle. Cycle 0 of a short frame after a refresh frame shows no decision, since the refresh frame made none, and the decision of cycle 11 before a refresh frame is dropped, so raw_valid is low through every refresh frame. A period of 200 frames in TM_SHORT is one refresh frame and 199 short frames, whose 199 x 12 = 2388 decisions lose only that last one, so it holds 2387 valid decisions: 11 in the first short frame and 12 in each of the other 198. raw is low wherever raw_valid is low. A record for the estimator is described in the estimator's document.

RAW and RAW_VALID leave the macro through the controller's output bridges, as DOUT and DONE do, so spice/argot.spice has no port buffers for them; the bit lines and the phase outputs have theirs because they drive the analog blocks.

## Registers

| Register | Bits | Clock | Reset |
|---|---|---|---|
| reset_release | 2 | phase gate | 0, cleared by rst_n |
| request_raw, request_short | 2 | phase gate, loaded into cycle 11 and while reset_n is low | 0, cleared by rst_n |
| count | 4 | rising | cycle 11 |
| frames_left, convert, short | 8, 1, 1 | frame gate | 0, 0, 0 |
| raw_mode, short_mode | 2 | frame gate | 0 |
| code | 3, 3, 4 | upper, middle and lower gates | 0 |
| sample, track_rise, pre, cal, comp_en, done | 6 | phase gate | 0, 1, 1, 0, 0, 0 |
| pump_full, pump_half, pump_third | 3 | phase gate | 1, 1, 1 |
| dout | 10 | frame gate | 0 |
| raw, raw_valid | 2 | raw gate | 0 |
| track_fall | 1 | falling | 1 |

rst_n clears the registers at once. Its release passes a two-flop synchroniser, so the refresh frame starts at the third rising edge after rst_n rises. count holds the cycle in the Gray codes of 2 to 13, so one bit toggles at each edge. frames_left counts the frames left before the next refresh frame, convert is 1 in a conversion frame and short in a short frame; a frame with neither is a refresh frame. dac_p is code AND convert and dac_n is NOT code AND convert, one gate each. convert changes only where a frame ends; code is held where a conversion ends into a refresh frame and cleared inside it, so no edge changes both inputs of one gate, and the bottom plates see no glitch although their reference switches stay closed through a refresh frame. track is the AND of track_rise and track_fall, which never change at the same edge.

## Clock gating

Each gate is the kit's sg13g2_lgcp_1 (a latch open while CLK is low, and an AND), instantiated in the RTL when ARGOT_STDCELL is defined, which only `make synth` does. Verilator and Icarus get a latch and an AND of the same function.

| Gate | Passes the rising edge into | Registers |
|---|---|---|
| frame | cycle 0, not in reset | frames_left, convert, short, raw_mode, short_mode, dout |
| phase | cycles 0, 1, 2, 5 and 11; cycles 8 to 10 of a cancelling refresh frame; every edge while the synchronised reset is low | sample, track_rise, pre, cal, comp_en, done, pump lines, reset_release, request_raw, request_short |
| upper | cycles 0 and 2 to 5; cycle 1 of a refresh or short frame | code[9:7] |
| middle | cycles 0 and 5 to 8; cycle 1 of a refresh or short frame | code[6:4] |
| lower | cycles 0 and 8 to 11; cycle 1 of a refresh or short frame | code[3:0] |
| raw | every cycle of a short frame and cycle 0 of the frame after it | raw, raw_valid |

The frame, code and raw gates stay closed in reset, so their registers reset to 0, which is where Verilator starts them: a deck that holds rst_n low from time zero gives them no reset edge.

## Cosimulation

`make cosim` builds build/cosim/argot_ctrl_cosim.so from rtl/argot_ctrl_cosim.sv with ngspice's vlnggen. spice/controller.spice holds the subcircuit `controller`: input bridges at half the supply, the d_cosim instance and the output bridges (0 to {vdd}, 100 ps edges).

| Vector | Bits, first node first |
|---|---|
| inputs[4:0] | dec, tm_short, tm_raw, rst_n, clk |
| digital_outputs[12:0] | dout9 to dout0, done, raw, raw_valid |
| analog_outputs[27:0] | sample, track, dac_p9 to dac_p0, dac_n9 to dac_n0, comp_en, cal, pre, pump_full, pump_half, pump_third |

| Element | Delay |
|---|---|
| input bridge | 10 ps |
| d_cosim | 150 ps |
| output bridge | 100 ps rise and fall |

The d_cosim library keeps its state in statics, so a deck holds one controller instance.

## Power

`make synth` maps argot_ctrl onto sg13g2_stdcell at the typical corner (build/synth/argot_ctrl.v). The figures below replayed the inputs of an eprvcd record through that netlist in Icarus, and OpenSTA reported the power of the gate-level activity, with the clock defined at the record's own period. The records hold only the inputs, so the first cut (52 flip-flops, all on CLK) and the gated netlist ran on the same records. The first-cut column predates the test modes; the gated column is the synthesised netlist with the test modes, both pins low. The gated column and the paragraph below come from an earlier version of `python3 -m argot.controller_power`, which still ran without parasitics, in the run whose figures commit 4905dc4 records; the controller's logic is the same at commit 7138d96, whose RTL differs only in a comment. The command now replays the record on the routed netlist with its parasitics, and its figures are in the controller flow document (Power).

| Record | Clock | First cut | Gated |
|---|---|---|---|
| cosimulation deck: reset, refresh frame, two conversions (3.6 us) | 12 MHz | 40.1 uW | 18.8 uW |
| 300 cycles converting, dec alternating | 12 MHz | 42.1 uW | 19.2 uW |
| the same at half the clock rate | 6 MHz | 21.1 uW | 9.6 uW |
| 300 cycles held in reset | 12 MHz | 34.0 uW | 13.9 uW |

The netlist before the test modes (commit b12ed17) gives 17.7, 18.3, 9.2 and 12.3 uW on the same four records, so the test modes (7 flip-flops and the raw gate) add 0.5 to 1.6 uW, most in reset, where the pin registers take every edge; that netlist did not reproduce the 15.5 to 17.1 uW that this table gave before. With the raw registers on the lower gate instead of their own, the first two records gave 19.2 and 19.6 uW: the raw gate costs less than the five edges a frame that the lower gate would pass them.

| Netlist | Value |
|---|---|
| cells | 261 |
| flip-flops (sg13g2_dfrbpq_1) | 52, of which 47 behind gates |
| clock gates (sg13g2_lgcp_1) | 6 |
| area | 4569 um2 |

## Timing

OpenSTA on the synthesised netlist before placement, 12 MHz, 5% derate, propagated clock (the gates' delay is the only latency), dec settling within 30 ns of the falling edge:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow, 1.08 V, 125 C | 11.2 ns | 0.10 ns |
| fast, 1.32 V, -40 C | 11.5 ns | 0.04 ns |

The setup slack is that of dec; every gate's enable is timed, with over 80 ns of setup slack. TM_RAW and TM_SHORT are false paths: they enter the pin registers, which the frame registers read a cycle later. The hold slack at the fast corner fell from 0.09 ns to 0.04 ns with the test modes; a third gate for the pin registers alone gave -0.07 ns (see the note on the pin register's gate). The routed design's timing at the stock flow's corners, and what the flow does with the clock gates, are in the controller flow document.

## Verification

| Test | What it runs |
|---|---|
| tests/test_controller_cosim.py | tests/cases/controller_cosim.sp in ngspice: reset, refresh timing, five conversions (codes 1023, 341, 204, 240 and 768), done count, the DAC code on both sides after each of the ten trials of code 204 |
| tests/test_controller_logic.py | tests/cases/argot_ctrl_tb.sv in Icarus against its reference model, on the RTL and on the netlist, every output after each edge: two refresh periods, a reset in the middle of a frame, each of the twelve changes between the four modes with the pins changed in each of the twelve cycles of a frame (144 changes), 205 frames in each of three test modes, a reset with both pins high and TM_RAW released after it, unknown outputs in reset; on the RTL, tests/cases/argot_ctrl_hazard.sv counts edges that change both convert and code. tests/cases/fault_mode_no_refresh.patch, a planted fault, drops the refresh frame after a mode change. tests/cases/argot_ctrl_count_tb.sv, on the RTL and on the netlist, holds TM_SHORT high from reset and counts the cycles with raw_valid high, sampled while clk is low, over three refresh periods: 2387, 4774 and 7161 |
| tests/test_controller_power.py | on the routed netlist: known answer, half clock rate, reset-only record, the cosimulation record, the 20 uW budget (a listed miss), the parasitics counted once, missing and partial SPEF, missing and damaged records |
| tests/test_flow_report.py | the flow report parser on excerpts in tests/cases: known answer, both orders of the two corners, a clean route, a missing section, file or count, garbled lines |
| tests/test_controller_timing.py | setup and hold slack at the slow and fast corners, as in the table above, and a timed enable on each gate |
