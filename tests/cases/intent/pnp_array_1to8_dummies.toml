# Intent of pnp_array_1to8_dummies for daelith.check.layout (the format: its docstring).
cell = "pnp_array_1to8_dummies"

[devices]
E1 = { kind = "pnp", emitter = "E1", base = "B", collector = "C" }
E8 = { kind = "pnp", emitter = "E8", base = "B", collector = "C" }

# the 1:8 array: the collector rings on C are its guard ring; a dummy has its emitter on its
# base, B, which holds it off
[[matched]]
name = "array"
devices = ["E1", "E8"]
ring = "C"
off = ["B"]

# E1 in the centre, E8 around it: one centroid
[[centroid]]
devices = ["E1", "E8"]

[supplies]
AVSS = "C"     # the collector's p-taps
