# Decision memory through the SR latch

The binary search of the trip point always ended on one of its own grid points (for example -0.2377 mV and -0.1187 mV in two different designs). Ramps up and down at 44 uV per decision switched at -0.23 mV and at -0.45 mV, a hysteresis of about 0.2 mV.

The NAND SR latch loaded the second-stage outputs directly. Its input capacitance depends on the state it holds, so the previous decision changed the load of OUTP and OUTN in the next evaluation and made the same decision more likely.

Each second-stage output now drives one minimum inverter, and the inverters set a NOR latch. The inverters are reset to the same state every cycle, so the load no longer depends on the last decision. The search results are no longer on grid points.
