# done after reset

In the first cosimulation the controller raised done at the start of the refresh frame after reset, with dout = 1, so the deck counted three results for two conversions.

The reset state was the last cycle of frame 199, and refresh was decoded from the frame counter. Frame 199 is a conversion frame, so the first edge after reset closed a conversion that never ran and registered dec into dout.

refresh is now the complement of convert, a register that resets to 0, so the reset state is the idle last cycle of a refresh frame and its end raises nothing. The cosimulation test counts the done pulses and the Icarus testbench checks done in every cycle.
