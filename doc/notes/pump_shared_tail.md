# Charge pump with one tail for both bodies

The first charge pump steered one tail current to BP, to BN or to a dump, with the dump driven by NOR(UP, DN). The loop did not settle at tt: the delay difference changed sign every cycle and grew (-9, +36, -21, +57, -37, +74 ps).

While both pulses are high, the steering device whose gate is higher takes the whole tail. The earlier pulse is always the higher one during the later pulse's rising edge, so the earlier side received the current for about one edge time whatever the delay. The pump acted as a bang-bang element with a step of about 5 mV of body voltage.

Each side now has its own tail, steered between its body and its own dump by UP or DN and their inverse. The charge of each side then depends only on its own pulse width.
