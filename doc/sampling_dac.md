# Sampling switch and capacitive DAC

Each side samples its input on the bottom plates of a binary-weighted array of 1024 unit cap_cmim (groups of 512 down to 1, plus one dummy unit) while the top plate is held at VCM. The sample switch bootstraps one gate line that drives every VIN switch of its side. During conversion each group is switched to VREFP or VREFN by its bit, through a break-before-make driver. The top plate floats from the falling edge of track, so the charge that it holds fixes the sample.

## Devices

All transistors are sg13_lv with L = 0.13 um. Switch widths in the cdac scale with the group so that every group has the same RC, and are limited to 0.3 um at the bottom.

| Device | Size | Reason |
|---|---|---|
| unit capacitor | cap_cmim 2.0 x 2.0 um, 6.32 fF | kT/C and mismatch below the budget, reference power near its target |
| reference decoupling | 4 x cap_cmim 40 x 40 um on each reference, 9.6 pF | droop recovers through 50 ohm in about 1 ns |
| VIN switch, MSB group | 2 um | 3.2 pF tracks within 125 ns with margin |
| VREFP switch, MSB group | PMOS 6 um | about 450 ohm, 1.5 ns with 3.2 pF |
| VREFN switch, MSB group | NMOS 2.4 um | about 450 ohm, 1.5 ns with 3.2 pF |
| top-plate switch | NMOS 4 um | about 350 ohm, 2.3 ns with 6.6 pF |
| boot capacitor | cap_cmim 20 x 20 um, 0.6 pF | ten times the gate line, so the gate reaches about 0.88 VDD above vin |
| boot pass device | PMOS 4 um, well on boot_top | charges the gate line in a fraction of a nanosecond, and lets it follow boot_top down at the end of track |
| boot_bottom pull-down | NMOS 4 um on bottom_hold | takes the gate line down to about VDD through the boot capacitor before the cascode conducts |
| gate discharge | NMOS 2 um cascode with gate at VDD, over a 2 um stack on sample_bar and hold_late | discharges the gate line from about VDD |
| pass_gate release | PMOS 1 um on pull | overrides MFOLLOW at the end of track |
| release delay | cap_cmim 6 x 6 um, about 60 fF estimated, on delay2 | keeps boot_bottom grounded until the gate line has risen |

The reference switches of a group connect only when the other reference switch of the group is off and both sample and sample_late (sample delayed by four inverters) are low. The sample switch starts its pass device from the buffered pull node, so the gate line rises only after the cdac has opened its reference switches.

In the sample switch, boot_bottom is grounded by bottom_hold = NAND(sample, delay2). At the start of track bottom_hold falls only after pull has risen and two more inverters have switched, so boot_bottom stays at ground until the gate line is up and MINPUT conducts, and nothing is kicked below ground. At the end of track bottom_hold rises one gate after sample falls while the pass device is still on, so the boot capacitor carries the gate line down to about VDD. The cascode's source (pull) falls only after hold_late, two inverters after bottom_hold, so the cascode never holds vin + VDD across it. MINPUT draws a short current from vin while boot_bottom falls, 41.7 ns after the top plate has opened. The note on bootstrap edge stress gives the faults that led to this sequence.

Estimated wire loads are ideal capacitors in the schematics: 80 fF on the top plate, 50 fF on the gate line, 30 fF on each shared control line, 2 fF plus 0.1 fF per unit on each bottom plate and 10 fF on the boot capacitor's top plate.

## Results at the corners

The bench drives vin, the references and VCM through 50 ohm, tracks for two cycles at 12 MHz, applies code 768 and reads the top plate 41.7 ns later. Before the first track it holds the complement of the code (255). The top plate is loaded with 20 fF and a 4 um PMOS gate. Errors are in units of 0.78125 mV, one LSB step of one side. The settling error is taken against the top plate 400 ns later, so at ff_hot it also holds the top plate's leakage drift. The static error is taken against the charge-redistribution value from the capacitor ratio with a 127 fF estimate of the top-plate load, so it holds the gain error of that estimate and the top switch's charge injection, both common to the two sides.

The bench also prints max_stress_v, the largest gate-source, gate-drain or drain-source voltage of any device of the sample switch or the cdac side over the whole run, and lists every device's own figure with its body-junction reverse and forward voltages. Gate at first reference is the gate line when the first VREFN switch of the code closes.

