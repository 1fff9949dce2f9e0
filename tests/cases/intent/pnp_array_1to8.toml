# Intent of pnp_array_1to8 for daelith.check.layout (the format: its docstring).
cell = "pnp_array_1to8"

[devices]
E1 = { kind = "pnp", emitter = "E1", base = "B", collector = "C" }
E8 = { kind = "pnp", emitter = "E8", base = "B", collector = "C" }

# the 1:8 array without dummies (dummy_ring = false), the bare variant that "Primitives 2"
# asks for beside the one with a ring of dummies: it has no dummy at its rows' ends by design,
# so it is held to its guard ring (the collector rings on C) and its centroid here, not to the
# matched-row items. A matched PNP pair in a block is the dummy-ring variant
# (pnp_array_1to8_dummies), which is held to all of them.
[[guarded]]
name = "array"
devices = ["E1", "E8"]
ring = "C"

# E1 in the centre, E8 around it: one centroid
[[centroid]]
devices = ["E1", "E8"]

[supplies]
AVSS = "C"     # the collector's p-taps
