# Sampling switch and capacitive DAC

Each side samples its input on the bottom plates of a binary-weighted array of 1024 unit cap_cmim (groups of 512 down to 1, plus one dummy unit) while the top plate is held at VCM. The sample switch bootstraps one gate line that drives every VIN switch of its side. During conversion each group is switched to VREFP or VREFN by its bit, through a break-before-make driver. The top plate floats from the falling edge of track, so the charge that it holds fixes the sample. At the start of track a second, wider top switch holds the top plate while the bottom plates step.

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
| top-plate start switch | NMOS 6 um | on for the first 18 to 25 ns of track; keeps the top plate near VCM while the bottom plates step. Wider leaks more in hold, and a stack stores charge on its middle node |
| start delay | NMOS 0.15/4 um discharging cap_cmim 10 x 10 um, about 0.16 pF | sets the length of the start pulse; the large capacitor keeps the long channel from coupling the node above VDD |
| enable footer and header | NMOS 8 um on enable, PMOS 16 um on enable_bar, one each per side | shared by the 11 pgate and the 11 ngate drivers |
| boot capacitor | cap_cmim 20 x 20 um, 0.6 pF | ten times the gate line, so the gate reaches about 0.88 VDD above vin |
| boot pass device | PMOS 4 um, well on boot_top | charges the gate line in a fraction of a nanosecond, and lets it follow boot_top down at the end of track |
| boot_bottom pull-down | NMOS 4 um on bottom_hold | takes the gate line down to about VDD through the boot capacitor before the cascode conducts |
| gate discharge | NMOS 2 um cascode with gate at VDD, over a 2 um stack on sample_bar and hold_late | discharges the gate line from about VDD |
| pass_gate release | PMOS 1 um on pull | overrides MFOLLOW at the end of track |
| release delay | cap_cmim 6 x 6 um, about 60 fF estimated, on delay2, charged by a 0.3/2 um PMOS | keeps boot_bottom grounded 7 to 11 ns after the gate line has risen, so the bottom plates are near VDD less a threshold before the boost |

The reference switches of a group connect only when the other reference switch of the group is off and the side's enable is high. The enable is NOR(sample, sample_late), with sample_late delayed by four inverters, computed once for the side; it falls one gate after sample rises and rises only after the gate line has fallen. The second inverter of the chain drives a 6 x 6 um cap_cmim (about 55 fF), which holds the enable low until the gate discharge has ended at ff_hot (see the note on the gate line's release). Each group has 19 transistors (25 before):

| Stage | Function | Transistors |
|---|---|---|
| bit inverter | bar = NOT bk, also the load of the controller's bit line | 2 |
| pready | NOR(bar, ngate), ngate next to the output | 4 |
| pgate driver | NAND(pready, enable), pull-down through the shared footer | 3 |
| nready | NAND(bar, pgate), pgate next to the output | 4 |
| ngate driver | NOR(nready, enable_bar), pull-up through the shared header | 3 |
| switches | VIN, VREFP, VREFN | 3 |

The shared parts are the enable and its inverter, the delay chain, the footer and header, both top switches and the start pulse logic, 30 transistors, so a side has 239 (286 before). The sample switch starts its pass device from the buffered pull node, so the gate line rises only after the cdac has opened its reference switches.

The start switch closes when sample rises and opens when slow, the output of a long-channel inverter on sample, has fallen through the NAND threshold; it is also gated by track, so the top plate is never tied to VCM while track is low.

In the sample switch, boot_bottom is grounded by bottom_hold = NAND(sample, delay2). At the start of track bottom_hold falls only after pull has risen and delay2 has been charged slowly, so the gate line sits at about VDD while the VIN switches bring the bottom plates most of the way to vin, and the boost adds only the rest. Nothing is kicked below ground. At the end of track bottom_hold rises one gate after sample falls while the pass device is still on, so the boot capacitor carries the gate line down to about VDD. The cascode's source (pull) falls only after hold_late, two inverters after bottom_hold, so the cascode never holds vin + VDD across it. MINPUT draws a current from vin into the grounded boot_bottom while the gate line is held at the start of track, and a short one while boot_bottom falls, 41.7 ns after the top plate has opened. The notes on bootstrap edge stress and on bottom plates at the start of track give the faults that led to this sequence.

Estimated wire loads are ideal capacitors in the schematics: 80 fF on the top plate, 50 fF on the gate line, 30 fF on sample, enable and enable_bar, 2 fF plus 0.1 fF per unit on each bottom plate and 10 fF on the boot capacitor's top plate.

## Results at the corners

The bench drives vin, the references and VCM through 50 ohm, tracks for two cycles at 12 MHz, applies code 768 and reads the top plate 41.7 ns later. Before the first track it holds the complement of the code (255). The top plate is loaded with 20 fF and a 4 um PMOS gate. Errors are in units of 0.78125 mV, one LSB step of one side. The settling error is taken against the top plate 400 ns later, so at ff_hot it also holds the top plate's leakage drift. The static error is taken against the charge-redistribution value from the capacitor ratio with a 127 fF estimate of the top-plate load, so it holds the gain error of that estimate and the top switch's charge injection, both common to the two sides.

