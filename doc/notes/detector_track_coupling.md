# Coupling of a and b in the detector's gate channel

Both NAND outputs cross the axis in the gate channel, since each side's storage-node stacks take a and b, so a and b cannot share one mirrored track. In the first cut a lay between ina and cal and b between cal and s, and the extraction gave 7.06 fF from b to s against 3.96 fF from a to s. The two now lie next to each other between two cal tracks, each spanning the full length of both; cal is still during cancellation and shields them. The extracted totals are 21.49 fF on a and 21.51 fF on b, and no coupling pair differs from its mirror by more than 0.05 fF.
