# Common droop of the bodies

Every cancellation cycle discharges both bodies by the common part of the two pulses, the storage delay and the edges, about 220 ps of tail current. At tt this is about 11 mV a cycle and 68.8 mV after the six cycles, for a part with no offset. With a 4 sigma offset the lowered body then sits about 130 mV below VDD, close to the 150 mV range.

The droop equals G times the common pulse width, divided by the product of the delay gain and the body coefficient. The first stage's integration capacitor was doubled to 20 fF, which raised the delay gain from 68 to 106 ps/mV and lowered the pump current needed for the same G. The droop is not yet fixed. A shorter storage delay brings back the pump's nonlinearity, so the next step is a larger delay gain or a common-mode restore of both bodies after each cycle.

Through the hold the bodies also fall together. The input pair's source and drain junctions draw about 0.21 nA from each body at ff_hot, which is 26.0 mV in 200 us, against a budget of 20 mV. Before the precharge gate was boosted, the leakage of the precharge switches into the bodies hid part of this (13.9 mV). The hold droop is not fixed either. At tt it is 0.28 mV.

Three changes since have acted on the common drop, each recorded in its own note: the integration capacitor above, the pump's mirror input widened from 13.2 to 21.6 um after the extracted detector's pulses came out three times longer (the note on the extracted pulse width), and the stores enlarged from 4 to 4.8 pF a side (the note on the loop gain at ss_cold). On the extracted core with no mismatch the drop over the refresh frame is still 146, 145 and 163 mV at tt, ss_cold and ff_hot, and 217 mV at ss, 1.32 V, -40 C (clean-clone CI run of commit 35dcf54 and the crossing runs of commit 90d240e). The cause that remains is the length of the detector's pulses, which the drawn reset path sets; it stays on the pending list as body_range.
