# expect: ratio = 4 can't be drawn on a 3 x 3 grid
# A deliberate bad input for the build: a PNP array of 1:4 on the 3 x 3 grid, which holds 1:8 only.
[[cell]]
name = "pnp"
kind = "PnpArray"
ratio = 4
grid = 3
