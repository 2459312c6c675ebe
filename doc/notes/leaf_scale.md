# Leaf cells read back at the wrong scale

The leaves' scripts write their generated cells into one folder, named by a hash of their parameters. Rebuilding one leaf rewrote cells that another leaf shares, at another Magic scale, and the core, which loaded the leaves as .mag files, came out with the comparator's devices 10 nm short and narrow, so LVS failed on sizes. The core now reads each leaf from its own GDS, where sizes are absolute.
