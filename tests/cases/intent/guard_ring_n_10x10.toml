# Intent of guard_ring_n_10x10 for daelith.check.layout (the format: its docstring).
cell = "guard_ring_n_10x10"

[devices]
M = { kind = "mos", gate = "G", sd = ["S", "D"] }

# one transistor, not a matched group: only its guard ring, n taps on B
[[guarded]]
name = "M"
devices = ["M"]
ring = "B"

[supplies]
AVDD = "B"
