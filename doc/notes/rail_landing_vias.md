# Capacitor landing on the vss rail

After the tail row was redrawn, the vss landing of the CD capacitor's bottom plate came down on the vss rail 0.3 um from a tail source's via (V1.b, M2.b). The layout script's conflict check skips pairs on the same net, so it did not see this. The capacitors on the right side now start 0.3 um further out, which puts the two vias 0.6 um apart.
