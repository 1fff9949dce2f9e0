# expect: width_um = 0.5 is not a width that xhigh_po has
# A deliberate bad input for the build: a resistor width that xhigh_po does not have.
[[cell]]
name = "res"
kind = "ResArray"
width_um = 0.5
unit_l_um = 4.0
segments = 1
ratio = 4
