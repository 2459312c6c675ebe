# Trip-point search of the oc bench

The oc bench reads the residual offset as the trip point that a search of the differential input finds after the six cancellation cycles. After two warm-up decisions, a B-source moves the trial input 2 ns after each decision, towards the trip point, by a step that shrinks with time; the residual is the trial input when the last step is done. The search is redundant: the later steps add up to more than the current one, so one wrong decision can be undone. A shorter search was tried to cut the oc bench's CPU and is not adopted: it moved the residual by more than the comparison's 2 uV tolerance in 14 of 30 samples. The oc and hold benches keep the search of 24 decisions.

| Search | First step | Step ratio per cycle | Decisions | Cycles run | Last step | Reach |
|---|---|---|---|---|---|---|
| Before | 2.8 mV | 1/1.41 (halved every second cycle) | 24 | 39 | 0.97 uV | 9.7 mV |
| Tried | 1 mV | 1/1.6 | 17 | 31 | 0.54 uV | 2.7 mV |

A trip point beyond the reach pins the search at its end, which reads a residual well above the 1 mV limit. The noise row ran the whole oc deck; it now runs the noise deck, the same circuit with only the noise estimate, and the oc deck keeps the estimate for its frozen noise. The model's copy of the oc deck saves only the nodes it reads; only the oc and hold decks, whose stress figure reads every node, save every node.

## Comparison

Each run is of the extracted core with mismatch, before (commit 0c7e602) and with the tried search (commit faa5327). The figures are as the runs print them (residual_mv and residual_total_mv); the loop gain and the noise of each sample are the same in both, so the difference is the same for both figures.

| Corner | Sample | residual_mv, old | new | residual_total_mv, old | new | Difference (uV) |
|---|---|---|---|---|---|---|
| tt | 1 | 0.035530 | 0.037454 | 0.398267 | 0.400191 | +1.924 |
| tt | 2 | 0.189642 | 0.189696 | 0.547313 | 0.547367 | +0.054 |
| tt | 3 | 0.176230 | 0.174234 | 0.527900 | 0.525904 | -1.997 |
| tt | 4 | 0.074610 | 0.074367 | 0.431803 | 0.431560 | -0.243 |
| tt | 5 | 0.055629 | 0.057397 | 0.413105 | 0.414873 | +1.768 |
| tt | 6 | 0.118974 | 0.116094 | 0.475615 | 0.472735 | -2.880 |
| tt | 7 | 0.106342 | 0.108858 | 0.462991 | 0.465507 | +2.516 |
| tt | 8 | 0.077071 | 0.076511 | 0.433266 | 0.432706 | -0.560 |
| tt | 9 | 0.119770 | 0.120366 | 0.477527 | 0.478123 | +0.596 |
| tt | 10 | 0.259365 | 0.257392 | 0.616636 | 0.614663 | -1.974 |
| ss_cold | 1 | 0.026935 | 0.032221 | 0.319959 | 0.325246 | +5.286 |
| ss_cold | 2 | 0.170084 | 0.164682 | 0.456834 | 0.451432 | -5.402 |
| ss_cold | 3 | 0.239181 | 0.240791 | 0.522396 | 0.524007 | +1.610 |
| ss_cold | 4 | 0.069093 | 0.062714 | 0.356111 | 0.349732 | -6.379 |
| ss_cold | 5 | 0.049382 | 0.054341 | 0.337678 | 0.342637 | +4.959 |
| ss_cold | 6 | 0.174754 | 0.172657 | 0.462493 | 0.460396 | -2.097 |
| ss_cold | 7 | 0.001006 | 0.004607 | 0.286942 | 0.290544 | +3.602 |
| ss_cold | 8 | 0.074156 | 0.073898 | 0.360668 | 0.360410 | -0.258 |
| ss_cold | 9 | 0.110435 | 0.112382 | 0.397397 | 0.399344 | +1.947 |
| ss_cold | 10 | 0.127269 | 0.129979 | 0.414769 | 0.417479 | +2.711 |
| ff_hot | 1 | 0.152170 | 0.157830 | 0.569563 | 0.575223 | +5.660 |
| ff_hot | 2 | 0.189099 | 0.184280 | 0.600874 | 0.596055 | -4.819 |
| ff_hot | 3 | 0.111317 | 0.105937 | 0.517301 | 0.511921 | -5.379 |
| ff_hot | 4 | 0.010080 | 0.015282 | 0.419744 | 0.424945 | +5.202 |
| ff_hot | 5 | 0.092114 | 0.095301 | 0.503726 | 0.506913 | +3.187 |
| ff_hot | 6 | 0.155722 | 0.156689 | 0.566721 | 0.567688 | +0.966 |
| ff_hot | 7 | 0.221440 | 0.219726 | 0.629298 | 0.627584 | -1.714 |
| ff_hot | 8 | 0.104270 | 0.102468 | 0.515918 | 0.514116 | -1.802 |
| ff_hot | 9 | 0.175762 | 0.174735 | 0.584899 | 0.583872 | -1.027 |
| ff_hot | 10 | 0.454144 | 0.455155 | 0.864558 | 0.865569 | +1.011 |

