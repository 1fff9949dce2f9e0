# expect: kit = 'nokit'
# A deliberate bad input for the build: a resistor array for the kit nokit.
kit = "nokit"

[[cell]]
name = "res"
kind = "ResArray"
width_um = 0.35
unit_l_um = 4.0
segments = 1
ratio = 4
