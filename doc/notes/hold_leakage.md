# Hold drift at the fast corner

The hold testbench cancels a 15 mV injected offset, which leaves the bodies about 92 mV apart, and measures the trip point before and after 200 us. At tt the drift is 0.012 mV. At ff_hot (1.32 V, 105 C) it is 0.74 mV with the comparator stopped in reset and 2.67 mV with it stopped after evaluation, against 0.4 mV.

A DC operating point at ff_hot with the bodies held 150 mV apart shows where the difference comes from:

| State | Leakage difference into the bodies | Without the precharge switches |
|---|---|---|
| reset | 192 pA | 40 pA |
| evaluated | 327 pA | 176 pA |

The precharge switches, two PMOS of 0.3/0.5 um in series for each body, carry about 150 pA of the difference, because only the lowered body has a voltage across its switch. In the evaluated state the input pair's sources sit near VDD, so the source junction of the device on the lowered body is forward biased and adds about 140 pA. The budget is 40 pA.

Longer precharge devices do not help on their own, since their conductance falls with their leakage and the bodies must still be restored within the five precharge cycles. The remaining options are an off gate driven above VDD, which needs a boosted node that holds for 200 us with the comparator stopped, and a lower source voltage for the stopped comparator, for example by cutting the tail once the latch has decided.
