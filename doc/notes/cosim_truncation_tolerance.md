# Converter run stops with timestep too small

A d_cosim device makes ngspice drop the truncation tolerance trtol from 7 to 1 for the whole circuit, which slows the adc_dc run about 1.2 times. With `set xtrtol=7` the run at tt stopped with "Timestep too small, cause unrecorded": at 4.97 us with an earlier core and at 5.18 us with the present one, both inside a conversion frame. The two mismatch samples of the same run finished.

The same deck cut at 6 us passed 5.18 us with trtol 1 (8.1 minutes) and with trtol 2 (6.8 minutes). The bench keeps ngspice's own choice of 1, since one pass at 2 shows too little to rely on.

Trtol 7 also cost accuracy. In the second mismatch sample, points 3 and 4 came out 12 LSB high (241 for 229 and 304 for 292), each from a wrong decision at bit 4 with 11 LSB of residue. The same sample cut at 5.4 us with trtol 1 gave 229 for point 3, and its bodies held within 20 uV from the end of the refresh frame to 5.4 us.
