# Reset from time zero in the cosimulation

With rst_n low from time zero, the cosimulated controller drove every output low until the first rising CLK edge (41.7 ns in the test deck), and track stayed low until the first falling edge. The reset values are pre and track high.

Verilator starts every signal at 0, so an input held low from the start gives no falling edge and the asynchronous reset does not act until a clock edge runs the flops with rst_n low. A variable declared with a low initial value behaves the same in Icarus.

The RTL is unchanged: the asynchronous reset is right for the silicon. A deck must give the controller at least one rising CLK edge with rst_n low, and must not read it before that edge. The converter bench holds rst_n low to 100 ns, over the one rising edge at 50 ns, and the cosimulation test deck to 150 ns, over the edges at 41.7 and 125 ns. The Icarus testbench drives rst_n from unknown to low at 1 ps, so its reset test sees an edge.
