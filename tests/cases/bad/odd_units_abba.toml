# expect: units_a_side = 3
# A deliberate bad input for the build: odd units a side with ABBA.
[[cell]]
name = "pair"
kind = "DiffPair"
units_a_side = 3
pattern = "ABBA"
