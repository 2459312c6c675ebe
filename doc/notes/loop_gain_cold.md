# Loop gain above the plan's range at ss_cold

On the extracted core with 4 pF stores the loop gain was 1.15, 1.40 and 1.00 at tt, ss_cold and ff_hot, and 1.32 at ss, 1.32 V, -40 C, against the plan's 0.85 to 1.0 at tt and 0.75 to 1.25 everywhere. The detector's pulses on the drawn core are three times longer than on the schematic (see the note on the extracted pulse width), so the pump delivers more charge per picosecond of delay difference than the schematic was sized for, and each cycle's common charge lowered both bodies by 176 to 197 mV over the frame.

The loop gain is the pump's charge per picosecond divided by the store's capacitance, so the stores went from 2 x 2 MIM units of 25.8 um to 2 x 2 of 28.3 um a side, 4.8 pF instead of 4 pF, which scales the gain and the common drop by 0.83. The pump and the detector are unchanged, and the core grew from 195 to 200 um in height.

On the extracted core with no mismatch (the core's `signoff run` and the oc and hold benches in the clean-clone CI run of commit 35dcf54) the loop gain is 0.96, 1.18 and 0.83 at tt, ss_cold and ff_hot, the common drop 146, 145 and 163 mV, and the hold drift at ff_hot 0.181 mV. With the larger stores the precharge leaves 3% of the bodies' drop after its five cycles at ss_cold (2.8 mV of a 100 mV drop, a run of the oc deck from bodies set to 0.98 V). The cancellation cycles then start that much lower in common, and a difference left from the last frame is cancelled by the loop like any offset.
