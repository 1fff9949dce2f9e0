# expect: axis-parallel
# A deliberate bad input for the build: a shielded route with a diagonal segment.
[[cell]]
name = "route"
kind = "ShieldedRoute"
points_um = [[0.0, 0.0], [10.0, 10.0], [30.0, 10.0]]
