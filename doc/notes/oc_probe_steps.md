# Longer steps in the oc deck's loop-gain and probe runs

The oc deck runs, after its trip search, two loop-gain runs of seven cycles and two one-cycle probe runs that give the integration window and the first stage's gain for the noise estimate. The probe runs gave no maximum step, so ngspice held them to their 0.05 ns print step: 4517 and 4567 iterations, against 33736 for the whole trip search (tt, mismatch sample 1, commit 0c7e602). The loop-gain runs were held to 0.5 ns.

The probe runs now take steps of up to 0.5 ns and the loop-gain runs up to 2 ns; the trip search keeps 0.5 ns, since its trip point moves by a few uV with the step. On the same sample the probe runs took 1335 and 1450 iterations and the loop-gain runs 3417 and 3535 instead of 5055 and 5161.

## Comparison

Commit 0c7e602's oc deck against the same deck with only these two changes, extracted core, `signoff sim signoff/argot.toml oc --corner CORNER --samples 10 -j 3`, no mismatch and samples 1 to 10 at each corner. The tolerance is 2 uV on the residual and its total and 1% on the noise. The loop gain of the oc deck feeds only the frozen noise; the loop_gain row reads the loopgain bench, which is unchanged.

| Corner | Residual | Residual plus 3 sigma, worst change | Noise, worst change | Loop gain, worst change | CPU a run, before and after |
|---|---|---|---|---|---|
| tt | identical | 0.29 uV | 0.006% | 0.31% | 63 s after |
| ss_cold | identical | 0.96 uV | 0.002% | 1.2% | 77 s and 65 s |
| ff_hot | identical | 0.39 uV | 0.031% | 0.28% | 84 s and 65 s |

CPU a run is the user time of the whole `signoff sim` command over its eleven runs, signoff's stress post included, with three runs in parallel on a shared machine. The before figure at tt was not timed.
