# ARGOT: 10-bit 1 MS/s differential SAR ADC with bulk-tuned comparator offset cancellation

## Description

ARGOT is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. It reads the slow diagnostic quantities of an optical-link transceiver (laser bias, received power, die temperature), so its main figure is offset: the comparator's input-referred offset after cancellation is at most 1 mV from -40 to 105 C and 1.08 to 1.32 V.

The input is sampled on the bottom plates of two binary-weighted arrays of 1024 cap_cmim units through bootstrapped NMOS switches, and conventional switching resolves one bit per 12 MHz clock cycle. The comparator is a double-tail dynamic stage whose PMOS input pair sits in two separate n-wells. Every 200 conversions a refresh frame precharges both wells to VDD and runs six cancellation cycles: with the second stage's cross-coupling opened, a tri-state phase detector turns the delay difference of the two sides into pulses, and a current-steering charge pump discharges one of two 4.8 pF storage capacitors on the wells, so the body effect cancels the offset (Lu and Holleman, "A Low-Power High-Precision Comparator With Time-Domain Bulk-Tuned Offset Cancellation", sections III to V). The pump steps down to 1/2, 1/3 and 1/4 of its current in the last three cycles, so less comparator noise is frozen into the bodies. A test mode puts raw comparator decisions on one pin, and a tester-side estimator turns them into offset.

```
 VINP --[sample_switch]--+               +--------------- core ---------------+
 VINN --[sample_switch]--+--> cdac P/N --> comparator --> phase_detector --> charge_pump
 VREFP, VREFN ---------->      |  top plates   ^  bodies BP, BN <-- storage caps <-+
 VCM ------------------->------+              |                                   |
 CLK, RST_N, TM_RAW, TM_SHORT --> argot_ctrl --> DOUT[9:0], DONE, RAW, RAW_VALID
```

| Block | Function | Entry |
|---|---|---|
| sample_switch | bootstrapped gate driver of one side's sampling NMOS switches | xschem |
| cdac | one side's array: 1024 unit cap_cmim in groups of 512 to 1 and a dummy unit, with their VIN, VREFP and VREFN switches, the top-plate switch to VCM and reference decoupling | xschem, typed out by a committed script |
| comparator | double-tail dynamic stage, PMOS input pair in two n-wells, cross-coupling switches opened in cancellation, SR latch | xschem |
| phase_detector | tri-state detector with no dead zone on the second-stage outputs | xschem |
| charge_pump | current-steering pair of twelve tail units a side, a replica of the comparator's first-stage branch, and the precharge switches of both bodies | xschem |
| core | comparator, phase detector, charge pump and the two storage capacitors; drawn, checked and extracted | SPICE, layout in Magic Tcl |
| argot_ctrl | frame sequencer, SAR register, refresh sequencer and test modes | SystemVerilog, sg13g2_stdcell through the stock OpenROAD flow |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal |
| VINP, VINN | analog in | 0.2 to 1.0 V each, 1.6 Vpp differential full scale, common mode 0.6 V |
| VREFP, VREFN | analog in | references, 1.0 V and 0.2 V |
| VCM | analog in | comparator common mode, 0.3 V |
| CLK | digital in | 12 MHz, 50% duty |
| RST_N | digital in | asynchronous reset, active low |
| TM_RAW | digital in | cancellation off, sampled at frame boundaries |
| TM_SHORT | digital in | comparator inputs on common mode, raw decisions on RAW, sampled at frame boundaries |
| DOUT[9:0] | digital out | offset-binary result |
| DONE | digital out | high for one cycle when DOUT is new |
| RAW | digital out | comparator decision in TM_SHORT |
| RAW_VALID | digital out | strobe of RAW, low in refresh frames |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 105 | C |
| VREFP | | 1.0 | | V |
| VREFN | | 0.2 | | V |
| VCM | | 0.3 | | V |
| source impedance of each reference and VCM | | 50 | | ohm |
| source impedance of VINP and VINN | | 50 | | ohm |
| CLK frequency | | 12 | | MHz |
| conversion rate | | 1 | | MS/s |

Each input charges its array of 1024 units of 6.32 fF (about 6.5 pF) in every conversion, within the 1.5 clock cycles of track before the top plate opens; the converter's figures hold for 50 ohm sources, and a source of a few kilohms fails the DC code error row.

