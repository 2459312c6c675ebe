# Common droop of the bodies during cancellation

Every cancellation cycle discharges both bodies by the common part of the two pulses, the storage delay and the edges, about 220 ps of tail current. At tt this is about 11 mV a cycle and 68 mV after the six cycles, for a part with no offset. With a 4 sigma offset the lowered body then sits about 130 mV below VDD, close to the 150 mV range.

The droop equals G times the common pulse width, divided by the product of the delay gain and the body coefficient. The first stage's integration capacitor was doubled to 20 fF, which raised the delay gain from 68 to 106 ps/mV and lowered the pump current needed for the same G. The droop is not yet fixed. A shorter storage delay brings back the pump's nonlinearity, so the next step is a larger delay gain or a common-mode restore of both bodies after each cycle.
