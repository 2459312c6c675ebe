# Sampling and reference switches overlapped

The first cdac had break-before-make only between each group's VREFP and VREFN switches. At the end of tracking the reference switches turned on 0.16 ns after sample fell, while the gate line was still above 1.3 V, so each group's VIN and VREFP switches conducted together for about 0.4 ns (tt, 1.2 V). At the start of tracking the gate line reached 0.5 V about 0.15 ns before the VREFN switch of the MSB group was off.

The cause is that the gate line falls two inverters and a cascode after sample, and rises as soon as the sample switch's pull node is high, while the cdac enabled and disabled its reference switches two to three gates after sample.

The charge on the floating top plate is not changed by either overlap, but the input source and the references are shorted for a moment, and the specification of the cdac requires every reference switch to be open while sample is high.

The cdac now enables its reference switches only after sample and a copy of it delayed by four inverters (sample_late) are both low, through a NOR4 and a NAND4 in each group. Its sample inverter was made twice as strong, so the reference switches open sooner after sample rises. In the sample switch the start device is driven from the buffered pull node instead of sample, and the pull-up of that node is 0.5 um, so the gate line rises later.
