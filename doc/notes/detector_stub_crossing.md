# Crossing gate stubs at the detector's axis

A PMOS and an NMOS at the same x reach their gate tracks from opposite sides, so their stubs cross unless the PMOS's track lies above the NMOS's. With S11 (gate b) over S9 (gate a), the left half needs b above a and the mirrored right half needs a above b, so no track order serves both, and the layout script's spacing check found the two stubs 0 um apart. S9 is now shifted 0.45 um outwards, and the PMOS stack S1 by 0.2 um, whose gate stubs were 0.395 um from the NMOS stack's, so each pair of stubs is at least 0.41 um apart.