Sign-off runs three corners: tt (1.2 V, 27 C), ss_cold (ss transistors, 1.08 V, -40 C, resistors and capacitors at wcs) and ff_hot (ff transistors, 1.32 V, 105 C, at bcs).

## Electrical characteristics

Every figure comes from `signoff run signoff/argot.toml` in the clean-clone CI run of commit 8b6034a on 2026-12-26. A figure with mismatch is the worst of the run's fixed-seed samples: 30 a corner for the core's offset, 6 at ff_hot for the hold, 4 for SNDR, 2 for the converter offset and the test modes. The source says what was simulated: the extracted core; the converter, which is the schematics of the sampling switches and the cdac around the extracted core, with the controller in d_cosim; the model, whose parameters come from the extracted core's cancellation deck and the cdac's schematic deck at the same corner and sample; the RTL; or the routed controller.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| DC code error, endpoint fit, 16 points | at most 2 LSB | 0.80 LSB | 0.80 LSB | 1.27 LSB | converter |
| offset, least-squares line through the 16 points | at most 1 mV | 0.20 mV | | | converter, 2 samples |
| largest code difference of model and converter at the 16 points | at most 1 LSB | 0 LSB | 0 LSB | 1 LSB | converter and model, same bench |
| residual offset plus 3 sigma of frozen noise | at most 1 mV; stretch 0.3 mV | 0.68 mV | 0.64 mV | 0.89 mV | extracted core, 30 samples |
| static residual, rms and worst | plan 0.2 mV and 0.45 mV | 0.16 and 0.32 mV | 0.14 and 0.35 mV | 0.21 and 0.49 mV | extracted core, 30 samples |
| frozen-noise sigma | | 0.12 mV | 0.10 mV | 0.14 mV | extracted core, 30 samples |
| cancellation loop gain | 0.4 to 1.6 | 0.96 | 1.18 | 0.83 | extracted core |
| common drop of the bodies in a refresh frame | plan 150 mV | 146 mV | 145 mV | 163 mV | extracted core |
| offset drift over a 200 us hold | at most 0.4 mV at ff_hot | 0.005 mV | 0.0002 mV | 0.18 mV | extracted core |
| the same, 6 samples | at most 0.4 mV at ff_hot | | | 0.64 mV, missed | extracted core, 6 samples |
| comparator noise, rms, .noise estimate | at most 0.5 mV | 0.24 mV | 0.18 mV | 0.29 mV | extracted core |
| SNDR, -1 dBFS sine | at least 55 dB; stretch 58 dB | 59.5 dB | 59.8 dB | 59.1 dB | model, 4 samples |
| power at 1 MS/s, controller included | at most 90 uW at tt | 47.8 uW | 45.5 uW | 57.2 uW | converter, routed controller |
| largest terminal-pair voltage of a core transistor, refresh frame and trip search | at most 1.6 V | 1.34 V | 1.25 V | 1.48 V | extracted core |
| the same through a 200 us hold | at most 1.6 V | 1.35 V | 1.26 V | 1.48 V | extracted core |
| TM_SHORT with TM_RAW high shows the raw offset's sign | 1 in every sample | 1 | | | converter, 2 samples |
| cycles of RAW_VALID high in a refresh frame | 0 | 0 | | | converter, 2 samples |
| controller testbench mismatches; outputs unknown after reset | 0; 0 | 0; 0 | | | RTL, Icarus |
| routed controller: DRC and antenna violations; setup and hold slack, worse of the slow and fast corners | 0; at least 0 ns | 0; 7.63 ns and 0.106 ns | | | routed controller |

The converter's code error at tt and ss_cold is that of quantisation alone: an ideal quantiser reads 0.80 LSB on the same 16 points after the endpoint fit (tests/test_linearity.py, in the same CI run). In the modes bench the first cancellation step reads the raw offset, 0.14 and 0.93 mV in the two samples, and all 11 TM_SHORT decisions with TM_RAW high have its sign. The 12 decisions after the release take one value in each sample, the sign of the cancelled offset (1 in the first sample, 0 in the second), since the transient simulation has no noise. Over the mismatch samples the body drop reaches 170, 171 and 187 mV at the three corners, and the core's largest terminal-pair voltage in the oc bench 1.49 V at ff_hot.

