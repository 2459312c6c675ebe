# Gate pads of short multi-finger transistors

With its gate via on, the kit's Magic transistor generator draws a gate pad 0.43 um wide over each finger. On multi-finger devices of 0.13 um length the fingers are 0.51 um apart, so neighbouring pads are 0.08 um apart (M1.b); in the charge pump this gave 17 errors on the steering, cascode and switch devices (W, C, E and KN1). These devices are drawn with the gate via off, which leaves pads 0.26 um wide, and reach their gates through their own vias as the narrow devices do.
