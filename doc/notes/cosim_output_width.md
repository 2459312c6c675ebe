# d_cosim outputs above bit 31

The first wrapper gave argot_ctrl one 38-bit output vector. In the cosimulation deck dac_p read 32 in reset and 544 in the refresh frame, sample rose only in the second conversion and never fell, and track fell at 3.375 us instead of 1.5 us.

The step function that vlnggen compiles into the library tests each output bit with `1 << i`, a 32-bit shift, so bits 32 to 37 (sample, track, dac_p9 to dac_p6) read bits 0 to 5 instead.

The wrapper now has two output vectors of at most 32 bits. Verilator declares ports by width, so vlnggen takes the 13-bit digital_outputs before the 25-bit analog_outputs; `make cosim` checks that order in the generated outputs.h and fails if it changes.