The oc row's stress figure, the worst of each command's runs, is 1.2549 V at ss_cold with either search, and 1.4763 V at ff_hot against 1.4761 V before.

## Samples over 2 uV

14 of the 30 samples (at tt, samples 6, 7; at ss_cold, samples 1, 2, 4, 5, 6, 7, 10; at ff_hot, samples 1, 2, 3, 4, 5) differ by more than 2 uV, by up to 6.4 uV and in both directions, so the cause is not a bias of either search. Neither is it the search's resolution or a wrong last decision. The comparator's decision within a few uV of its trip point is not a function of the trial input alone: in tt sample 6 it asked for a higher input at -116.07 uV (decision 14) and for a lower one at every input from -116.09 to -116.94 uV later (decisions 17 to 24); in tt sample 7 it asked for a lower input at 108.30 uV (decision 13) and for a higher one from 108.33 to 109.52 uV later. A search ends somewhere in that band, and where depends on its steps. A longer run of the new search (24 decisions, last step 0.02 uV, ngspice runs of the new deck in build/cpu_runs/diag_oc_tt_s6_d24 and diag_oc_tt_s7_d24) moves the new figures by less than 1 uV and not towards the old ones:

| tt sample | residual_mv, old search | new search, 17 decisions | new search, 24 decisions |
|---|---|---|---|
| 6 | 0.118974 | 0.116094 | 0.116938 |
| 7 | 0.106342 | 0.108859 | 0.109500 |

Whether the band comes from the circuit (a memory of earlier decisions) or from the integration (the trip point moved by up to 5 uV between step limits of 0.1 and 0.5 ns; note "Step limit of the oc bench") is not known. The old figures carry the same uncertainty. These samples stay listed as misses against the 2 uV tolerance of this comparison.

## CPU

CPU is the user and system time of each `signoff sim` command (ngspice, the extraction of the netlist and the stress figure's post script) divided by its runs; each command of ten samples also runs the corner without mismatch, so it makes eleven runs.

| Corner | Runs | CPU per run, old | new |
|---|---|---|---|
| ss_cold | 11 | 77.4 s | 67.7 s |
| ff_hot | 11 | 84.7 s | 63.2 s |

The noise row's deck gives noise_mv = 0.238255 mV at tt without mismatch, the same to seven digits as the old oc deck's (runs build/cpu_runs/noise_new_tt and oc_old_tt_nominal), for 17 s of CPU instead of a 76 s run of the whole oc deck.

## Runs

The old runs are of a worktree of commit 0c7e602 after `make all`, the new ones of commit faa5327; the tt samples come from runs of the oc row's own samples at tt, stopped after the first sixteen had finished.

    signoff sim signoff/argot.toml oc --corner tt --out build/cpu_runs/oc_new_tt
    signoff sim signoff/argot.toml oc --corner ss_cold --samples 10 -j 1 --out build/cpu_runs/oc_new_ss_cold_s10
    signoff sim signoff/argot.toml oc --corner ff_hot --samples 10 -j 1 --out build/cpu_runs/oc_new_ff_hot_s10
    signoff sim signoff/argot.toml noise --corner tt --out build/cpu_runs/noise_new_tt

and in the old worktree

    signoff sim signoff/argot.toml oc --corner tt --out build/cpu_runs/oc_old_tt
    signoff sim signoff/argot.toml oc --corner ss_cold --samples 10 -j 2 --out /work/w12_cpu/build/cpu_runs/oc_old_ss_cold_s10
    signoff sim signoff/argot.toml oc --corner ff_hot --samples 10 -j 2 --out /work/w12_cpu/build/cpu_runs/oc_old_ff_hot_s10
    signoff sim signoff/argot.toml oc --corner tt --samples 0 --out /work/w12_cpu/build/cpu_runs/oc_old_tt_nominal

The old worktree's tt logs are kept in build/cpu_runs/oc_old_tt of this one.
