# Step limit of the oc bench

The oc bench ran its six-cycle frame and its two gain runs with ngspice's default step limit, the 0.1 ns print step, so a run of the extracted core took 213 s at tt and about 3.5 minutes a sample at ff_hot. Its 96 runs were most of the 71 minutes of CI.

Between edges nothing in the core moves faster than the leakage into the bodies, and through each edge the truncation error sets the step. The three transients now allow steps of up to 0.5 ns. The same design (extracted core, an earlier working state whose commit was lost when its machine was shut down) gave:

| Run | trip, 0.1 ns | trip, 0.5 ns | residual_total_mv, 0.1 ns | residual_total_mv, 0.5 ns | gain, 0.1 ns | gain, 0.5 ns |
|---|---|---|---|---|---|---|
| tt | -18.6 uV | -16.5 uV | 0.390 | 0.388 | 1.164 | 1.168 |
| ff_hot | -32.4 uV | -37.3 uV | 0.461 | 0.466 | 0.996 | 0.995 |
| ff_hot sample 1 | -1.4 uV | 0.7 uV | 0.437 | 0.437 | 1.035 | 1.034 |
| ff_hot sample 2 | -297.2 uV | -294.4 uV | 0.729 | 0.727 | 1.001 | 1.001 |

The trip point moves by at most 5 uV and the stress figure by at most 2 mV; the tt run took 103 s instead of 213 s, and the three ff_hot runs 295 s instead of 632 s. The probe runs of the noise estimate keep their 0.05 ns step.
