ARGOT core: offset after six cancellation cycles, loop gain, comparator noise and frozen noise
.include $ROOT/spice/core.spice
.include $ROOT/benches/oc_circuit.inc
.csparam stress=1

.control
* every node, for the stress figure of argot.stress
save all
.endc
.include $ROOT/benches/oc_search.inc
.include $ROOT/benches/oc_noise.inc
.include $ROOT/benches/oc_frozen.inc
.end
