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
| layouts of the core and its three leaves | Magic Tcl placing the kit's generators | layout/ |

## Results

The core is drawn (layout/), and `signoff run signoff/core.toml` signs it off: zero DRC errors in
the kit's KLayout deck, LVS matched, capacitance extracted, its loop-gain row met and both planted
faults caught. Every figure below comes from the run of `.ci/run` on a clean clone of commit
35dcf54 with an empty HOME on 2026-12-25, which took 36 minutes on eight cores. Core rows simulate
the extracted core; the sampling switches and the cdac are still schematic. A row judged with
mismatch gives its worst sample.

| Row | Limit | Result | Where |
|---|---|---|---|
| DC code error, endpoint fit, 16 points | at most 2 LSB | 0.80 LSB; 0.80 LSB; 1.27 LSB | tt; ss_cold; ff_hot |
| Converter offset, least-squares line | at most 1 mV | 0.20 mV | tt, worse of 2 mismatch samples |
| Power at 1 MS/s, controller included | at most 90 uW | 37.6 uW | tt |
| Residual offset plus 3 sigma of frozen noise | at most 1 mV | 0.68 mV; 0.64 mV; 0.89 mV | tt; ss_cold; ff_hot, worst of 30 samples each |
| Residual offset, stretch | at most 0.3 mV | missed, 0.89 mV | ff_hot sample 21 |
| Loop gain | 0.4 to 1.6 | 0.96; 1.18; 0.83 | tt; ss_cold; ff_hot |
| Hold drift over 200 us | at most 0.4 mV | 0.18 mV | ff_hot |
| Comparator noise, .noise estimate | at most 0.5 mV | 0.24 mV; 0.18 mV; 0.29 mV | tt; ss_cold; ff_hot |
| Largest terminal-pair voltage of a core transistor | at most 1.6 V | 1.34 V; 1.25 V; 1.48 V | tt; ss_cold; ff_hot, refresh frame and trip search |
| the same through a 200 us hold | at most 1.6 V | 1.35 V; 1.26 V; 1.48 V | tt; ss_cold; ff_hot |
| Controller testbench mismatches and hazards, RTL | 0 | 0 | Icarus |
| Controller outputs unknown after reset, RTL | 0 | 0 | Icarus |
| Model agreement, SNDR, controller flow | | not built | signoff/pending |

The residual offset splits into a static part and the frozen noise. Over the 30 samples of the same
run the static residual is 0.16, 0.14 and 0.21 mV rms and 0.32, 0.35 and 0.49 mV worst at tt,
ss_cold and ff_hot, and the frozen-noise sigma 0.12, 0.10 and 0.14 mV. The power excludes the
refresh frame; its controller share is the OpenSTA estimate on the Yosys netlist before placement.
An ideal quantiser reads 0.80 LSB on the 16 DC points after the endpoint fit, so the tt and ss_cold
code error is that of quantisation alone. With no mismatch the extracted core settles at +3.3, +4.1
and +2.2 ps of delay difference at tt, ss_cold and ff_hot, after the comparator's mirrored nets were
routed to couple alike (see the note on output coupling in doc/notes). The detector's pulses are
three times longer on the extracted core than on the schematic, so each refresh lowers both bodies
in common by 146, 145 and 163 mV at tt, ss_cold and ff_hot, which stands on the pending list. The
signoff run of the project's configuration took 34 minutes, within the plan's 35: the five converter
runs took 22 to 26 minutes each with xtrtol 3, and the oc bench 72 to 98 s a sample.

### Crossings

`make crossings` runs each block's bench once, with no mismatch, at two crossings of process,
supply and temperature, with the resistors, capacitors and bipolars at the corner set against the
transistors. The figures come from those commands (`signoff sim benches/crossings.toml BENCH
--corner CROSSING --samples 0`), every bench at commit 90d240e on 2026-12-25. The oc, hold and
converter benches simulate the extracted core; the pump and dac benches simulate their blocks'
schematics, and the converter the schematics of its sampling switches and cdac.

| Bench | Figure | Limit or plan target | ss, 1.32 V, -40 C | ff, 1.08 V, 105 C |
|---|---|---|---|---|
| oc | residual offset plus 3 sigma of frozen noise | at most 1 mV | 0.33 mV | 0.41 mV |
| oc | static residual | | 0.017 mV | 0.023 mV |
| oc | loop gain | 0.4 to 1.6; plan 0.75 to 1.25 | 1.11 | 0.77 |
| oc | comparator noise, .noise estimate | at most 0.5 mV | 0.20 mV | 0.28 mV |
| oc | frozen-noise sigma | | 0.10 mV | 0.13 mV |
| oc | common drop of the bodies over the refresh frame | plan 150 mV | 217 mV | 106 mV |
| oc | largest terminal-pair voltage | at most 1.6 V | 1.51 V | 1.20 V |
| hold | drift over 200 us | at most 0.4 mV; plan 0.2 mV | 0.004 mV | 0.17 mV |
| hold | common droop over 200 us | | 0.22 mV | 2.2 mV |
| hold | drift a 10% leakage difference would add | | 0.003 mV | 0.039 mV |
| hold | largest terminal-pair voltage | at most 1.6 V | 1.51 V | 1.21 V |
| converter | DC code error, endpoint fit, 16 points | at most 2 LSB | 0.80 LSB | 1.00 LSB |
| converter | offset, least-squares line | at most 1 mV | 0.000 mV | 0.19 mV |
| converter | power at 1 MS/s, controller included | at most 90 uW | 37.8 uW | 40.9 uW |
| pump | charge per ps of pulse difference, 5 ps over 50 ps | | 1.023 | 1.032 |
| dac | top-plate settling error, half a cycle | | 0.048 LSB | 0.025 LSB |
| dac | top plate against the ideal charge sharing | | 0.09 LSB | 0.78 LSB |
| dac | gate line when the MSB VREFP switch closes | | 0.000 V | 0.003 V |
| dac | largest terminal-pair voltage | at most 1.6 V | 1.51 V | 1.15 V |

The dac bench's ideal charge sharing takes the nominal unit capacitance against fixed wire loads,
so at the ff crossing, with the capacitors at their corner, part of its 0.78 LSB is a gain error;
how much of it is that and how much leakage at 105 C was not measured.

![core layout](doc/core_layout.png)

The core is 149 x 200 um: the pump at the bottom, the detector, the comparator with its two
input wells at the axis, and two 2 x 2 arrays of 28.3 um MIM units, one over each body's side.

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

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, Yosys, OpenSTA, Icarus Verilog, the IHP SG13G2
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
| `signoff run signoff/core.toml` | the core alone: DRC, LVS, extraction, its loop-gain row and two planted faults |
| `make layout` | draws the leaves and the core with Magic into build/layout |
| `make kit_rules` | measures LU.b and the wide-metal spacing rules on the drawn core |
| `make crossings` | runs the pump, dac, oc, hold and converter benches at the two crossings, outside CI |
| `bash .ci/run` | what CI runs: build, sign-off, tests |