Every figure below comes from bench dac on the schematic netlists of sample_switch and cdac, at the corner of its row (tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ff_hot 1.32 V 105 C).

| Corner | vin | Top plate | Settling error | Static error | Gate above vin | Gate at first reference |
|---|---|---|---|---|---|---|
| tt | 0.2 V | 0.890 V | 0.0079 | 2.00 | 1.103 V | 0.040 V |
| tt | 0.6 V | 0.496 V | 0.0052 | 0.65 | 1.064 V | 0.046 V |
| tt | 1.0 V | 0.103 V | 0.0050 | 0.63 | 1.025 V | 0.053 V |
| ss_cold | 0.2 V | 0.891 V | 0.0063 | 3.17 | 0.993 V | 0.005 V |
| ss_cold | 0.6 V | 0.497 V | 0.0031 | 1.02 | 0.957 V | 0.005 V |
| ss_cold | 1.0 V | 0.103 V | 0.0001 | 1.00 | 0.922 V | 0.006 V |
| ff_hot | 0.2 V | 0.888 V | 0.0101 | 0.62 | 1.206 V | 0.208 V |
| ff_hot | 0.6 V | 0.496 V | 0.0133 | 0.21 | 1.163 V | 0.229 V |
| ff_hot | 1.0 V | 0.103 V | 0.0719 | 0.08 | 1.120 V | 0.251 V |

Terminal-pair stress from the same runs, against the 1.32 V maximum of the lv devices:

| Corner | vin | Sample switch, largest pair | cdac, largest pair | max_stress_v |
|---|---|---|---|---|
| tt | 0.2 V | 1.285 V (MPDELAY2) | 1.273 V (NAND4 stack, MNNANDA8) | 1.285 V |
| tt | 0.6 V | 1.285 V (MPHOLDLATE) | 1.273 V (NAND4 stack, MNNANDA8) | 1.285 V |
| tt | 1.0 V | 1.292 V (MINPUT) | 1.422 V (MVREFN128) | 1.422 V |
| ss_cold | 0.2 V | 1.198 V (MPHOLDLATE) | 1.172 V (MNBIT8) | 1.198 V |
| ss_cold | 0.6 V | 1.202 V (MPHOLDLATE) | 1.214 V (MVREFN128) | 1.214 V |
| ss_cold | 1.0 V | 1.201 V (MPHOLDLATE) | 1.564 V (MVREFN128) | 1.564 V |
| ff_hot | 0.2 V | 1.395 V (MPDELAY2) | 1.595 V (NOR4 stack, MPNORC512) | 1.595 V |
| ff_hot | 0.6 V | 1.390 V (MPDELAY2) | 1.595 V (NOR4 stack, MPNORC512) | 1.595 V |
| ff_hot | 1.0 V | 1.385 V (MPDELAY2) | 1.595 V (NOR4 stack, MPNORC512) | 1.595 V |

The sample switch stays within 1.32 V at tt and ss_cold. At ff_hot VDD itself is 1.32 V, and its inverters overshoot the supply by up to 75 mV at their edges. The cdac exceeds the rating at tt and ss_cold with vin at 1.0 V, where bottom plates are pushed above vin at the start of track, and at ff_hot in the stacks of its reference drivers. Both are open and described in the note on bottom plates at the start of track. The largest reverse junction voltage is on the gate line's n+ drain (MCASCODE), 2.03 V at tt and 2.12 V at ff_hot with vin at 1.0 V. The largest forward junction voltage is 0.48 V, at ss_cold with vin at 1.0 V, on the drains of the VREFP switches of the pushed plates.

With vin at 0.2 V, code 768 takes the top plate to 0.89 V, beyond the -0.1 to 0.7 V that conversion reaches. The static error grows with the top-plate step in every run, so it is set by the top-plate load estimate, and more so at ss_cold with the cap_cmim worst case. At ff_hot the settling error with vin at 1.0 V is the top plate's drift through the leakage of the off switches over 400 ns. A run takes about 2.2 minutes on one thread at tt and ff_hot and about 2.7 minutes at ss_cold.

From a charge model of a whole conversion, the references deliver about 5.5 pJ per conversion for both sides with ideal capacitors. The simulated code step drew 9% more than that model, so about 6 uW at 1 MS/s is expected, below the 7 to 12 uW target. That figure is from the first sample switch and has not been taken again with the present one.
