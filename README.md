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

Every figure below comes from one run of `signoff run signoff/argot.toml` on a clean clone of
commit 2cd470e, on 2026-12-24, on the schematic netlists; nothing is drawn or extracted yet. A row
judged with mismatch gives its worst sample.

| Row | Limit | Result | Where |
|---|---|---|---|
| DC code error, endpoint fit, 16 points | at most 2 LSB | 0.80 LSB; 0.80 LSB; 1.27 LSB | tt; ss_cold; ff_hot |
| Converter offset, least-squares line | at most 1 mV | 0.39 mV | tt, worse of 2 mismatch samples |
| Power at 1 MS/s, controller included | at most 90 uW | 32.0 uW (analog 15.1, controller 16.8) | tt |
| Residual offset after 6 cycles | at most 1 mV | 0.58 mV; 0.60 mV; 0.62 mV | tt; ss_cold; ff_hot, worst of 10 samples each |
| Residual offset, stretch | at most 0.3 mV | missed, 0.62 mV | ff_hot sample 1 |
| Loop gain | 0.4 to 1.6 | 0.87; 1.08; 0.73 | tt; ss_cold; ff_hot |
| Hold drift over 200 us | at most 0.4 mV | 0.31 mV | ff_hot |
| Comparator noise, .noise estimate | at most 0.5 mV | 0.28 mV; 0.22 mV; 0.34 mV | tt; ss_cold; ff_hot |
| Controller testbench mismatches, RTL | 0 | 0 | Icarus |
| Controller outputs unknown after reset, RTL | 0 | 0 | Icarus |
| Model agreement, SNDR, controller flow | | not built | signoff/pending |

The controller's share of the power is the OpenSTA estimate on the Yosys netlist with sg13g2_stdcell
at typical, with activity from the same conversion record. One converter run (adc_dc at tt, 17.45 us
of transient) took 28 minutes on one thread in that run, with the other four converter runs beside
it, against its 45-minute time-out; the whole of CI took 29 minutes on eight cores.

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