`make plots` (argot/plots.py) draws the four plots from the tables of the same run: the code error of the converter at the 16 DC points, the residual offset with frozen noise of each mismatch sample, the delay difference of each sample after each of the six cancellation cycles, and the model's spectrum at tt, sample 1, whose SNDR is 59.5 dB.

![DC code error at the 16 points](dc_code_error.png)

![residual offset over the mismatch samples](residual_offset.png)

![convergence of the six cancellation cycles](convergence.png)

![model spectrum](spectrum.png)

## Timing

A frame is 12 CLK cycles, so one frame is one conversion at 1 MS/s.

| Cycle | Conversion frame | Refresh frame |
|---|---|---|
| 0 to 1 | track: top plates on VCM, bottom plates on the input | precharge of both bodies to VDD |
| 2 to 4 | bit trials, MSB first | precharge |
| 5 to 10 | bit trials | six cancellation cycles; the pump at full current in 5 to 7, at 1/2, 1/3 and 1/4 in 8, 9 and 10 |
| 11 | LSB trial | idle |

The top plates open at the falling CLK edge in cycle 1 and the bottom plates at the rising edge that starts cycle 2. In each bit trial the DAC settles while CLK is high and the comparator evaluates while it is low. DOUT and DONE change at the rising edge after cycle 11, so DONE is high in cycle 0 of the next frame, also when that frame is a refresh frame. Where a test-mode change ends a conversion frame, that conversion is not reported: DONE stays low and DOUT keeps its value. The first frame after reset, every 200th frame after it, and the frame after each test-mode change are refresh frames. Through a refresh frame the sampling switches are off and every bottom plate sits on a reference, so a moving input cannot reach the top plates, and no conversion is made. The release of RST_N passes a two-flop synchroniser, so the first refresh frame starts at the third rising CLK edge after RST_N rises.

## Test modes

TM_RAW and TM_SHORT are read at frame boundaries (registered in cycle 11, taken at the next frame), and every change of either pin is followed by a refresh frame.

| TM_RAW, TM_SHORT | Frames | Refresh frames |
|---|---|---|
| 0, 0 | conversions | cancellation |
| 1, 0 | conversions on the raw offset, bodies held at VDD | precharge only, DONE low |
| 0, 1 | short frames: raw decisions of the cancelled comparator | cancellation, RAW_VALID low |
| 1, 1 | short frames: raw decisions of the uncancelled comparator | precharge only, RAW_VALID low |

While the sampled TM_RAW is high the precharge switches stay on and the pump stays off in every frame, so the comparator keeps its raw offset. In a short frame both top plates sit on VCM and every bottom plate on a reference, and the comparator fires in each of the 12 cycles with its latch enabled. Each decision is on RAW through the cycle after it, with RAW_VALID high; RAW_VALID is low through every refresh frame and in the first cycle after one, so 200 frames in TM_SHORT, one refresh frame and 199 short frames, hold 2387 valid decisions: all 2388 decisions of the short frames but the last, which would be shown in the refresh frame.

A tester screens the cancelled offset as follows.

