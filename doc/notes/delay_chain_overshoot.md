# Overshoot in the kick delay chain

The first kick delay was four inverters of 0.15/2 um with nothing but the next gate as load. With a 0.1 ns edge on pre, their outputs were kicked about 0.55 V past the rails through the large gate-drain capacitance of the long devices, and gate-drain pairs reached 1.87 V at ff_hot.

The delay is now one weak inverter (0.15/1 um) into a 5 by 5 um cap_cmim, followed by a small inverter. The load divides the coupled charge, and the second inverter sees a slow edge. The largest pair in the chain is now 1.37 V at ff_hot, across the second inverter when the kick falls.
