# expect: segments = 0
# A deliberate bad input for the build: a resistor array of zero segments.
[[cell]]
name = "res"
kind = "ResArray"
width_um = 0.35
unit_l_um = 4.0
segments = 0
ratio = 4
