# expect: layer = 'metal9'
# A deliberate bad input for the build: a shielded route on a metal the kit lacks.
[[cell]]
name = "route"
kind = "ShieldedRoute"
layer = "metal9"
