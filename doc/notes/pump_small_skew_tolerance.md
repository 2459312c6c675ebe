# Simulator tolerance on small pump charges

The charge-pump testbench first ran at the project's reltol of 1e-4 and gave 40.8 uV/ps at 5 ps of skew against 28.6 uV/ps at 50 ps at ss_cold, a ratio of 1.42. The body difference after a 5 ps skew is about 150 uV on a 1.1 V node, close to the truncation error allowed at that tolerance.

| reltol | 5 ps slope | 50 ps slope | ratio |
|---|---|---|---|
| 1e-4 | 40.8 uV/ps | 28.64 uV/ps | 1.42 |
| 1e-5 | 32.0 uV/ps | 28.24 uV/ps | 1.13 |
| 1e-6 | 29.2 uV/ps | 28.22 uV/ps | 1.03 |
| 3e-7 | 29.0 uV/ps | 28.24 uV/ps | 1.03 |

The testbench now sets reltol to 3e-7 and vntol to 3e-9. The loop benches (oc, loopgain, hold) still run at 1e-4, where the last cancellation cycles move the bodies by similarly small amounts, and have not been checked at a tighter tolerance.
