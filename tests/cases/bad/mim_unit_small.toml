# expect: unit_w_um = 1.9
# A deliberate bad input for the build: a MiM unit under the kit's least size.
[[cell]]
name = "mim"
kind = "MimArray"
unit_w_um = 1.9
