# No operating point for .noise in the offset deck

When the .noise runs joined the offset deck, their operating point failed with 'timestep too small' at tt. The trial input of the bench-side search is a capacitor charged by a behavioural current source, so it has no path to ground at DC, which the transient's .ic had hidden. A 1 Tohm resistor now ties it to ground. With 1 F of trial capacitance its time constant is far beyond the run.
