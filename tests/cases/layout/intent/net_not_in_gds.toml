# A deliberate bad input: AVSS is no net of diff_pair_n_w2_l0p5 (its body is B).
cell = "diff_pair_n_w2_l0p5"

[devices]
A = { kind = "mos", gate = "GA", sd = ["S", "DA"] }
B = { kind = "mos", gate = "GB", sd = ["S", "DB"] }

[[matched]]
name = "pair"
devices = ["A", "B"]
ring = "B"
off = ["B"]

[supplies]
AVSS = "AVSS"
