# ARGOT

ARGOT is a 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv
devices on one 1.2 V supply. Its main figure is comparator offset after cancellation: the PMOS
input pair of its double-tail comparator sits in two n-wells whose bodies are tuned by a
time-domain loop, which turns the first stage's delay difference into charge on two storage
capacitors (Lu and Holleman, "A Low-Power High-Precision Comparator With Time-Domain Bulk-Tuned
Offset Cancellation", sections III to V). The input is sampled on the bottom plates of two
binary-weighted cap_cmim arrays through bootstrapped switches, and conventional switching resolves
one bit per 12 MHz clock cycle.

## Block diagram

```
 VINP --[sample_switch]--+               +--------------- core ---------------+
 VINN --[sample_switch]--+--> cdac P/N --> comparator --> phase_detector --> charge_pump
 VREFP, VREFN ---------->      |  top plates   ^  bodies bp, bn <-- storage caps <-+
 VCM ------------------->------+              |                                   |
 CLK, RST_N, TM_RAW, TM_SHORT --> argot_ctrl (SystemVerilog) --> DOUT[9:0], DONE, RAW, RAW_VALID
```

| Cell | Entry | Source |
|---|---|---|
| comparator, phase_detector, charge_pump | xschem | xschem/ |
| sample_switch | xschem | xschem/ |
| cdac | xschem, typed out by xschem/cdac.py | xschem/ |
| core | SPICE | spice/core.spice |
| argot | SPICE | spice/argot.spice |
| argot_ctrl | SystemVerilog, run in ngspice's d_cosim through Verilator | rtl/ |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 52d1f10 with an
empty HOME, on 2026-12-24, on the schematic netlists; nothing is drawn or extracted yet. A row
judged with mismatch gives its worst sample.

| Row | Limit | Result | Where |
|---|---|---|---|
| DC code error, endpoint fit, 16 points | at most 2 LSB | 0.80 LSB; 0.80 LSB; 1.27 LSB | tt; ss_cold; ff_hot |
| Converter offset, least-squares line | at most 1 mV | 0.39 mV | tt, worse of 2 mismatch samples |
| Power at 1 MS/s, controller included | at most 90 uW | 32.0 uW | tt |
| Residual offset plus 3 sigma of frozen noise | at most 1 mV | missed: 1.33 mV; 1.32 mV; 1.48 mV | tt; ss_cold; ff_hot, worst of 30 samples each |
| its static part | | 0.58 mV; 0.60 mV; 0.71 mV | the same samples' worst |
| its frozen-noise sigma | | 0.26 mV; 0.25 mV; 0.27 mV | the same samples' worst |
| Residual offset, stretch | at most 0.3 mV | missed, 1.48 mV | ff_hot sample 11 |
| Loop gain | 0.4 to 1.6 | 0.87; 1.08; 0.73 | tt; ss_cold; ff_hot |
| Loop gain under mismatch, oc bench | | 0.70 to 1.11 | 90 samples |
| Hold drift over 200 us | at most 0.4 mV | 0.31 mV, common droop 26.0 mV | ff_hot |
| Drift that a 10% leakage difference would add | | 0.42 mV | ff_hot |
| Comparator noise, .noise estimate | at most 0.5 mV | 0.29 mV; 0.23 mV; 0.35 mV | tt; ss_cold; ff_hot |
| Controller testbench mismatches and hazards, RTL | 0 | 0 | Icarus |
| Controller outputs unknown after reset, RTL | 0 | 0 | Icarus |
| Model agreement, SNDR, controller flow | | not built | signoff/pending |

The power excludes the refresh frame. Its controller share (16.8 uW) is the OpenSTA estimate on
the Yosys netlist with sg13g2_stdcell at typical, before placement, with activity from the same
conversion record. An ideal quantiser reads 0.80 LSB on the 16 DC points after the endpoint fit,
so the tt and ss_cold code error is that of quantisation alone. The residual rows are missed because
the pump still runs at full current in every cancellation cycle and the phase detector's input
gates are minimum size; both stand on the pending list. The whole of CI took 49 minutes on eight
cores, the converter runs about 28 minutes each.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal (1.08 to 1.32 V) |
| VINP, VINN | analog in | 0.2 to 1.0 V each, 1.6 Vpp differential full scale |
| VREFP, VREFN | analog in | 1.0 V and 0.2 V |
| VCM | analog in | comparator common mode, 0.3 V |
| CLK | in | 12 MHz, 50% duty |
| RST_N | in | asynchronous reset, active low; the first frame after reset is a refresh frame |
| TM_RAW, TM_SHORT | in | test modes, not built yet; hold low |
| DOUT[9:0] | out | offset-binary result, updated at the end of each frame |
| DONE | out | high for one cycle when DOUT is new; absent after a refresh frame |
| RAW, RAW_VALID | out | test-mode decision and strobe, held low until the test modes are built |

A frame is 12 clock cycles. Every 200 frames, and first after reset, one frame is a refresh frame:
the bodies are precharged to VDD for five cycles, the loop runs six cancellation cycles with both
top plates on VCM and every bottom plate on a reference, and no conversion is made.

## Use

The project needs ngspice 45, xschem, Verilator, Yosys, OpenSTA, Icarus Verilog, the IHP SG13G2
kit under `PDK_ROOT`, Python 3 with NumPy, pytest and the klayout module, and `signoff`, the
project's sign-off command. `signoff
run` ends with one verdict line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item stands on the pending list, signoff/pending.

| Command | What it does |
|---|---|
| `make all` | netlists the xschem cells, builds the controller's d_cosim library and synthesises the controller with Yosys |
| `make convert` | runs the whole converter on transistors at tt and prints its 16 codes |
| `make test` | runs the project's own tests |
| `python3 -m argot.kit_rules LAYOUT.gds` | measures LU.b and the wide-metal spacing rules on a drawn layout |
| `signoff run signoff/argot.toml` | the sign-off, every row at every corner |
| `signoff run signoff/core.toml` | the core alone, for DRC, LVS and extraction once it is drawn |
| `bash .ci/run` | what CI runs: build, sign-off, tests |
