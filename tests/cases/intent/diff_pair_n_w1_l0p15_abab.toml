# Intent of diff_pair_n_w1_l0p15_abab for daelith.check.layout (the format: its docstring).
cell = "diff_pair_n_w1_l0p15_abab"

[devices]
A = { kind = "mos", gate = "GA", sd = ["S", "DA"] }
B = { kind = "mos", gate = "GB", sd = ["S", "DB"] }

# the pair: both sides in one row, inside the guard ring on the body B; the dummies at both ends
# have gate, source and drain on B, which holds them off
[[matched]]
name = "pair"
devices = ["A", "B"]
ring = "B"
off = ["B"]

# ABAB: interdigitated, not a common centroid: no centroid item

[supplies]
AVSS = "B"     # the body: the guard ring's taps
