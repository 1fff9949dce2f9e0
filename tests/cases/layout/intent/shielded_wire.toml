# The shielded wire of cells.py: SIG on met2 with VSS on both sides, 0.5 um away.
cell = "shielded_wire"

[[shield]]
net = "SIG"
by = "VSS"
layer = "met2"
spacing_um = 0.5
