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

`signoff run signoff/argot.toml` ends in SIGNOFF OPEN: every binding row is met but the hold row,
whose six mismatch samples stand on the pending list, and the residual offset's stretch row is
missed. `signoff run
signoff/core.toml` signs off the drawn core: zero DRC errors in the kit's KLayout deck, LVS matched,
capacitance extracted, its loop-gain row met and both planted faults caught. The figures below come
from the run of `.ci/run` on a clean clone of commit 8b6034a with an empty HOME on 2026-12-26, whose
CPU is in the section below. Core rows simulate the extracted core; converter rows the schematics of
the sampling switches and the cdac around it; SNDR the model, with its parameters from the extracted
core's and the cdac's decks. A row judged with mismatch gives its worst sample. The datasheet gives
every figure of that run with its source, and the power's shares.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC code error, endpoint fit, 16 points | at most 2 LSB | 0.80 LSB | 0.80 LSB | 1.27 LSB |
| converter offset, least-squares line, 2 samples | at most 1 mV | 0.20 mV | | |
| model against converter codes | at most 1 LSB | 0 LSB | 0 LSB | 1 LSB |
| residual offset plus 3 sigma of frozen noise, 30 samples | at most 1 mV | 0.68 mV | 0.64 mV | 0.89 mV |
| the same, stretch | at most 0.3 mV | missed | missed | missed |
| loop gain | 0.4 to 1.6 | 0.96 | 1.18 | 0.83 |
| hold drift over 200 us, 6 samples | at most 0.4 mV at ff_hot | | | 0.64 mV, missed |
| comparator noise, .noise estimate | at most 0.5 mV | 0.24 mV | 0.18 mV | 0.29 mV |
| SNDR, -1 dBFS, model, 4 samples | at least 55 dB; stretch 58 dB | 59.5 dB | 59.8 dB | 59.1 dB |
| power at 1 MS/s, routed controller included | at most 90 uW at tt | 47.8 uW | | |
| largest terminal-pair voltage of a core transistor, refresh frame and trip search; hold | at most 1.6 V | 1.34 V; 1.35 V | 1.25 V; 1.26 V | 1.48 V; 1.48 V |
| test modes on the whole macro, 2 samples: raw sign shown; RAW_VALID cycles in refresh frames | 1; 0 | 1; 0 | | |
| controller testbench mismatches; unknown outputs after reset (RTL) | 0; 0 | 0; 0 | | |
| routed controller: violations; setup and hold slack | 0; at least 0 | 0; 7.63 ns and 0.106 ns | | |

Both planted faults of the project's configuration are caught: cdac_bits_crossed by the
sndr_typical row, one model run at tt without mismatch, and mode_no_refresh by the logic bench. The
pending list (signoff/pending) holds the hold row, whose fourth sample drifts 0.64 mV (0.18 mV
without mismatch), until guarded precharge switches are built; the stretch row, the static residual
and the body range against the plan's targets, and the controller's power against its budget, each
with its best figure and three recorded attempts; the CI run time and CPU; and the modes post's
residual bound, still typed in. It also holds the sampling switches' body pairs: outside CI, the
converter deck at ff_hot with every node read put the bootstrapped gate line 2.10 V above the VSS
bodies of the VIN switches and the sample switch's cascode, against the kit's 1.6 V; the fix, bodies
that follow the input, is simulated on a copy of the dac bench and not yet in the schematics. `make
test` ran 317 tests with one expected failure, the controller's power budget.

### CPU of one CI run

The plan budgets one CI run at 240 core-minutes (architecture, section CPU budget of CI). The run
of the section above took 297 core-minutes and 45 minutes of wall time on this machine's eight
cores with nothing else running, so the budget is missed (pending: ci_run_time). The same decks
took 272 core-minutes in the run of commit 1083dea a day before, so one run's CPU varies by about a
tenth with the machine. The tables are the output of `python3 -m argot.ci_cpu` on that run's log
and its two sign-off folders, pasted here. A job's CPU is the user and system time that bash's
`time` gave it in .ci/run, its children included. A bench's figure is the wall time of each run
folder from its first file to its last; each run had a core to itself, and the runs of the project
configuration's sign-off add up to its job's CPU within 1%.

| Job | CPU, core-minutes | Wall, minutes |
|---|---|---|
| build | 0.2 | 0.2 |
| flow | 3.0 | 2.7 |
| kit_rules | 0.0 | 0.0 |
| signoff run signoff/argot.toml | 291.2 | 41.1 |
| signoff run signoff/core.toml | 2.2 | 0.7 |
| tests | 0.8 | 0.6 |
| total | 297.4 | 45.3 |

