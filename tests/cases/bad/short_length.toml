# expect: l_um = 0.1
# A deliberate bad input for the build: a length under 0.15 um.
[[cell]]
name = "pair"
kind = "DiffPair"
l_um = 0.1
