ARGOT core: offset, loop gain and comparator noise of the oc bench, for the model's block decks
.include $ROOT/spice/core.spice
.include $ROOT/benches/oc_circuit.inc
.csparam stress=0

.control
* only the nodes that the search and loop gain read
save v(xcore.outp) v(xcore.outn) v(trial) v(bp) v(bn)
.endc
.include $ROOT/benches/oc_search.inc
.control
* .noise runs only with the default saves
delete all
.endc
.include $ROOT/benches/oc_noise.inc
.include $ROOT/benches/oc_frozen.inc
.end
