# Intent of cascode_mirror_n_1to1 for daelith.check.layout (the format: its docstring).
cell = "cascode_mirror_n_1to1"

[devices]
# the mirror row: gates on IN, sources on S (the reference's drain XREF and the outputs' XOUT
# carry no label, so the reference and output units of this row are one set here)
mirror = { kind = "mos", gate = "IN", sd = "S" }
# the cascode row, gates on VC: the reference cascode's drain is IN, the outputs' OUT
cascode_ref = { kind = "mos", gate = "VC", sd = "IN" }
cascode_out = { kind = "mos", gate = "VC", sd = "OUT" }

# each row is a matched group inside the one guard ring on the body B; the dummies at the ends
# of each row have every terminal on B
[[matched]]
name = "mirror"
devices = ["mirror"]
ring = "B"
off = ["B"]

[[matched]]
name = "cascode"
devices = ["cascode_ref", "cascode_out"]
ring = "B"
off = ["B"]

# the reference cascode in the middle of its row, the outputs around it
[[centroid]]
devices = ["cascode_ref", "cascode_out"]

[supplies]
AVSS = "B"     # the body: the guard ring's taps
