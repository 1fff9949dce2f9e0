# expect: is empty
# A deliberate bad input for the build: a guard ring around an empty box.
[[cell]]
name = "ring"
kind = "GuardRing"
w_um = 0.0
h_um = 3.0
