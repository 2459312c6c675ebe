# Floating stack nodes in the detector

At ss, 1.32 V, -40 C the inner node of each PMOS stack on the storage node reached 1.70 V and floated at about 1.59 V through the hold, so the inner PMOS had 1.69 V from drain to source against the kit's 1.6 V rating. When both inputs rise together the two gates of the stack turn off at once and couple their remaining swing into the isolated node. The inner nodes of the NMOS stacks did the same in reset: as cal rose they fell to -0.34 V, then held 1.68 V across the inner NMOS once the storage node had risen.

Each inner node now has a minimum switch to the storage node, gated like the rail device of its stack and of the opposite type. It conducts only while the rail device is off, so it never opens a path from a rail, and it holds the inner node at the storage node's voltage instead of letting it float. The worst terminal pair of any detector device is now 1.56 V, at that crossing.
