# expect: dummy_ring = 'yes' is not true or false
# A deliberate bad input for the build: a PNP array's dummy ring given as text.
[[cell]]
name = "pnp"
kind = "PnpArray"
dummy_ring = "yes"
