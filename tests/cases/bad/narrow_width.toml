# expect: w_um = 0.3
# A deliberate bad input for the build: a width under the kit minimum.
[[cell]]
name = "pair"
kind = "DiffPair"
w_um = 0.3
