# Stack nodes past the rails at the cold high-voltage crossing

At ss, 1.32 V, -40 C three inner nodes of the comparator's stacked gates are left floating when both devices beside them turn off, and the channel charge of those devices carries them past a rail. The pairs reach 1.60 to 1.64 V, above the kit's 1.6 V, for well under a nanosecond; at tt, ss_cold and ff_hot they stay at or below 1.54 V. They were there before the done chain was mended (1.63, 1.61 and 1.61 V).

| Device | Pair | Peak | Node and event |
|---|---|---|---|
| XSA2 | drain-source | 1.64 V | sa rises above VDD when eval falls in a cal cycle, where run is high and XSA2 is off; stop is low |
| XDP3 | drain-source | 1.61 V | dp2 rises above VDD when rp and rn both rise in a cal evaluation; doneb is then pulled low as cal falls with the outputs still low |
| XDN1 | drain-source | 1.60 V | dn2 falls below ground when rp and rn fall at the reset of a cal evaluation, while calb holds XDN1 off and doneb high |

Not mended in the circuit. The likely fixes are to put the run device of the stop latch on the VDD side, so that sa sits near a threshold above stop in cal cycles, to stop doneb from falling as cal falls, and to put the cal device of the doneb stack next to ground, so that dn2 is charged from doneb in cal. Each new order floats a node in some other event, so each needs the stress check at the four supply and temperature cases.

On the extracted core the same crossing stays within the rating: the worst terminal pair of any core transistor is 1.51 V in the refresh frame and through the hold (crossing runs of commit 90d240e with `signoff sim benches/crossings.toml`, the commands of `make crossings`), since the drawn nets' capacitance slows these nodes. The schematic's 1.64 V stands as the reason that every core bench prints its stress figure.
