# Intent of guard_ring_p_20x8 for daelith.check.layout (the format: its docstring).
cell = "guard_ring_p_20x8"

[devices]
M = { kind = "mos", gate = "G", sd = ["S", "D"] }

# one transistor, not a matched group: only its guard ring, p taps on B
[[guarded]]
name = "M"
devices = ["M"]
ring = "B"

[supplies]
AVSS = "B"
