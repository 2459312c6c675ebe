# Converter operating point by the transient fallback

In the clean-clone CI runs of commits 0140e38 (lost when its machine was shut down) and 35dcf54, the converter bench's mismatch sample 1 at tt found its operating point only by ngspice's transient op, after dynamic gmin, true gmin and source stepping had failed; the nominal run and sample 2 converged by dynamic gmin stepping.

An operating point of the same deck (its control block replaced by `op`) reproduced the fallback for sample 1. Against sample 2's operating point every node is within 39 mV except the comparator's output latch: q, qb, the gates they drive and the controller's dec input sit at the opposite rails. The latch is bistable at DC, and with sample 1's mismatch the stepping methods did not settle into either state. No node floats: both states are at the rails, and the reset and the refresh frame at the start of the run set the latch before the first decision is registered.

The modes bench simulates the same macro with the same seed. In the clean-clone CI run of commit 7138d96 its sample 1 needed the same fallback and its sample 2 converged by dynamic gmin stepping, as did the converter bench's. Its record starts with both bodies at VDD and RST_N low, and RAW_VALID first rises at 1.38 us, after the reset and the first refresh frame, so no decision is read from the operating point's latch state.
