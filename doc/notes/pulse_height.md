# Short phase-detector pulses

With a fast storage node the common part of the UP and DN pulses lasted about 150 ps, and the shorter pulse reached only 0.7 V. The shorter pulse then delivered almost no charge and the longer one its full charge, so the loop again behaved as a bang-bang loop around zero delay.

Both pulses must reach the supply before the storage node ends them. The pull-down stacks of the storage node were lengthened, and the node now drives the AND gates through a two-inverter buffer, so both pulses have full height and the same falling edge.
