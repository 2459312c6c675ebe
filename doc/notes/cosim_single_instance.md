# Two controllers in one deck

A test deck with two controller instances, one per dec pattern, crashed ngspice with a segmentation fault after the warning "Duplicate value 1 in cm_irreversible()".

The library that vlnggen builds keeps its port state in static variables, and both instances load the same library, so they share it.

The test deck has one controller and changes its dec pattern between the two conversions. argot has one controller. A bench that needs two must build a second library under another name.
