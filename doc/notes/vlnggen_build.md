# Building the cosimulation library

vlnggen named the library ".so" in a folder "_obj_dir", and it exits 0 when Verilator fails.

It takes the library's name from the first argument that ends in .v, and a .sv source has none. It also passes its own arguments to ngspice unless they follow "--".

`make cosim` links build/cosim/argot_ctrl_cosim.v to the .sv wrapper, passes `-- -sv --top-module argot_ctrl_cosim` to Verilator, removes the old library before the build, and fails when the new one is missing.
