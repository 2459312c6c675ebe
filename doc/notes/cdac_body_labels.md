# Floating MOS bodies in the generated cdac

The first netlist written by the cdac generator had the body of every transistor on its own unnamed net (net1, net2, ...), and xschem exited with status 10. The generator placed the body label 40 units right of the symbol's origin, but the kit's sg13_lv_nmos and sg13_lv_pmos symbols have the body pin at 20 units, on the line between drain and source. The label is now placed on the pin, and the netlist is checked for unnamed nets after each change.