| Bench of signoff/argot.toml | Runs | Wall a run, s | Run-minutes |
|---|---|---|---|
| adc_dc: converter, then the model's block decks | 5 | 1439 to 1670 | 128.9 |
| oc | 93 | 63 to 82 | 109.2 |
| model | 13 | 0 to 142 | 21.1 |
| hold | 9 | 115 to 152 | 18.9 |
| modes | 2 | 295 to 308 | 10.1 |
| model, planted fault cdac_bits_crossed | 1 | 123 | 2.1 |
| loopgain | 3 | 19 | 0.9 |
| noise | 3 | 6 to 7 | 0.3 |
| logic, flow and the planted fault mode_no_refresh | 3 | 0 to 1 | 0.0 |
| total | 132 | | 291.6 |

The core's sign-off ran six loopgain runs of 17 to 18 s, three of them for the planted fault
detector_swapped. Against the design review's 310 core-minutes on idle cores at commit 0c7e602, with
three hold runs, this run keeps every row, corner and sample count and adds six hold samples. The
cuts, each after a recorded comparison in doc/notes: the planted cdac fault reruns one model run
instead of twelve; the noise row runs the noise estimate alone; the oc deck's probe and loop-gain
runs and the quiet hold take longer steps; the converter and modes decks step with xtrtol 4; at tt
without mismatch and in samples 1 and 2, where the model and adc_dc benches run the same block
decks, the model bench read the logs that the adc_dc runs had left.
A shorter trip search, xtrtol 5 and KLU were tried and not adopted. The converter (44% of the run)
and the oc trip search (about 80% of each oc run) are what remain, and neither can step longer
without moving its figure.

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
| TM_RAW | in | cancellation off: bodies held at VDD, pump off; read at frame boundaries |
| TM_SHORT | in | comparator inputs on common mode, raw decisions on RAW; read at frame boundaries |
| DOUT[9:0] | out | offset-binary result, updated at the end of each frame |
| DONE | out | high for one cycle when DOUT is new; absent after a refresh frame |
| RAW, RAW_VALID | out | TM_SHORT decision and its strobe; RAW_VALID low in refresh frames |

A frame is 12 clock cycles. Every 200 frames, first after reset and after every change of a test
pin, one frame is a refresh frame: the bodies are precharged to VDD for five cycles, the loop runs
six cancellation cycles with both top plates on VCM and every bottom plate on a reference, and no
conversion is made. The datasheet gives the timing of both frames (section Timing) and the test
modes with the tester's procedure (section Test modes).

## Use

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, Yosys, OpenROAD, OpenSTA,
Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`, Python
3 with NumPy, pytest, matplotlib and the klayout module (requirements.txt), and `signoff`, the
project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending.

Two commands set up all they need on a fresh clone. `make test` installs the Python packages of
requirements.txt with pip, netlists the xschem cells, builds the controller's d_cosim library,
synthesises the controller, draws the layouts and runs the kit's stock flow on the controller, then
runs the project's tests. `make convert` sets up the same, then runs the whole converter once on
transistors at tt without mismatch and prints its 16 codes, its code error and its power. Each step
runs again only when its sources change: the pip install when requirements.txt does, the flow when
rtl/argot_ctrl.sv or a file in flow/ does. A second `make test` runs the tests alone.

| Command | What it does |
|---|---|
| `make all` | netlists the xschem cells, builds the controller's d_cosim library, synthesises the controller with Yosys and draws the layouts |
| `make convert` | sets up what it lacks, runs the whole converter on transistors at tt without mismatch and prints its 16 codes, code error and power |
| `make flow` | runs the kit's stock OpenROAD flow on argot_ctrl into build/flow, even when its sources are unchanged |
| `make test` | sets up what it lacks, then runs the project's own tests |
| `make requirements` | installs the Python packages of requirements.txt with pip |
| `make plots` | draws the datasheet's plots into doc/ from the last run of `signoff run signoff/argot.toml` |
| `python3 -m argot.estimator RECORD [--noise-mv NOISE]` | the tester-side estimator: offset in units of comparator noise from a TM_SHORT record |
| `python3 -m argot.ci_cpu LOG [FOLDER ...]` | each job's CPU from a log of .ci/run, and each bench's runs from the sign-off folders named |
| `python3 -m argot.kit_rules LAYOUT.gds` | measures LU.b and the wide-metal spacing rules on a drawn layout |
| `signoff run signoff/argot.toml` | the sign-off, every row at every corner |
| `signoff run signoff/core.toml` | the core alone: DRC, LVS, extraction, its loop-gain row and two planted faults |
| `make layout` | draws the leaves and the core with Magic into build/layout |
| `make kit_rules` | measures LU.b and the wide-metal spacing rules on the drawn core |
| `make crossings` | runs the pump, dac, oc, hold and converter benches at the two crossings, outside CI |
| `bash .ci/run` | what CI runs: the tools it lacks from Debian's packages, build, flow, sign-off, tests |
