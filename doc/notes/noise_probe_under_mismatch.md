# Gains that a sample's own offset swamped

Two measurements of the core broke under mismatch. The noise bench took the first stage's gain from a 1 mV probe, which a sample's raw offset of a few mV swamps, so the gain read 1.7 to 12.9 in mismatch samples against 5.5 to 8.7 without mismatch. The oc bench took the loop gain as 1 - dt2/dt1, which assumes that the loop settles at zero delay, and read 0.105, 2.15 and -0.22 on ff_hot samples whose gain was 0.71 to 0.75, because the loop settles at 19 to 58 ps there.

Both now take the difference of two runs of opposite sign, so the sample's own offset cancels. The loop gain is 1 minus the ratio of the second to the first delay difference between runs with plus and minus 10 mV injected, and the first stage's gain is the difference of its output spread at the trip time between probes of plus and minus 20 mV, divided by 40 mV. Without mismatch at tt the loop gain reads 0.870, as the loopgain bench gives, and the first-stage gain 6.6 (oc bench, signoff sim at tt, schematic).
