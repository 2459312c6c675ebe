# Detector input thresholds against slow edges

Under mismatch the cancellation loop settled at 19 to 58 ps of delay difference instead of zero, and the residual offset's sigma was 0.33 to 0.36 mV at every corner. In cancellation the second-stage outputs fall at only 0.6 to 0.8 V/ns, so the threshold mismatch of the detector's minimum input NANDs became tens of picoseconds that the loop cancels as if they were offset. Driven alone by equal ramps at tt, the detector's pulse-width difference had a sigma of 27 ps, or 18 mV when read back through the input slope. The NMOS input device gave more of it than the PMOS.

Both input devices of each NAND are now 1.6 um by 0.39 um, 11 times the first cut's input gate area. The same ramp bench gives 3.8 mV. The larger gate slows the comparator's outputs, but that load is the same on both sides and does not add offset. The cal devices in the NAND's pull-down were made weak, so the extra drive does not kick the storage node as cal rises.

At ff_hot over samples 1 to 12 the core's static residual now has a sigma of 0.21 mV and a worst of 0.36 mV, against 0.708 mV on sample 11 before. The detector was not run alone in the core under mismatch.
