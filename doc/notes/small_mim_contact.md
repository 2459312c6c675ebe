# Contact of a 1.5 um MIM capacitor

The comparator's delay capacitor XCD1 is 1.5 um square, under the generator's minimum, and was painted in the generator's layers with the MIM contact 0.2 um inside the plate. Magic writes that contact as 0.42 um squares 0.36 um inside its edge on a 1.26 um grid from the cell's origin, so the 1.1 um contact got no square, the top plate floated, and LVS lost late1. The contact is now 0.1 um inside the plate and the plate is centred on a grid square, which gives one square. The top plate's TopMetal1 covers the whole plate, since a narrower strip left a 0.1 um sliver that fails TM1.a.
