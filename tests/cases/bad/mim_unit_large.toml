# expect: unit_l_um = 31
# A deliberate bad input for the build: a MiM unit over the kit's greatest size.
[[cell]]
name = "mim"
kind = "MimArray"
unit_l_um = 31.0
