# Hold drift from the bodies' own leakage

With 2 pF stores the offset drifted 0.31 mV over a 200 us hold at ff_hot. The bodies sit about 90 mV apart after cancelling a 15 mV offset, and the input pair's junction leakage into each body, about 220 pA, follows its body's voltage, so the two stores droop by different amounts and split by 2.8 mV.

The stores are now 4 pF each, and every device in the pump's current path doubled with them (reference, mirror, tails, cascodes), so the loop gain is kept. Doubling the steering switches as well added 0.04 mV of drift through their drain junctions on the bodies, so they stay at 2 um. The drift is 0.174 mV and the common droop 14.4 mV at ff_hot on the schematic, with the wells' junction stand-ins in place.
