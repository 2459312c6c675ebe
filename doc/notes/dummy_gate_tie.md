# Dummy fingers with their gate on the bar

The tail row's two end dummies first had source and drain on vss and their gate on the tail gate bar (rd). LVS then found one more sg13_lv_nmos in the layout than in the schematic, with an extra gate on rd: netgen drops a shorted dummy only when all its terminals are on one net. The dummies' gates are now tied to the vss rail on metal1 and the bar stops at the first active unit.
