# Bootstrapped switches past the kit's body limits

The kit's sg13_lv model card sets VGB_MAX and VDB_MAX to 1.6 V, as it does VGS_MAX, VGD_MAX and VDS_MAX. The sample switch boosts its gate line to about vin + VDD while tracking, and that line drives the gates of the cdac's VIN switches and the drain of the sample switch's cascode, whose bodies are on VSS. Gate-body and drain-body voltages thus reach vin + VDD less the boost's charge sharing.

The converter deck at ff_hot, cut to 5.5 us and run with every node saved, was read by argot.stress over all 810 transistors of the macro (schematic sampling switches and cdac, extracted core, commit 7138d96, outside CI). The worst pair is the drain-body of the N side's cascode, 2.10 V, at the first conversion, where VINN is 0.97 V. The modes bench at tt, where the sampling switches stay off, reached 1.41 V. The dac bench had shown the same junction at 2.03 V at tt and 2.12 V at ff_hot with vin at 1.0 V, but its stress figure counts only gate-source, gate-drain and drain-source, so the body pairs were never held to 1.6 V.

## Cause

With inputs up to 1.0 V on a 1.2 V supply, a bootstrapped NMOS whose body is on VSS has its gate about vin + VDD above its body while it conducts, 2.1 V in these runs. Only the three channel pairs stay near VDD. The core's stress rows read every pair, body included, but no row reads the sampling switches or the cdac.

## Fix

Not made in the schematics yet. Holding every pair within 1.6 V takes the bootstrapped devices' bodies off VSS, into isolated p-wells on the kit's n-buried layer, and the cdac and sample switch are not drawn yet.

One attempt was simulated on a copy of the dac bench's netlist at ff_hot with vin at 1.0 V (commit 7138d96's schematics, edited in the copy, outside CI), with every node read by argot.stress:

| Change in the copy | Reason |
|---|---|
| the cascode's body on pull, its source | its drain is the gate line, and pull is at VDD while the line is boosted |
| the bodies of MINPUT and MFOLLOW on boot_bottom, their source | their gates are the gate line |
| every VIN switch's body on one well net per array | |
| a 0.5 um NMOS from vin to the well, gated by the gate line | the well follows the input while tracking |
| a 0.5 um NMOS from the well to VSS, gated by enable | the well returns to VSS only once the gate line is low |

| Figure | Bodies on VSS | Bodies moved |
|---|---|---|
| largest pair of the sample switch | 2.12 V, MCASCODE drain-body | 1.39 V, MPHOLDLATE drain-source |
| largest pair of the cdac side | 2.12 V, MVIN512 gate-body | 1.42 V, MPNGATE512 source-body |
| gate drive at the end of track | 1.120 V | 1.122 V |
| settling error, static error | 0.133 LSB, 0.202 LSB | 0.133 LSB, 0.203 LSB |

What remains is to put the change into the sample switch's schematic and the cdac's generator, to model the junction of each well to the n-buried layer (on VDD) and the charge the well takes from the input, and to run the converter at every corner. The item stands on the pending list as sampling_switch_stress.
