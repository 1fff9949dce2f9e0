# expect: nf = 0
# A deliberate bad input for the build: zero fingers.
[[cell]]
name = "pair"
kind = "DiffPair"
nf = 0
