# diff_pair_n_w2_l0p5's intent with S named as the only off net: its dummies, gated on B, are
# then not held off.
cell = "diff_pair_n_w2_l0p5"

[devices]
A = { kind = "mos", gate = "GA", sd = ["S", "DA"] }
B = { kind = "mos", gate = "GB", sd = ["S", "DB"] }

[[matched]]
name = "pair"
devices = ["A", "B"]
ring = "B"
off = ["S"]