1. Hold TM_SHORT high and TM_RAW low through reset, or raise TM_SHORT and wait two frames (its frame boundary and the refresh frame after it).
2. Sample RAW and RAW_VALID once per clock cycle while CLK is low, for at least 4096 cycles with RAW_VALID high (about 345 frames, 345 us).
3. Write them as a record, one cycle a line under the header `raw raw_valid`, and run `python3 -m argot.estimator RECORD --noise-mv 0.24` (the comparator's noise at tt).
4. Read the exit status, which the line `result = estimate` or `result = sign` repeats on standard output.

| Exit status | Result |
|---|---|
| 0 | an estimate of the offset |
| 3 | the offset's sign alone |
| 1 | a bad record: missing, not UTF-8 text (a binary or gzip-compressed file), holding a control character such as NUL, empty, truncated or garbled; the message names the file and line |
| 2 | a wrong command line, such as a noise that is not finite and positive |

The estimator takes the ones fraction p of the first 4096 valid decisions and prints the offset Phi^-1(p) in units of the comparator's rms noise, and in mV with --noise-mv; beyond plus and minus 2 sigma it prints only the sign. A record spans at least one refresh frame, so it reads the static residual plus the mean of the frozen errors of the refreshes in it. At tt the 2-sigma range is plus and minus 0.48 mV, so a part whose estimate comes back as a sign alone has a cancelled offset above that; raising TM_RAW as well gives the raw offset, several sigma of noise on most parts, whose sign shows that the loop acts. The modes bench runs a short form of this sequence on the whole macro on transistors, a reset with both pins high and TM_RAW released after one short frame (see Electrical characteristics).

## Power

The adc_dc bench converts 16 inputs on the whole macro and averages each source's power over the 16 conversion frames (1.3 to 17.3 us), so the refresh frame, once in 200 frames, is not in the figure. The sampling switches and the cdac are their schematics and the core is extracted. The power of VREFN and VCM, which take current back, counts by its magnitude. The controller's share is OpenSTA's estimate for the routed netlist with its parasitics and the typical Liberty view, on the activity of the same run's controller record, so it is one figure at every corner. The characteristics table gives the total.

| Share, uW | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD, analog blocks | 10.8 | 7.7 | 21.0 |
| VREFP | 7.1 | 7.8 | 6.4 |
| VREFN | 1.5 | 1.6 | 1.4 |
| VCM | 0.1 | 0.1 | 0.1 |
| controller, routed | 28.3 | 28.3 | 28.3 |

Figures from the adc_dc bench without mismatch in the clean-clone CI run of commit 8b6034a. How the VDD share divides among the blocks, and why it doubles at ff_hot, was not measured. The controller misses its 20 uW share of the plan's power budget (see Known limits); its breakdown is in the controller flow document, section Power.

## Layout of the core

![core layout](core_layout.png)

The core (comparator, phase detector, charge pump and both storage capacitors) is drawn by layout/core.tcl, which places the kit's device generators with Magic and paints their wires. It is 149 x 200 um: the pump at the bottom, the detector, the comparator with its two input wells at the axis, and two 2 x 2 arrays of 28.3 um MIM units, one over each body's side. Each input device sits in an n-well of its own with a dummy on either side, and the two wells, the comparator's rows and its mirrored nets are drawn as mirror images about the axis; the pump's tail row has dummies at its ends. The sampling switches, the cdac arrays and the controller are not drawn; the controller's routed layout from the stock flow in the clean-clone CI run of commit 7138d96 is 5846 um2 of cells at 62% of its 100 by 100 um core.

## Known limits

| Limit | Figure | Reason |
|---|---|---|
| hold drift with mismatch | 0.64 mV at ff_hot in the fourth of six samples, against 0.4 mV | one body rises while the other falls through the hold, most likely fed by an off precharge switch's subthreshold current; guarded precharge switches are the plan's next step (design review, row 21) |
| residual offset stretch goal of 0.3 mV | missed at every corner | at ff_hot the static residual and 3 sigma of frozen noise each exceed it alone (note on the residual stretch) |
| static residual | above the plan's 0.2 mV rms and 0.45 mV worst at ff_hot | threshold mismatch of the phase detector's inputs on slow second-stage edges (design review, row 13) |
| common body step per refresh | above the plan's 150 mV at ff_hot, and with mismatch at every corner | the detector's pulses on the extracted core last three times the schematic's |
| controller power | above its 20 uW share of the plan's budget | 52 flip-flops and six clock gates of the routed controller (controller flow, section Power) |
| sampling switches' body pairs | 2.10 V gate-body and drain-body at ff_hot, against the kit's 1.6 V | the bootstrapped gate line sits about vin + VDD above the VSS bodies of the VIN switches and the sample switch's cascode; the core's pairs stay within 1.6 V (note on the bootstrapped switches' body stress) |
| estimator range | plus and minus 0.48 mV at tt | two sigma of the comparator's noise; a larger cancelled offset reads as a sign alone |
| noise | enters only through the model | ngspice's transient devices are silent, so no transistor run shows noise (model, section Limits of the model) |
| sampling switches and cdac | schematic only | neither is drawn, and the macro has no top-level layout; every converter figure simulates their schematics around the extracted core |
| TM_RAW and TM_SHORT | timed as inputs that settle within 20 ns of a rising CLK edge | each passes one pin register, not a two-flop synchroniser; a change outside that window has a whole cycle to settle before a frame register reads it, and takes effect at that frame boundary or the next |

The first four rows stand on the project's pending list, each after three recorded attempts; their figures are in the characteristics and power tables. The fifth stands there too, after one attempt; its figure comes from a run outside CI, the converter deck at ff_hot cut to 5.5 us with every node read.
