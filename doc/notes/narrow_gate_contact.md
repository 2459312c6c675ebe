# Gate contacts on narrow long transistors

The comparator's done delay chain has six transistors 0.15 um wide with gates 0.5 and 1 um long. On these the kit's Magic generator widens the diffusion at the source and drain contacts and puts the gate contact as wide as the gate, 0.075 um from that diffusion, where Cnt.e asks for 0.14 um. They are now drawn with both gate contacts off; the layout script extends each gate's poly 0.23 um beyond the widened diffusion and places its own poly contact there.
