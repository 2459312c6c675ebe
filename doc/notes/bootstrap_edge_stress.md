# Bootstrap edges overshot the supply

In the first sample switch, three terminal pairs reached 1.36 to 1.39 V for about 0.1 ns at the edges of sample (tt, 1.2 V, vin 0.6 V). The kit rates every terminal pair of an sg13_lv device to 1.6 V (VGS_MAX to VSB_MAX of its model card), so these edges were within the rating; they were mended because they came from floating nodes and grow with the supply, and this note judged them against the top of the supply range, 1.32 V.

| Device | Pair | Peak | When |
|---|---|---|---|
| MRELEASE | gate to drain | 1.37 V | sample rising |
| MSTART | drain to source | 1.36 V | sample rising |
| MCASCODE | drain to source | 1.36 V | sample falling |

## Cause

At the start of track boot_bottom floated as soon as sample_bar fell. When the pass device then shared the boot charge with the gate line, boot_bottom was kicked to -0.17 V, and pass_gate followed it through MSTART. Before that, pass_gate had floated between the turn-off of MRELEASE (gated by sample) and the turn-on of MSTART, and the edge of sample coupled it to 1.39 V.

At the end of track the cascode has its gate at VDD, so it conducts only once its source is a threshold below VDD. While it discharges a gate line at vin + VDD, it therefore holds at least vin + Vt across drain and source, about 1.4 V at vin = 1.0 V. Slowing the fall of pull alone cannot remove this.

## Fix

- MRELEASE is gated by pull, so MRELEASE and MSTART form an inverter and pass_gate never floats.
- boot_bottom is grounded by MDISCHARGE through bottom_hold = NAND(sample, delay2). At the start of track bottom_hold falls only after pull and two more inverters (delay2 is loaded by a 60 fF cap_cmim), so boot_bottom stays grounded until the gate line has risen and MINPUT conducts.
- At the end of track bottom_hold rises one gate after sample falls. The pass device is still on, so the boot capacitor takes the gate line down with boot_bottom to about VDD. pull falls only when hold_late, two inverters after bottom_hold, has risen, and the cascode (2 um) then discharges the gate line from about VDD. The pass device was widened to 4 um so that the gate line follows boot_top while boot_bottom falls.
- While boot_bottom falls, MINPUT draws a short current from vin. This happens 41.7 ns after the top plate has opened, so the sample is not changed.

When the first VREFN switch of the cdac closes, the gate line is now at 0.05 V or less at tt and 0.25 V or less at ff_hot (gate_at_vrefn in the dac bench), against 0.27 to 0.35 V at tt before, so the break-before-make of the cdac holds with more margin.

## Results

The dac bench prints max_stress_v, the largest gate-source, gate-drain or drain-source voltage of every device of the sample switch and of the cdac side over the whole run, and lists each device. The three devices of the fault now reach the following (dac bench on the schematic, `signoff sim signoff/argot.toml dac` at commit 6911e60).

| Corner | vin | MRELEASE | MSTART | MCASCODE |
|---|---|---|---|---|
| tt, 1.2 V | 0.6 V | 1.21 V | 1.21 V | 1.21 V |
| tt, 1.2 V | 1.0 V | 1.21 V | 1.21 V | 1.21 V |
| ss_cold, 1.08 V | 1.0 V | 1.09 V | 1.11 V | 1.09 V |
| ff_hot, 1.32 V | 1.0 V | 1.33 V | 1.33 V | 1.33 V |

The figures for the sample switch alone and for the cdac are in the design document, under results at the corners. The sample switch stays within the supply at tt and ss_cold. At ff_hot, where VDD itself is 1.32 V, its inverters overshoot the supply by up to 75 mV at their edges, far inside the kit's 1.6 V. The bootstrapped gate line against the VSS bodies of the VIN switches and the sample switch's cascode is a separate case over 1.6 V, in the note on the bootstrapped switches' body stress: this bench's figure counted only the gate and channel pairs. The cdac's own faults are described in the note on bottom plates at the start of track.
