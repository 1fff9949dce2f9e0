# A deliberate bad input: every A unit has its gate on GA and a drain on DA, so it falls in both.
cell = "diff_pair_n_w2_l0p5"

[devices]
by_gate = { kind = "mos", gate = "GA" }
by_drain = { kind = "mos", sd = "DA" }

[[matched]]
name = "pair"
devices = ["by_gate", "by_drain"]
ring = "B"
off = ["B"]
