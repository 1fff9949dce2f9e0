# expect: unit_l_um = 0.4 is under the kit's least length 0.5 um
# A deliberate bad input for the build: a resistor segment shorter than the kit allows.
[[cell]]
name = "res"
kind = "ResArray"
width_um = 0.69
unit_l_um = 0.4
segments = 2
ratio = 9
