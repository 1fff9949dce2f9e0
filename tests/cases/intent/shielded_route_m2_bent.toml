# Intent of shielded_route_m2_bent for daelith.check.layout (the format: its docstring).
cell = "shielded_route_m2_bent"

[devices]
LOAD = { kind = "mos", gate = "SIG", sd = ["SH"] }

# the load at the route's end: one transistor in a p-tap ring on the shield net
[[guarded]]
name = "load"
devices = ["LOAD"]
ring = "SH"

# the route: shield metal on both sides of SIG, 0.3 um from its edges
[[shield]]
net = "SIG"
by = "SH"
layer = "met2"
spacing_um = 0.3

[supplies]
AVSS = "SH"
