# Intent of cascode_pair_p_w3_l0p5 for daelith.check.layout (the format: its docstring).
cell = "cascode_pair_p_w3_l0p5"

[devices]
source_a = { kind = "mos", gate = "G", sd = ["S", "XA"] }
source_b = { kind = "mos", gate = "G", sd = ["S", "XB"] }
cascode_a = { kind = "mos", gate = "VC", sd = ["XA", "DA"] }
cascode_b = { kind = "mos", gate = "VC", sd = ["XB", "DB"] }

# the source rows and the cascode rows, each a matched group inside the one guard ring on the
# body B; the dummies at the ends of every row have every terminal on B
[[matched]]
name = "sources"
devices = ["source_a", "source_b"]
ring = "B"
off = ["B"]

[[matched]]
name = "cascodes"
devices = ["cascode_a", "cascode_b"]
ring = "B"
off = ["B"]

# ABAB over BABA: each side at the centre of its rows
[[centroid]]
devices = ["source_a", "source_b"]

[[centroid]]
devices = ["cascode_a", "cascode_b"]

[supplies]
AVDD = "B"     # the body: the guard ring's taps
