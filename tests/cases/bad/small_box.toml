# expect: box = 3 x 3 um is too small
# A deliberate bad input for the build: a ring box too small for its device (refused after the probe, before any file).
[[cell]]
name = "ring"
kind = "GuardRing"
w_um = 3.0
h_um = 3.0
