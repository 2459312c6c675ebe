# Controller power over budget

OpenSTA gave the first-cut controller 42.1 uW at 12 MHz on a record of 300 cycles converting with dec alternating (typical corner), against its 20 uW budget in the architecture.

The 52 flip-flops were clocked every cycle, and the clock pins of sg13g2_dfrbpq_1 dominated: the same controller held in reset still drew 34 uW, about 0.65 uW a flop. dac_n (10 flops) repeated the code register, and dout, the frame counter and the refresh flag (19 flops) changed once a frame.

dac_n is now NOT code AND convert, and dac_p is code AND convert. The naive form glitches where a conversion ends into a refresh frame, since code is cleared at the edge where the refresh flag rises, and the reference switches stay closed through a refresh frame (sample is low), so that glitch would reach the bottom plates. code is therefore held at that edge and cleared inside the refresh frame. A checker on the RTL counts edges that change both, and found one with the naive form while the port testbench passed.

The kit's sg13g2_lgcp_1 gates the clocks of all but the four count flops and track_fall: the frame registers and dout get the edge into cycle 0, the six phase outputs the edges at which they change, and the code register three clocks, one for each group of bits and its trial cycles. The count runs in Gray code. The controller now has 42 flops, 37 of them behind five gates, and draws 17.1 uW on the same record (15.5 uW on the cosimulation deck's record, 10.2 uW held in reset). A gate itself draws 0.4 to 0.7 uW, so a gate for the upper three count bits, which saved 0.2 uW, was left out.
