# MIM generator minimum of 2 um

The kit's Magic generator for cap_cmim has a minimum side of 2 um and silently draws a 2 um square when asked for less, so CG and CF (1.6 um in the schematic) came out 56% larger in area. They are painted by hand in the generator's own layers (Metal5 grown 0.6 um, MIM, MIM contact shrunk 0.2 um). Their top-plate TopMetal1 spans the whole plate 1.64 um wide, because a TopMetal1 narrower than that over a 1.6 um plate fails TM1.a.
