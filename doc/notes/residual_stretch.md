# Residual offset stretch out of reach

The specification's stretch goal holds the residual offset, with 3 sigma of the frozen noise, to 0.3 mV. The clean-clone CI run of commit 35dcf54 gave 0.68, 0.64 and 0.89 mV worst of 30 extracted-core samples at tt, ss_cold and ff_hot.

Both parts of the figure miss it on their own. At ff_hot the static residual is 0.49 mV worst of 30 samples, and the frozen-noise sigma 0.14 mV, so 3 sigma is 0.42 mV. For 0.3 mV the static worst would have to fall below about 0.1 mV, a fifth of what it is, while the frozen noise also halves. Static residual sigma scales as one over the square root of the dominant devices' gate area, so a fifth takes about 25 times the detector's input area again, whose gate capacitance slows the second-stage edges that the detector reads and lowers the loop gain, already 0.83 at ff_hot. Frozen noise falls as the square root of the last cycles' pump share, and the comparator's own noise (0.29 mV at ff_hot) sets it; halving it takes four times the first stage's capacitance, and with it its power and the pump current.

Three recorded attempts lowered the figure, none to the goal:

| Attempt | Before | After | Record |
|---|---|---|---|
| pump stepped to 1/2, 1/3 and 1/4 in the last three cancellation cycles | frozen-noise sigma 0.25 to 0.27 mV | 0.10 to 0.14 mV | design review, row 14 |
| detector input devices 11 times the gate area, latch devices four times | static residual 0.708 mV worst at ff_hot (seed 11, schematic) | 0.47 mV worst, 0.24 mV rms (schematic) | design review, row 13; the note on the latch's share |
| the comparator's mirrored nets routed to couple alike on the extracted core | settling at 19 to 58 ps of delay difference | +3.3, +4.1 and +2.2 ps with no mismatch at tt, ss_cold and ff_hot | the note on output coupling |

The row stays on the pending list, printed as unmet with its figure, 0.89 mV, the worst sample at ff_hot.
