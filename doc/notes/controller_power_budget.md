# Controller power over budget

OpenSTA gives the first-cut controller 40 to 42 uW at 12 MHz on converting records, against its 20 uW budget in the architecture. The total stays under the 90 uW row, but over the 60 uW design target.

The 52 flip-flops are clocked every cycle, and the clock pins of sg13g2_dfrbpq_1 dominate: a record held in reset still gives 34 uW, about 0.65 uW a flop. dout, the frame counter and the refresh flag (19 flops) change once a frame, and the code and dac_n registers are idle in cycles 0 and 1.

Not fixed yet. Gating the clock of the once-a-frame registers with the kit's sg13g2_lgcp_1 would save about 12 uW by the same figure per flop (an estimate, not run); dac_n cannot become the inverse of the code register without a hazard when a conversion ends into a refresh frame. The flow revision should gate those clocks and measure again.
