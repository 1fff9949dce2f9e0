# A sign-off configuration whose [library] lists a cell that has no intent file
# (tests/cases/intent/ holds none for it); the layout check must fail it.
name = "library_no_intent"

[library]
cells = ["diff_pair_n_w2_l0p5", "cell_without_intent"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
