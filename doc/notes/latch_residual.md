# Latch share of the static residual

The latch devices are outside the cancellation loop in conversion, and in cal the latch nmos conducts beside the cal switch, so their threshold mismatch stays in the converted offset. With the latch nmos at 1/0.3 um (7.1 mV threshold sigma from the kit's mismatch model) the latch alone gave about 0.14 mV of residual sigma, the largest share after the phase detector.

Each latch device was given a 10 mV gate offset in turn, and the trip point after the oc bench's six cancellation cycles was read at tt on the schematic. The share of a pair is the trip shift per volt times the device's threshold sigma, times the square root of two.

| Device | Size before | Trip shift before | Pair share before | Size after | Trip shift after | Pair share after |
|---|---|---|---|---|---|---|
| NL1, NL2 | 1/0.3 um | -94 uV | 94 uV | 2/0.6 um | -88 uV | 44 uV |
| PL1, PL2 | 0.6/0.3 um | 35 uV | 26 uV | 1.2/0.6 um | 44 uV | 16 uV |
| NB1, NB2 | 1/0.13 um | 18 uV | 28 uV | 2/0.13 um | -4 uV | 4 uV |
| PS1, PS2 | 0.5/0.13 um | 0 uV | 0 uV | unchanged | not run | 0 uV |

The threshold shares add to 102 uV before and 47 uV after, so the latch's share of the residual falls to about 0.065 mV. The latch nmos and pmos keep their width-to-length ratios. The wider cal switch leaves the latch nmos less of the cal current, which is why its own share nearly vanished.

The larger latch loads the second-stage outputs, and the comparator's delay difference per millivolt in cal fell, so the loop gain fell from 0.87 to 0.72 at tt and from 0.73 to 0.58 at ff_hot (1.08 to 1.05 at ss_cold). The loop-gain row is still met, but ff_hot is further below the plan's 0.75. The cal switch is not the cause: with it at 1 um the gains were 0.72 and 0.59.
