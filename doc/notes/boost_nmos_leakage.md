# Precharge boost drained by NMOS off-current

The first boost circuit for the precharge gate held the boosted node with NMOS devices at zero gate-source voltage: a source follower from VDD that lifts the node before the kick, and a cascoded pull-down for precharge. At ff_hot the node fell from 1.35 V to 1.16 V within 1 us, below VDD, so the precharge switches conducted and both bodies returned to VDD during the hold (drift 4.7 mV).

An sg13_lv_nmos of 0.3/1 um leaks about 7 nA at ff_hot with zero gate voltage and 0.3 V across it, and 5 nA even at L = 4 um. A PMOS of the same size leaks about 0.2 nA. No NMOS at zero gate voltage can hold a node of a few tens of fF for 200 us at this corner.

Every NMOS on the boosted node now has its gate at VCM while the node is lifted, 1 V below its lower terminal: the lift device's gate is switched to VCM after the kick, and the cascode's gate goes to VCM while a PMOS holds its source at VDD. What remains is junction leakage of a few pA, which the 40 fF of CB and CL turn into a fall of about 40 mV over 200 us at ff_hot. The node starts 0.27 V above VDD there and ends about 0.22 V above it.
