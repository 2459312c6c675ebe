# Controller argot_ctrl

argot_ctrl is the SAR controller of ARGOT: a frame sequencer of 12 CLK cycles, the code register that drives both DACs, and the refresh sequencer that runs the offset cancellation. It is synthesisable SystemVerilog (rtl/argot_ctrl.sv). Transistor runs use it through ngspice's d_cosim (Verilator), and its power comes from OpenSTA on the synthesised netlist. The test modes are ports only in this revision.

## Frames

| Cycle | Conversion frame | Refresh frame |
|---|---|---|
| 0 | sample, track; done and the new dout if the previous frame converted | pre, track |
| 1 | sample; track falls at the falling CLK edge | pre, track |
| 2 to 11 | comp_en; bit 11 minus the cycle under trial | 2 to 4: pre, track; 5 to 10: cal, comp_en, track; 11: track only |

At the rising edge that starts a bit cycle the bit under trial is set in dac_p and cleared in dac_n, and the previous decision is registered (dec = 1 keeps the bit). The LSB decision is registered at the rising edge after cycle 11, together with dout and done. In a conversion frame dac_n is the complement of dac_p; in a refresh frame both are 0. The first frame after reset is a refresh frame, and then every 200th frame.

## Registers

| Register | Bits | Clock | Reset |
|---|---|---|---|
| reset_release | 2 | rising | 0, cleared by rst_n |
| cycle, frame, refresh | 4, 8, 1 | rising | 11, 199, 1 |
| code (dac_p), dac_n | 10, 10 | rising | 0 |
| sample, track_rise, pre, cal, comp_en, done | 6 | rising | 0, 1, 1, 0, 0, 0 |
| dout | 10 | rising | 0 |
| track_fall | 1 | falling | 1 |

rst_n clears the registers at once. Its release passes a two-flop synchroniser, so the refresh frame starts at the third rising edge after rst_n rises. track is the AND of track_rise and track_fall, which never change at the same edge. raw and raw_valid are tied low; tm_raw and tm_short are unused.

## Cosimulation

`make cosim` builds build/cosim/argot_ctrl_cosim.so from rtl/argot_ctrl_cosim.sv with ngspice's vlnggen. spice/controller.spice holds the subcircuit `controller`: input bridges at half the supply, the d_cosim instance and the output bridges (0 to {vdd}, 100 ps edges).

| Vector | Bits, first node first |
|---|---|
| inputs[4:0] | dec, tm_short, tm_raw, rst_n, clk |
| digital_outputs[12:0] | dout9 to dout0, done, raw, raw_valid |
| analog_outputs[24:0] | sample, track, dac_p9 to dac_p0, dac_n9 to dac_n0, comp_en, cal, pre |

| Element | Delay |
|---|---|
| input bridge | 10 ps |
| d_cosim | 150 ps |
| output bridge | 100 ps rise and fall |

The d_cosim library keeps its state in statics, so a deck holds one controller instance.

## Power

`make synth` maps argot_ctrl onto sg13g2_stdcell at the typical corner (build/synth/argot_ctrl.v). `python3 -m argot.controller_power RECORD` replays the inputs of an eprvcd record through that netlist in Icarus, and OpenSTA reports the power of the gate-level activity, with the clock defined at the record's own period.

| Record | Clock | Power |
|---|---|---|
| cosimulation deck: reset, refresh frame, two conversions (3.6 us) | 12 MHz | 40.1 uW |
| 300 cycles converting, dec alternating | 12 MHz | 42.1 uW |
| the same at half the clock rate | 6 MHz | 21.1 uW |
| 300 cycles held in reset | 12 MHz | 34.0 uW |

| Netlist | Value |
|---|---|
| cells | 182 |
| flip-flops (sg13g2_dfrbpq_1) | 52 |
| area | 3875 um2 |

## Verification

| Test | What it runs |
|---|---|
| tests/test_controller_cosim.py | tests/cases/controller_cosim.sp in ngspice: reset, refresh timing, two conversions (codes 1023 and 341), done count, MSB trial on both DACs |
| tests/test_controller_logic.py | tests/cases/argot_ctrl_tb.sv in Icarus against its reference model, on the RTL and on the netlist: 204 conversions, 3 refresh frames, a reset in the middle of a frame, unknown outputs in reset |
| tests/test_controller_power.py | known answer, half clock rate, reset-only record, the cosimulation record, missing and damaged records |
