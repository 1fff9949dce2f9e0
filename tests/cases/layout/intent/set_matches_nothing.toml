# A deliberate bad input: no unit has its gate on GA and a drain on DB.
cell = "diff_pair_n_w2_l0p5"

[devices]
A = { kind = "mos", gate = "GA", sd = ["S", "DA"] }
AB = { kind = "mos", gate = "GA", sd = "DB" }

[[matched]]
name = "pair"
devices = ["A", "AB"]
ring = "B"
off = ["B"]
