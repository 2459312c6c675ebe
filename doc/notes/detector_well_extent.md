# Detector devices offset by their own n-well

The detector's layout script first spaced and placed each generated transistor by its extent without the n-well that the generator draws around a PMOS, but Magic's `move to` places the corner of the whole cell, well included. Every PMOS landed up and to the right of its stubs by the well's margin, so its source, drain and gate vias missed the metal, LVS saw dozens of unnamed nets, and Magic's extraction ran for more than 15 minutes without finishing. The script now spaces devices by the extent without the well and moves each one by the corner with it.
