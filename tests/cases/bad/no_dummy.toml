# expect: dummies_a_side = 0
# A deliberate bad input for the build: no dummy.
[[cell]]
name = "pair"
kind = "DiffPair"
dummies_a_side = 0
