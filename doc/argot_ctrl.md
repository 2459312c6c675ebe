# Controller argot_ctrl

argot_ctrl is the SAR controller of ARGOT: a frame sequencer of 12 CLK cycles, the code register that drives both DACs, and the refresh sequencer that runs the offset cancellation. It is synthesisable SystemVerilog (rtl/argot_ctrl.sv). Transistor runs use it through ngspice's d_cosim (Verilator), and its power comes from OpenSTA on the routed netlist of the stock flow. The test modes are ports only in this revision.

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

At the rising edge that starts a bit cycle the bit under trial is set in dac_p and cleared in dac_n, and the previous decision is registered (dec = 1 keeps the bit). The LSB decision is registered at the rising edge after cycle 11, together with dout and done, so done is high in cycle 0 of the next frame, also where that frame is a refresh frame. In a conversion frame dac_n is the complement of dac_p; in a refresh frame both are 0. The first frame after reset is a refresh frame, and then every 200th frame.

## Registers

| Register | Bits | Clock | Reset |
|---|---|---|---|
| reset_release | 2 | phase gate | 0, cleared by rst_n |
| count | 4 | rising | cycle 11 |
| frames_left, convert | 8, 1 | frame gate | 0, 0 |
| code | 3, 3, 4 | upper, middle and lower gates | 0 |
| sample, track_rise, pre, cal, comp_en, done | 6 | phase gate | 0, 1, 1, 0, 0, 0 |
| pump_full, pump_half, pump_third | 3 | phase gate | 1, 1, 1 |
| dout | 10 | frame gate | 0 |
| track_fall | 1 | falling | 1 |

rst_n clears the registers at once. Its release passes a two-flop synchroniser, so the refresh frame starts at the third rising edge after rst_n rises. count holds the cycle in the Gray codes of 2 to 13, so one bit toggles at each edge. frames_left counts the conversions left before the next refresh frame, and convert is 1 in a conversion frame. dac_p is code AND convert and dac_n is NOT code AND convert, one gate each. convert changes only where a frame ends; code is held where a conversion ends into a refresh frame and cleared inside it, so no edge changes both inputs of one gate, and the bottom plates see no glitch although their reference switches stay closed through a refresh frame. track is the AND of track_rise and track_fall, which never change at the same edge. raw and raw_valid are tied low; tm_raw and tm_short are unused.

## Clock gating

Each gate is the kit's sg13g2_lgcp_1 (a latch open while CLK is low, and an AND), instantiated in the RTL when ARGOT_STDCELL is defined, which only `make synth` does. Verilator and Icarus get a latch and an AND of the same function.

| Gate | Passes the rising edge into | Registers |
|---|---|---|
| frame | cycle 0, not in reset | frames_left, convert, dout |
| phase | cycles 0, 1, 2, 5 and 11; cycles 8 to 10 of a refresh frame; every edge while the synchronised reset is low | sample, track_rise, pre, cal, comp_en, done, pump lines, reset_release |
| upper | cycles 0 and 2 to 5; cycle 1 of a refresh frame | code[9:7] |
| middle | cycles 0 and 5 to 8; cycle 1 of a refresh frame | code[6:4] |
| lower | cycles 0 and 8 to 11; cycle 1 of a refresh frame | code[3:0] |

The frame and code gates stay closed in reset, so their registers reset to 0, which is where Verilator starts them: a deck that holds rst_n low from time zero gives them no reset edge.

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

`make synth` maps argot_ctrl onto sg13g2_stdcell at the typical corner (build/synth/argot_ctrl.v). The figures below replayed the inputs of an eprvcd record through that netlist in Icarus, and OpenSTA reported the power of the gate-level activity, with the clock defined at the record's own period. The records hold only the inputs, so the first cut (52 flip-flops, all on CLK) and the gated netlist ran on the same records. `python3 -m argot.controller_power RECORD` now replays the record on the routed netlist with its parasitics; its figures are in the controller flow document (Power).

| Record | Clock | First cut | Gated |
|---|---|---|---|
| cosimulation deck: reset, refresh frame, two conversions (3.6 us) | 12 MHz | 40.1 uW | 15.5 uW |
| 300 cycles converting, dec alternating | 12 MHz | 42.1 uW | 17.1 uW |
| the same at half the clock rate | 6 MHz | 21.1 uW | 8.6 uW |
| 300 cycles held in reset | 12 MHz | 34.0 uW | 10.2 uW |

| Netlist | Value |
|---|---|
| cells | 208 |
| flip-flops (sg13g2_dfrbpq_1) | 42, of which 37 behind gates |
| clock gates (sg13g2_lgcp_1) | 5 |
| area | 3663 um2 |

## Timing

OpenSTA on the synthesised netlist before placement, 12 MHz, 5% derate, propagated clock (the gates' delay is the only latency), dec settling within 30 ns of the falling edge:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow, 1.08 V, 125 C | 11.0 ns | 0.22 ns |
| fast, 1.32 V, -40 C | 11.4 ns | 0.09 ns |

The setup slack is that of dec; every gate's enable is timed, with over 80 ns of setup slack. The routed design's timing at the stock flow's corners, and what the flow does with the clock gates, are in the controller flow document.

## Verification

| Test | What it runs |
|---|---|
| tests/test_controller_cosim.py | tests/cases/controller_cosim.sp in ngspice: reset, refresh timing, five conversions (codes 1023, 341, 204, 240 and 768), done count, the DAC code on both sides after each of the ten trials of code 204 |
| tests/test_controller_logic.py | tests/cases/argot_ctrl_tb.sv in Icarus against its reference model, on the RTL and on the netlist: 204 conversions, 3 refresh frames, a reset in the middle of a frame, unknown outputs in reset; on the RTL, tests/cases/argot_ctrl_hazard.sv counts edges that change both convert and code |
| tests/test_controller_power.py | on the routed netlist: known answer, half clock rate, reset-only record, the cosimulation record, the 20 uW budget (a listed miss), the parasitics counted once, missing and partial SPEF, missing and damaged records |
| tests/test_flow_report.py | the flow report parser on excerpts in tests/cases: known answer, both orders of the two corners, a clean route, a missing section, file or count, garbled lines |
| tests/test_controller_timing.py | setup and hold slack at the slow and fast corners, as in the table above, and a timed enable on each gate |
