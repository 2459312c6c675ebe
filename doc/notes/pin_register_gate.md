# Hold slack of a gate for the pin registers

With TM_RAW and TM_SHORT registered behind a third clock gate of their own, enabled into cycle 11 and in reset, OpenSTA gave a hold slack of -0.07 ns at the slow corner and -0.03 ns at the fast corner before placement, against 0.22 and 0.09 ns before.

The pin registers' gate drives two flip-flops and so passes its edge earlier than the frame gate, which drives the mode registers that read them. OpenSTA times the two at the same edge, although the two gates never pass the same edge; a false path between them would have had to be repeated in the OpenROAD flow.

The pin registers now sit on the phase gate, which already passes the edge into cycle 11 and every edge in reset, and load only at those edges. Hold slack is 0.10 and 0.04 ns; the raw registers keep a gate of their own, which passes edges only in TM_SHORT.
