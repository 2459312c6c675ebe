# Pump mirror settling in the first cycle

After the tail devices were made long (L = 4 um) for matching, the loop gain at 10 mV fell from 0.73 to 0.21. The mirror gates, about 1 pF, were charged by one replica branch of about 5 uA and were still rising at the first evaluation, 41 ns after cal.

The replica is now eight copies of the first-stage branch, with a mirror input of eight units, so the gates settle within the first cycle. The pump current still flows only while cal is high.

An earlier mirror with L = 1 um ran in weak inversion, where a tail mismatch of a few per cent moves the loop's settling point by several picoseconds.
