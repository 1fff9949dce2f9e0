# The shielded wire of cells.py, asked for a shield within 0.495 um: it stands 0.5 um off.
cell = "shielded_wire"

[[shield]]
net = "SIG"
by = "VSS"
layer = "met2"
spacing_um = 0.495
