# expect: segments = 1 and ratio = 3 give 1 A and 3 B segments, both odd
# A deliberate bad input for the build: resistor counts that can't share a centroid.
[[cell]]
name = "res"
kind = "ResArray"
width_um = 0.35
unit_l_um = 4.0
segments = 1
ratio = 3
