# Bottom plates overshoot at the start of track

The terminal-pair check of the dac bench finds two faults in the cdac side that are not in the sample switch. None is fixed yet.

| Fault | Worst run | Peak |
|---|---|---|
| bottom plates pushed beyond vin at the start of track, gate-drain of the VREFN switches | tt and ss_cold, vin 1.0 V | 1.42 V at tt, 1.56 V at ss_cold |
| floating nodes in the NOR4 and NAND4 stacks of the reference drivers | ff_hot, every vin | 1.60 V (MPNORC512), 1.54 V (MNNANDA128) |

## Plates pushed beyond vin

At the start of track every bottom plate moves from its reference to vin, and the top plate is held at VCM only through the 4 um top switch (about 350 ohm plus the 50 ohm source, 2.6 ns with 6.6 pF), which is as slow as the plates themselves. Groups that step by 0.8 V lift the top plate, and the top plate lifts the plates that are already near vin. In the dac bench the code before the first track is 255, so at vin 1.0 V groups 512 and 256 and the dummy step up by 0.8 V, the top plate rises to 0.75 V at tt, and the plate of group 128 reaches 1.42 V while its VREFN switch has its gate at 0 V. At ss_cold the top switch is weaker, the plate reaches 1.56 V, and its VREFP switch's drain is forward biased by 0.48 V against the n-well at 1.08 V.

A 12 um top switch was tried. It kept the plate of group 128 within 1.32 V at tt, but the plates then lagged the gate line more, raising the VIN switches' gate-to-plate voltage to 1.41 V (1.26 V with 4 um), and its leakage at ff_hot moved the top plate by 0.23 LSB in 400 ns (0.07 LSB with 4 um). It was put back to 4 um.

The remedy still to be built is to slow the step of the plates against the top plate, for example by holding the gate line at about VDD (boot_bottom grounded) for a few nanoseconds before the boost, or by a top switch that is wide only at the start of track.

## Stack nodes at ff_hot

In the NOR4 that enables each VREFP switch and in the NAND4 that enables each VREFN switch, the inner nodes of the series stacks float while their devices are off, and the edges of sample, sample_late and ngate couple them 0.2 to 0.3 V beyond the rails at ff_hot. The remedy is to order each stack so that the input that switches last sits next to the output, as was done for the two stacks of the sample switch.
