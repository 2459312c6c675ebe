# Charge pump gain near zero delay

With separate tails the pump's charge difference per picosecond of skew was 82 uV at 5 ps but 35 uV at 500 ps, so the loop gain near convergence was more than twice the gain measured with a 10 mV input. The 10 mV loop gain could not be set near 0.9 without making the loop unstable close to zero.

The steering node between the tail, the switch and the dump moved by about 0.3 V at each switching, because the dump's inverter left a gap with both devices off. The large tail drain charged and discharged through the body side, and for short pulses this charge depended on the pulse width.

A cascode biased at the replica's tail node now separates the tail drain from the steering node, and the storage node's edge is sharpened. The slope is now 32 uV/ps at 5 ps and 28.5 uV/ps at 500 ps.
