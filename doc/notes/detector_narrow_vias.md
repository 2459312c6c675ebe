# Diffusion vias on the detector's narrow stacks

The storage-node NMOS stacks (0.15 um wide, 0.3 um long) failed M1.b at 16 places: at exactly 0.3 um length the generator does not move the gate contact out, and the gate's Metal1 sat 0.15 um diagonally from the Metal1 of the diffusion vias. The script's own gate extension first also reached 0.07 um past the gate pad towards the diffusion, which made 100 more. Every device under 0.5 um wide is now drawn without the generator's diffusion vias; its Via1 sits on a Metal1 extension 0.25 um beyond the contact on the side away from the gate, which also lifts the contact's Metal1 above the 0.09 um2 minimum (M1.d). All gates are drawn without the generator's gate via and reached through Metal1 0.35 um beyond the gate contact.
