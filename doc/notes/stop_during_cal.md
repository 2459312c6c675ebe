# First-stage stop during cancellation

The first version of the first-stage stop also acted during cal, once both second-stage outputs had fallen. The pulses were unaffected, since the outputs reset 1.2 to 1.5 ns after both pulses had ended at every corner. But the detector then re-armed its storage node within the same evaluation, so when cal fell at the end of the sixth cycle both AND gates opened while the pump's mirror was still on. The resulting common pulse took both bodies down by another 12 mV at tt (80.6 mV of drop after the frame instead of 68.4 mV).

The stop now acts only with the latch closed (cal low). During cal the outputs stay low until eval falls, as before, and the detector's storage node stays low across the fall of cal.
