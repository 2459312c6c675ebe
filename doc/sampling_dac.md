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
| boot pass device | PMOS 2 um, well on boot_top | charges the gate line in a fraction of a nanosecond |
| gate discharge | NMOS 1 um cascode with gate at VDD | keeps every device within VDD while the gate line is above VDD |

The reference switches of a group connect only when the other reference switch of the group is off and both sample and sample_late (sample delayed by four inverters) are low. The sample switch starts its pass device from the buffered pull node, so the gate line rises only after the cdac has opened its reference switches.

Estimated wire loads are ideal capacitors in the schematics: 80 fF on the top plate, 50 fF on the gate line, 30 fF on each shared control line, 2 fF plus 0.1 fF per unit on each bottom plate and 10 fF on the boot capacitor's top plate.

## Results at tt

The bench drives vin, the references and VCM through 50 ohm, tracks for two cycles at 12 MHz, applies code 768 and reads the top plate 41.7 ns later. The top plate is loaded with 20 fF and a 4 um PMOS gate. Errors are in units of 0.78125 mV, one LSB step of one side. The settling error is taken against the top plate 400 ns later. The static error is taken against the charge-redistribution value from the capacitor ratio with a 127 fF estimate of the top-plate load, so it holds the gain error of that estimate and the top switch's charge injection, both common to the two sides.

| Supply | vin | Top plate | Settling error | Static error | Gate line above vin | Largest gate to bottom plate |
|---|---|---|---|---|---|---|
| 1.2 V | 0.6 V | 0.496 V | 0.0052 | 0.65 | 1.059 V | 1.23 V |
| 1.2 V | 0.2 V | 0.889 V | 0.0079 | 2.00 | 1.098 V | 1.15 V |
| 1.2 V | 1.0 V | 0.103 V | 0.0049 | 0.63 | 1.021 V | 1.25 V |
| 1.08 V | 0.6 V | 0.496 V | 0.0048 | 0.65 | 0.946 V | 1.09 V |
| 1.08 V | 0.2 V | 0.890 V | 0.0078 | 2.05 | 0.985 V | 1.03 V |
| 1.08 V | 1.0 V | 0.103 V | 0.0037 | 0.63 | 0.907 V | 1.09 V |

With vin at 0.2 V, code 768 takes the top plate to 0.89 V, beyond the -0.1 to 0.7 V that conversion reaches. The static error grows with the top-plate step in every run, about 3.3 units per volt, so it is set by the top-plate load estimate. Each run takes about 2 minutes on one thread. The terminal voltages of the sample switch at its edges are in the note on bootstrap edge stress.

From a charge model of a whole conversion, the references deliver about 5.5 pJ per conversion for both sides with ideal capacitors. The simulated code step drew 9% more than that model, so about 6 uW at 1 MS/s is expected, below the 7 to 12 uW target.
