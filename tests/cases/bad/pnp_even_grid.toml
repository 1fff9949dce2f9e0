# expect: grid = 2 is even
# A deliberate bad input for the build: a PNP array on a 2 x 2 grid, with no centre for the single unit.
[[cell]]
name = "pnp"
kind = "PnpArray"
ratio = 3
grid = 2
