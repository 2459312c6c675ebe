# Generator vias on narrow transistors

The kit's Magic transistor generator puts Via1 on every source, drain and gate contact. On devices under 0.6 um wide with the gate contact on one side only, the gate's via lands within 0.22 um of the source and drain vias (V1.b), with Metal1 and Metal2 notches at the same places (M1.b, M2.b), and the narrowest devices leave Metal1 islands under 0.09 um2 (M1.d). The charge pump's first cut had 222 such errors in its logic rows. These devices are now drawn with the generator's gate via off; a Metal1 pad carries each gate to its own via 0.15 um further out, and each diffusion island's Metal1 is grown 0.3 um away from the gate.
