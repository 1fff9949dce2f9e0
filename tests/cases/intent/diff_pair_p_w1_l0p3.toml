# Intent of diff_pair_p_w1_l0p3 for daelith.check.layout (the format: its docstring).
cell = "diff_pair_p_w1_l0p3"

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
AVDD = "B"     # the body: the guard ring's taps
