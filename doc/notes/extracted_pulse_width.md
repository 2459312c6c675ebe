# Detector pulses three times longer on the extracted core

On the extracted core the detector's up and dn pulses last 1.0 to 1.2 ns in the first cancellation cycle at tt, against 0.32 ns on the schematic. The comparator's outputs carry 34 fF instead of the schematic's 2 fF estimate, and the detector's reset path (a, b, hold, k, s) carries 15 to 31 fF a node, so the outputs fall later and the detector clears later. With the longer pulses the pump's tails reach their full current, so the loop gain rose to 1.40 at tt, and the common charge taken from the bodies each cycle lowered both by 250 mV over the frame.

The pump's mirror input was widened from 13.2 um to 21.6 um, so the tails run at 3.6 times its current instead of 5.8. On the extracted core the loop gain is then 1.08, 1.39 and 1.01 at tt, ss_cold and ff_hot, and the bodies end the frame 176 to 197 mV below VDD. The detector's reset path was not sped up; the common drop stands on the pending list (body_range).
The stores were later enlarged to 4.8 pF a side for the same reason (see the note on the loop gain at ss_cold).
