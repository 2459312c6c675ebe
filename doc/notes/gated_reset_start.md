# Gated registers at the start of a cosimulation

With the phase and code clocks stopped in reset, the cosimulation deck read pre at 0 V at 100 ns, in reset, where 1.2 V is its reset value.

Verilator starts every register at 0, and a deck that holds rst_n low from time zero gives no falling edge, so the asynchronous reset acts only when a clock edge runs the flop in reset. A gate that is closed in reset passes no such edge.

Registers behind a gate that is closed in reset now all reset to 0: the refresh flag became convert (1 in a conversion frame), and the frame counter counts down to the next refresh frame. The phase gate passes every edge while the synchronised reset is low, and carries the reset synchroniser, so the phase outputs get their reset edge at the first rising edge, as before.

Building the cosimulation also failed twice: Verilator read a comment that began with its own name as a pragma, and stopped on the code register written from three clocks as one vector (MULTIDRIVEN). The comment was reworded, and each clock has its own variable.
