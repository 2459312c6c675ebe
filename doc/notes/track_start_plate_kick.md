# Bottom plates overshoot at the start of track

The terminal-pair figure of the dac bench found two faults in the cdac side that were not in the sample switch. The bench judged them against the top of the supply range, 1.32 V; the kit's rating for every terminal pair is 1.6 V. Both are fixed, and the cdac's gate and channel pairs now stay within the supply at tt and ss_cold (dac bench on the schematic at commit 2cd470e). At ff_hot a smaller fault of the fix remains, the header node kicked below ground (1.42 V across MHEAD, inside the 1.6 V rating); the figures are in the sampling and DAC design document, under results at the corners.

| Fault | Worst run | Peak before the fix |
|---|---|---|
| bottom plates pushed beyond vin at the start of track, gate-drain of the VREFN switches | tt and ss_cold, vin 1.0 V | 1.42 V at tt, 1.56 V at ss_cold |
| floating nodes in the NOR4 and NAND4 stacks of the reference drivers | ff_hot, every vin | 1.60 V (MPNORC512), 1.54 V (MNNANDA128) |

## Plates pushed beyond vin

At the start of track every bottom plate moves from its reference to vin, and the top plate was held at VCM only through the 4 um top switch (about 350 ohm plus the 50 ohm source, 2.6 ns with 6.6 pF), which is as slow as the plates themselves. Groups that step by 0.8 V lifted the top plate, and the top plate lifted the plates that were already at vin. With vin at 1.0 V those plates float: their reference switches are open, and their VIN switches conduct only once the gate line is a threshold above vin, that is after the boost. In the dac bench the code before the first track is 255, so groups 512 and 256 and the dummy step up by 0.8 V, the top plate rose to 0.75 V at tt, and the plate of group 128 reached 1.42 V while its VREFN switch had its gate at 0 V. At ss_cold the plate reached 1.56 V, and its VREFP switch's drain was forward biased by 0.48 V against the n-well.

A stiff top plate alone does not cure it. A 12 um top switch, and later a 16 um switch on only at the start of track, kept the plates within the supply, but then the plates of groups 512 and 256 were no longer lifted with the top plate and lagged the boosted gate line: their VIN switches reached 1.41 V and 1.47 V gate to plate at tt. The 16 um switch also moved the top plate by 0.36 LSB in 400 ns through its leakage at ff_hot (0.07 LSB before). A stack of two 24 um devices still gave 0.22 LSB, because the top plate at 0.1 V already gives the single switch a negative gate-source voltage, so the stack gains little. A stack also stores charge on its middle node: with two 12 um devices the top plate drifted by 0.12 LSB in 400 ns at tt with vin 0.2 V (0.008 LSB before), as the middle node followed the top plate's step through the off devices.

Two changes together fix it:

- The sample switch holds the gate line at about VDD for 7 to 11 ns before the boost (MPDELAY2 is now 0.3/2 um, so delay2 charges CDELAY slowly). The VIN switches then bring the low plates to about VDD less a threshold, and the boost only adds the rest, so the VIN switches never see much more than the boost across gate and plate.
- The cdac closes a second top switch, a 6 um NMOS, from the rise of sample until start times out 18 to 25 ns later (MNSLOW, 0.15/4 um, discharging CSLOW, 0.16 pF), and only while track is high. The top plate then stays nearer VCM while the plates step. Its width is the compromise between the kick at ss_cold and the leakage at ff_hot.

While the gate line is held, MINPUT conducts from vin into the grounded boot_bottom, so the input source delivers a current for as long as the gate line is held, where it was about 0.3 ns before. It ends about 100 ns before the top plate opens.

## Stack nodes

In the NOR4 that enabled each VREFP switch and in the NAND4 that enabled each VREFN switch, the inner nodes of the series stacks floated while their devices were off, and the edges of sample, sample_late and ngate coupled them 0.2 to 0.3 V beyond the rails at ff_hot.

The enable, NOR(sample, sample_late), is now computed once for the side. A first version used two-input NAND and NOR gates in each group with the enable next to the output. It still reached 1.40 V at tt with vin 0.6 V: when a bit falls at the end of track while the enable is still low, the device next to the rail turns off while the one next to the output is already off, and its gate edge kicks the small inner node 0.2 V below ground. Either order of the two inputs has such a case, because the bits change at the falling edge of sample, before the enable rises.

So the enable device is shared instead: the 11 pgate drivers pull down through one 8 um footer on enable, and the 11 ngate drivers pull up through one 16 um header on enable_bar. Each group keeps a two-input gate for the cross-coupling (pready = NOR(bar, ngate), nready = NAND(bar, pgate)), with the feedback input, which switches last, next to the output. The footer and header nodes are large, so a bit edge moves them little. At ff_hot the header node is still kicked about 0.1 V below ground when enable_bar rises, which is the largest figure left in the cdac at that corner.
