# expect: kit = 'nokit'
# A deliberate bad input for the build: a PNP array for the kit name nokit.
kit = "nokit"

[[cell]]
name = "pnp"
kind = "PnpArray"
