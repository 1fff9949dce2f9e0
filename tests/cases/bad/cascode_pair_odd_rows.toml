# expect: rows = 3 is odd
# A deliberate bad input for the build: a cascode pair's sources in three rows.
[[cell]]
name = "pair"
kind = "CascodePair"
units_a_side = 3
rows = 3
