# Intent of diff_pair_n_w2_l0p5 for daelith.check.layout (the format: its docstring).
cell = "diff_pair_n_w2_l0p5"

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

# ABBA: both sides share the row's centre
[[centroid]]
devices = ["A", "B"]

[supplies]
AVSS = "B"     # the body: the guard ring's taps
