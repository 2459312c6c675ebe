# Bootstrap edges exceed the lv rating

At tt and 1.2 V, three terminal pairs of the sample switch reach 1.36 to 1.39 V for about 0.1 ns at the edges of sample, above the 1.32 V maximum of the lv devices. The peaks were read from a transient with vin at 0.6 V.

| Device | Pair | Peak | When | Cause |
|---|---|---|---|---|
| MRELEASE | gate to drain | 1.37 V | sample rising | boot_bottom floats once MDISCHARGE is off, and is kicked to -0.17 V when the pass device shares the boot charge with the gate line, taking pass_gate with it |
| MSTART | drain to source | 1.36 V | sample rising | pass_gate is coupled to 1.39 V, above VDD, before MSTART pulls it down |
| MCASCODE | drain to source | 1.36 V | sample falling | pull falls before the gate line has begun to fall |

The fix is not made yet. Candidates are to hold boot_bottom at ground until MINPUT conducts, to clamp pass_gate to VDD, and to slow the fall of pull. At 1.32 V supply the peaks will be higher, and that case has not been run.
