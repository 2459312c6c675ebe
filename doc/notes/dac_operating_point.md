# dac bench operating point at ss_cold

With the present cdac, the dac bench at ss_cold with vin at 0.2 V failed its operating point: gmin stepping and source stepping both failed, and the initial timepoint reported trouble with node vin. The other eight corner and vin runs converged. The node that blocks convergence was not found; vin itself is driven through 50 ohm.

The bench now sets `.options rshunt=1e12`, as adc_dc does; 1 Tohm draws at most 1.3 pA from any node. With it the run converges, and the other runs' figures move only within the simulator's tolerance (settling errors of 0.04 to 0.08 LSB against 50 to 90 uV of reltol on the top plate).