The bench also prints max_stress_v, the largest gate-source, gate-drain or drain-source voltage of any device of the sample switch or the cdac side over the whole run, and lists every device's own figure with its body-junction reverse and forward voltages. Gate at first reference is the gate line when the first VREFN switch of the code closes.

Every figure below comes from bench dac on the schematic netlists of sample_switch and cdac, run as `signoff sim signoff/argot.toml dac --corner tt,ss_cold,ff_hot --samples 0 --at vin=0.2,0.6,1.0` at commit 90d240e (tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ff_hot 1.32 V 105 C). The last two columns give the gate line when the first VREFN switch and the MSB VREFP switch of the code close.

| Corner | vin | Top plate | Settling error | Static error | Gate above vin | Gate at VREFN | Gate at VREFP |
|---|---|---|---|---|---|---|---|
| tt | 0.2 V | 0.889 V | 0.078 | 1.29 | 1.103 V | 0.007 V | 0.000 V |
| tt | 0.6 V | 0.496 V | 0.042 | 0.38 | 1.064 V | 0.004 V | 0.000 V |
| tt | 1.0 V | 0.103 V | 0.005 | 0.42 | 1.025 V | 0.001 V | 0.000 V |
| ss_cold | 0.2 V | 0.890 V | 0.072 | 2.52 | 0.993 V | 0.006 V | 0.000 V |
| ss_cold | 0.6 V | 0.496 V | 0.041 | 0.77 | 0.957 V | 0.002 V | 0.000 V |
| ss_cold | 1.0 V | 0.103 V | 0.009 | 0.81 | 0.921 V | 0.000 V | 0.000 V |
| ff_hot | 0.2 V | 0.888 V | 0.087 | 0.15 | 1.206 V | 0.011 V | 0.011 V |
| ff_hot | 0.6 V | 0.495 V | 0.041 | 0.08 | 1.163 V | 0.007 V | 0.012 V |
| ff_hot | 1.0 V | 0.103 V | 0.133 | 0.20 | 1.120 V | 0.002 V | 0.013 V |

The settling errors below 0.1 LSB are within the simulator's tolerance: reltol 1e-4 allows 50 to 90 uV on the top plate, and the same runs without the bench's 1 Tohm shunt gave 0.005 to 0.008 LSB at tt. At ff_hot with vin at 1.0 V the settling error is the top plate's drift through the leakage of the two off top switches over 400 ns.

Terminal-pair stress from the same runs, against the kit's 1.6 V limit for every terminal pair of the lv devices:

| Corner | vin | Sample switch, largest pair | cdac, largest pair | max_stress_v |
|---|---|---|---|---|
| tt | 0.2 V | 1.292 V (MPHOLDLATE) | 1.269 V (MPPGATEB256) | 1.292 V |
| tt | 0.6 V | 1.295 V (MPHOLDLATE) | 1.269 V (MPPGATEB256) | 1.295 V |
| tt | 1.0 V | 1.297 V (MINPUT) | 1.269 V (MPPGATEB256) | 1.297 V |
| ss_cold | 0.2 V | 1.203 V (MPHOLDLATE) | 1.273 V (MPPREADYA512) | 1.273 V |
| ss_cold | 0.6 V | 1.207 V (MPHOLDLATE) | 1.273 V (MPPREADYA512) | 1.273 V |
| ss_cold | 1.0 V | 1.206 V (MPHOLDLATE) | 1.303 V (MVREFN128) | 1.303 V |
| ff_hot | 0.2 V | 1.392 V (MNDELAY2) | 1.416 V (MHEAD) | 1.416 V |
| ff_hot | 0.6 V | 1.393 V (MNDELAY2) | 1.416 V (MHEAD) | 1.416 V |
| ff_hot | 1.0 V | 1.393 V (MPHOLDLATE) | 1.416 V (MHEAD) | 1.416 V |

At ff_hot VDD itself is 1.32 V: the sample switch's inverters overshoot it by up to 73 mV at their edges, and the header node of the ngate drivers is kicked about 0.1 V below ground when enable_bar rises; both stay within the 1.6 V limit. The largest reverse junction voltage is on the gate line's n+ drain (MCASCODE), 2.03 V at tt and 2.12 V at ff_hot with vin at 1.0 V. That is above the kit's 1.6 V VDB_MAX, and the gates of the VIN switches reach the same voltage above their VSS bodies (VGB_MAX 1.6 V); the note on the bootstrapped switches' body stress gives the whole-macro figure, and the item is pending. The largest forward junction voltage is 0.24 V, at tt with vin at 1.0 V, on the boot pass device.

With vin at 0.2 V, code 768 takes the top plate to 0.89 V, beyond the -0.1 to 0.7 V that conversion reaches. The static error grows with the top-plate step in every run, so it is set by the top-plate load estimate, and more so at ss_cold with the cap_cmim worst case. A run at tt took about 2 minutes on one thread, beside other runs on the machine.

From a charge model of a whole conversion, the references deliver about 5.5 pJ per conversion for both sides with ideal capacitors. The simulated code step drew 9% more than that model, so about 6 uW at 1 MS/s is expected, below the 7 to 12 uW target. That figure is from the first sample switch and has not been taken again with the present one.
