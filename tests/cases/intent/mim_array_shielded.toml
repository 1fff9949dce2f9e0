# Intent of mim_array_shielded for daelith.check.layout (the format: its docstring).
cell = "mim_array_shielded"

[devices]
CA = { kind = "mim", top = "CA_T", bottom = "CA_B" }
CB = { kind = "mim", top = "CB_T", bottom = "CB_B" }
CC = { kind = "mim", top = "CC_T", bottom = "CC_B" }

[[matched]]
name = "array"
devices = ["CA", "CB", "CC"]
ring = "SUB"
off = ["DUM"]

[[centroid]]
devices = ["CA", "CB", "CC"]

# each group's top-plate straps between shield straps on SH, 0.3 um away on metal 3
[[shield]]
net = "CA_T"
by = "SH"
layer = "met3"
spacing_um = 0.3

[[shield]]
net = "CB_T"
by = "SH"
layer = "met3"
spacing_um = 0.3

[[shield]]
net = "CC_T"
by = "SH"
layer = "met3"
spacing_um = 0.3

[supplies]
AVSS = "SUB"
