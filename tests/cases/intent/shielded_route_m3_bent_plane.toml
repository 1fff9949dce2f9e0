# Intent of shielded_route_m3_bent_plane for daelith.check.layout (the format: its docstring).
cell = "shielded_route_m3_bent_plane"

[devices]
LOAD = { kind = "mos", gate = "SIG", sd = ["SH"] }

# the load at the route's end: one transistor in a p-tap ring on the shield net
[[guarded]]
name = "load"
devices = ["LOAD"]
ring = "SH"

# the route: shield metal on both sides of SIG, 0.4 um from its edges
[[shield]]
net = "SIG"
by = "SH"
layer = "met3"
spacing_um = 0.4

[supplies]
AVSS = "SH"
