ARGOT core: comparator noise, the probe runs and .noise of the oc bench alone
.include $ROOT/spice/core.spice
.include $ROOT/benches/oc_circuit.inc
.include $ROOT/benches/oc_noise.inc
.end
