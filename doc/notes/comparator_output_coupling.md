# Coupling of the comparator's mirrored nets

The cancellation loop nulls the delay difference at the comparator's outputs, not the offset, so an imbalance in the coupling between the two halves of the cell after the first stage stays as offset. On the first extraction without mismatch the loop settled at about −22 ps of output delay difference, a residual of 0.1 mV at tt and 0.27 mV at ff_hot, and it came to +0.3 ps once the cell's internal coupling capacitances were removed.

The cause was the gate channel between the nmos and pmos rows. The nets that cross the axis there (q, qb, outp, outn, rp, rn) were stacked rp, rn, outp, outn, q, qb, so outn ran beside q across the whole cell and outp beside rn, while qb ran beside evalb on one side only. The calb trunk ran beside outp on the left with nothing beside outn, and the tail switch's rst stub ran beside rn.

These nets now stack as a mirror image, q, rp, outp, outn, rn, qb, between two vss shields that span the cell. Each twin's track reaches as far as its twin's, with dummy q stubs matching the qb stubs to the output inverter. A dummy calb run on the right matches the calb trunk on the left, and a dummy calb stub beside the rn gate stub of XDP1 matches the calb gate stub beside rp. The tail switch's rst stub now goes up to the pmos channel. XA1 and XB1 run their series stack from q and qb outwards, so each side's rp or rn gate stubs face each other. The cell's size, ports and upper-metal use are unchanged.

| Coupling (fF), net / mirror | Before | After |
|---|---|---|
| outn–q / outp–qb | 6.32 / 0.71 | 0.48 / 0.62 |
| outp–rn / outn–rp | 4.85 / 2.06 | 2.18 / 2.16 |
| outp–rp / outn–rn | 1.49 / 0.65 | 4.07 / 4.19 |
| outp–calb / outn–calb | 1.35 / 0.04 | 1.48 / 1.54 |
| rp–calb / rn–calb | 1.00 / 0.01 | 0.87 / 0.88 |
| xp–calb / xn–calb | 0.59 / 0.00 | 0.57 / 0.54 |
| qb–evalb / q–evalb | 0.90 / 0.03 | 0.04 / 0.04 |
| qb–vss / q–vss | 8.47 / 6.59 | 14.21 / 14.24 |
| rn–late1 / rp–late1 | 0.70 / 0.06 | 0.06 / 0.01 |
| rp–vss / rn–vss | 4.80 / 4.33 | 3.99 / 3.97 |
| q–rn / qb–rp | 2.17 / 2.02 | 2.18 / 2.31 |
| qb–dec / q–dec | 0.36 / 0.00 | 0.37 / 0.00 |

The only pair still apart by more than 0.15 fF is qb to dec, which comes from the output inverter that qb alone drives and does not load the first stage.

On the extracted core at tt with no mismatch the loop now settles at +3.5 ps (a throw-away run of the oc bench's refresh frame on the extraction of this layout).
