# Steps of the hold deck

The hold bench cancels a 15 mV injected offset, finds the trip point, stops the clock for 200 us with the comparator in reset, and finds the trip point again; drift_mv is the difference. Its transient ran with a step limit of 20 ns, so the quiet hold took at least 10000 steps. It now allows steps of up to 1 us.

Nothing else holds the step small through the hold. The clock and update pulses are counted and end before it, the enable's last corners are at its two ends, the B-source search carries no charge and is idle, and the wells' junctions and the stores drift so slowly that the steps of the hold reach whatever limit is set. With the 1 us limit the quiet part takes 207 points (tt, no mismatch, with the oc bench's search, an ngspice run of the deck in build/cpu_runs/diag_hold_tt_1u). The two search frames keep their steps: the edges are breakpoints, and between them the truncation error with trtol 1 sets the step, a median of 40 ps. They take 17400 of that run's 18076 accepted points and now set the CPU.

The oc bench's shorter search was tried in the hold deck as well. It moves drift_mv by up to 11 uV (ff_hot sample 4), over the tolerance in five of nine runs, for the reason given in the note "Trip-point search of the oc bench", so the hold deck keeps its own search of 24 decisions per frame.

## Comparison

Each run is of the extracted core. The old runs are of commit 0c7e602; "steps of 1 us" is this deck; "also the oc search" is this deck with the oc bench's search in both frames. The tolerance is 2 uV or 1% of the old figure, whichever is larger.

| Corner | Sample | Old | Steps of 1 us | Difference (uV) | Also the oc search | Difference (uV) | Tolerance (uV) |
|---|---|---|---|---|---|---|---|
| tt | none | 0.005279 | 0.005284 | 0.00 | 0.006556 | +1.28 | 2.0 |
| ss_cold | none | 0.000223 | 0.000217 | -0.01 | 0.000127 | -0.10 | 2.0 |
| ff_hot | none | 0.181095 | 0.181107 | +0.01 | 0.184210 | +3.11 | 2.0 |
| ff_hot | 1 | 0.310014 | 0.312789 | +2.77 | 0.312148 | +2.13 | 3.1 |
| ff_hot | 2 | 0.104366 | 0.104360 | -0.01 | 0.103832 | -0.53 | 2.0 |
| ff_hot | 3 | 0.371725 | 0.371725 | 0.00 | 0.365930 | -5.80 | 3.7 |
| ff_hot | 4 | 0.638762 | 0.636525 | -2.24 | 0.627692 | -11.07 | 6.4 |
| ff_hot | 5 | 0.123601 | 0.123601 | 0.00 | 0.120762 | -2.84 | 2.0 |
| ff_hot | 6 | 0.297349 | 0.297349 | 0.00 | 0.307029 | +9.68 | 3.0 |

The steps of 1 us keep every figure within its tolerance; the closest is ff_hot sample 1, 2.8 uV against 3.1 uV. The stress figure is within 0.1 mV of the old run's in each of the 9 runs.

## CPU

CPU is the user and system time of each `signoff sim` command (ngspice, the extraction of the netlist and the stress figure's post script) divided by its runs; the ff_hot command makes seven runs, the corner without mismatch and samples 1 to 6.

| Corner | Old | Steps of 1 us | Also the oc search |
|---|---|---|---|
| tt | 158 s | 129 s | 97 s |
| ss_cold | 153 s | 139 s | 99 s |
| ff_hot, 7 runs | 137 s | 109 s | 84 s |

## Runs

    signoff sim signoff/argot.toml hold --corner ss_cold --samples 0 --out build/cpu_runs/hold_step_ss_cold
    signoff sim signoff/argot.toml hold --corner ff_hot --samples 6 -j 2 --out build/cpu_runs/hold_step_ff_hot_s6
    signoff sim signoff/argot.toml hold --corner tt --samples 0 --out build/cpu_runs/hold_step_tt

and, for the old figures, in a worktree of commit 0c7e602 after `make all`:

    signoff sim signoff/argot.toml hold --corner tt --out /work/w12_cpu/build/cpu_runs/hold_old_tt
    signoff sim signoff/argot.toml hold --corner ss_cold --out /work/w12_cpu/build/cpu_runs/hold_old_ss_cold
    signoff sim signoff/argot.toml hold --corner ff_hot --samples 6 -j 2 --out /work/w12_cpu/build/cpu_runs/hold_old_ff_hot_s6

The runs with the oc search are hold_new_tt, hold_new_ss_cold and hold_new_ff_hot_s6 in the same folder.
