# Intent of the cell two_pairs (tests/cases/layout/cells.py): two matched pairs, each in its own
# ring on B; B holds off the dummies of both.
cell = "two_pairs"

[devices]
AL = { kind = "mos", gate = "GAL", sd = ["SL", "DAL"] }
BL = { kind = "mos", gate = "GBL", sd = ["SL", "DBL"] }
AR = { kind = "mos", gate = "GAR", sd = ["SR", "DAR"] }
BR = { kind = "mos", gate = "GBR", sd = ["SR", "DBR"] }

[[matched]]
name = "left"
devices = ["AL", "BL"]
ring = "B"
off = ["B"]

[[matched]]
name = "right"
devices = ["AR", "BR"]
ring = "B"
off = ["B"]

[[centroid]]
devices = ["AL", "BL"]

[[centroid]]
devices = ["AR", "BR"]
