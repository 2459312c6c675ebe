# Input order in the detector's storage node

The storage node was first a single stack, with A on the outer PMOS and inner NMOS and B the other way round. With equal input edges the pump still put 0.5 mV more on BP than on BN in one cycle, about 14 ps of delay at the loop's gain, and the nominal loop settled at -12 ps instead of zero.

The internal node of the stack shares charge with the storage node when the inner device turns on first, so the node droops for one input order and not for the other. The storage node now has two mirrored stacks in parallel for each polarity. At zero skew the difference is now zero, and the transfer is symmetric in sign.
