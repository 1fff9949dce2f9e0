# A deliberate bad input: a key the format does not have (rings for ring).
cell = "diff_pair_n_w2_l0p5"

[devices]
A = { kind = "mos", gate = "GA", sd = ["S", "DA"] }

[[matched]]
name = "pair"
devices = ["A"]
rings = "B"
ring = "B"
off = ["B"]
