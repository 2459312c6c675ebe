# Gate line still on when the references closed

In the dac bench (schematics of the sample switch and the cdac) the gate line of the sample switch was still at 0.43 V at ff_hot when the MSB group's VREFP switch closed, and at 0.11 to 0.14 V at tt. The enable of the reference switches waits for sample and sample_late to be low, but sample_late is only four small inverters after sample, while the gate line falls through two inverters and a cascode into the large gate of the sample switch. At ff_hot the delay chain is fast enough that the enable rose before the gate discharge ended.

A longer second inverter in the chain was tried first, in variants of the cdac of an earlier working state, whose commits were lost when its machine was shut down (dac bench on the schematics, ff_hot, no mismatch):

| Second inverter | Gate line at VREFP close | Largest device stress |
|---|---|---|
| 0.13 um (first cut) | 0.426 V | 1.417 V |
| 0.4 um | 0.328 V | 1.416 V |
| 0.7 um | 0.219 V | 1.445 V |
| 1.2 um | 0.097 V | 1.537 V |

The long gate couples its own edge back into the weakly driven delay node, which undershot to -0.22 V at 1.2 um, the same mechanism as the overshoot in the kick delay chain.

The second inverter keeps its minimum length, and its output carries a 6 by 6 um cap_cmim (about 55 fF) to ground. The gate line is at 0.012 V when the VREFP switch closes at ff_hot and the stress stays at 1.416 V; at tt, ss_cold and both crossings it is within 3 mV of ground (dac bench at commit 90d240e, `signoff sim` at the three corners and at the two crossings). A 9 by 9 um cap_cmim reached 0.000 V but adds delay that the conversion does not need. Settling and the static error of the dac bench were unchanged by every variant.
