# cdac weights read low at ff_hot

The first cdac weights deck held code 512 on the P side and stepped each group to its other reference, so the P MSB stepped down and took its top plate to -0.09 V. At ff_hot the top switches' drain junctions conduct there: the P top plate lost 2 mV of charge in the 40 ns of the MSB slot, and the model read the MSBs 0.50 to 0.69 LSB light and an input offset of 0.8 to 1.0 mV from the hold, which cost it 2 to 3 dB of SNDR (56.6 to 57.8 dB over four samples). The converter itself reaches that top-plate voltage only near full scale.

The deck now holds code 511 on both sides, so each MSB steps up and every other group steps down, and the top plates stay within 0.1 to 0.7 V. Each step is also read less half of the top plate's drift over its slot, the junction leakage of the 40 ns before the step is read (about 22 mV/ms at ff_hot, equal on the two sides). The same sample then reads the MSBs within 0.01 LSB and 59.2 dB.
