# Bootstrapped switches past the kit's body limits

The kit's sg13_lv model card sets VGB_MAX and VDB_MAX to 1.6 V, as it does VGS_MAX, VGD_MAX and VDS_MAX. The sample switch boosts its gate line to about vin + VDD while tracking, and that line drives the gates of the cdac's VIN switches and the drain of the sample switch's cascode, whose bodies are on VSS. Gate-body and drain-body voltages thus reach vin + VDD less the boost's charge sharing.

The converter deck at ff_hot, cut to 5.5 us and run with every node saved, was read by argot.stress over all 810 transistors of the macro (schematic sampling switches and cdac, extracted core, commit 7138d96, outside CI). The worst pair is the drain-body of the N side's cascode, 2.10 V, at the first conversion, where VINN is 0.97 V. The modes bench at tt, where the sampling switches stay off, reached 1.41 V. The dac bench had shown the same junction at 2.03 V at tt and 2.12 V at ff_hot with vin at 1.0 V, but its stress figure counts only gate-source, gate-drain and drain-source, so the body pairs were never held to 1.6 V.

## Cause

With inputs up to 1.0 V on a 1.2 V supply, a bootstrapped NMOS whose body is on VSS has its gate about vin + VDD above its body while it conducts, 2.1 V in these runs. Only the three channel pairs stay near VDD. The core's stress rows read every pair, body included, but no row reads the sampling switches or the cdac.

## Fix

Not made. Holding every pair within 1.6 V takes the bootstrapped devices' bodies off VSS: isolated p-wells on the kit's n-buried layer, tied to the input while tracking and to VSS while holding, so the gate line sits about VDD above its bodies. It changes the sample switch, every VIN switch of both cdac arrays and their layout, which is not drawn yet. The item stands on the pending list as sampling_switch_stress.
