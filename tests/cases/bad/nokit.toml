# expect: kit = 'nokit'
# A deliberate bad input for the build: the kit name nokit.
kit = "nokit"

[[cell]]
name = "pair"
kind = "DiffPair"
