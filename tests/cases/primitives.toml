# Test layouts of the primitives: each [[cell]] is built by `python -m daelith.build` and signed
# off as a cell of signoff/primitives.toml. Lengths in um.
kit = "sky130A"

[[cell]]
name = "diff_pair_n_w2_l0p5"
kind = "DiffPair"
device = "nfet_01v8"
w_um = 2.0
l_um = 0.5
nf = 2
units_a_side = 2
dummies_a_side = 1
pattern = "ABBA"

[[cell]]
name = "diff_pair_n_w1_l0p15_abab"
kind = "DiffPair"
device = "nfet_01v8"
w_um = 1.0
l_um = 0.15
nf = 4
units_a_side = 3
dummies_a_side = 1
pattern = "ABAB"

[[cell]]
name = "diff_pair_p_w4_l1"
kind = "DiffPair"
device = "pfet_01v8"
w_um = 4.0
l_um = 1.0
nf = 2
units_a_side = 4
dummies_a_side = 2
pattern = "ABBA"

[[cell]]
name = "diff_pair_p_w1_l0p3"
kind = "DiffPair"
device = "pfet_01v8"
w_um = 1.0
l_um = 0.3
nf = 1
units_a_side = 2
dummies_a_side = 1
pattern = "ABBA"

[[cell]]
name = "cascode_mirror_n_1to1"
kind = "CascodeMirror"
device = "nfet_01v8"
w_um = 2.0
l_um = 1.0
nf = 2
ratio = 1
cascode_w_um = 2.0
cascode_l_um = 0.5

[[cell]]
name = "cascode_mirror_n_1to4"
kind = "CascodeMirror"
device = "nfet_01v8"
w_um = 1.0
l_um = 0.5
nf = 2
ratio = 4
cascode_w_um = 1.0
cascode_l_um = 0.3

[[cell]]
name = "cascode_mirror_p_1to1"
kind = "CascodeMirror"
device = "pfet_01v8"
w_um = 3.0
l_um = 1.0
nf = 2
ratio = 1
cascode_w_um = 3.0
cascode_l_um = 0.5

[[cell]]
name = "cascode_mirror_p_1to4"
kind = "CascodeMirror"
device = "pfet_01v8"
w_um = 1.5
l_um = 0.5
nf = 1
ratio = 4
cascode_w_um = 1.5
cascode_l_um = 0.5

# sources and cascodes of one size: two rows of four sources, two rows of two cascodes
[[cell]]
name = "cascode_pair_p_w3_l0p5"
kind = "CascodePair"
device = "pfet_01v8"
w_um = 3.0
l_um = 0.5
nf = 2
units_a_side = 4
rows = 2
cascode_w_um = 3.0
cascode_l_um = 0.5
cascode_nf = 2
cascode_units_a_side = 2
cascode_rows = 2

# rows of unequal length and pitch: two-finger sources, one-finger cascodes
[[cell]]
name = "cascode_pair_n_w2_l1"
kind = "CascodePair"
device = "nfet_01v8"
w_um = 2.0
l_um = 1.0
nf = 2
units_a_side = 2
rows = 2
cascode_w_um = 2.0
cascode_l_um = 0.5
cascode_nf = 1
cascode_units_a_side = 4
cascode_rows = 2

[[cell]]
name = "guard_ring_p_8x6"
kind = "GuardRing"
schematic = "xschem/guard_ring_p_8x6.sch"   # drawn in xschem: LVS with junction areas
ring = "ptap"
w_um = 8.0
h_um = 6.0
width_um = 0.5
device = "nfet_01v8"
device_w_um = 2.0
device_l_um = 0.5

[[cell]]
name = "guard_ring_p_20x8"
kind = "GuardRing"
ring = "ptap"
w_um = 20.0
h_um = 8.0
width_um = 0.41
device = "nfet_01v8"
device_w_um = 1.0
device_l_um = 0.15

[[cell]]
name = "guard_ring_n_8x8"
kind = "GuardRing"
ring = "ntap"
w_um = 8.0
h_um = 8.0
width_um = 0.5
device = "pfet_01v8"
device_w_um = 2.0
device_l_um = 0.5

[[cell]]
name = "guard_ring_n_10x10"
kind = "GuardRing"
ring = "ntap"
w_um = 10.0
h_um = 10.0
width_um = 0.8
device = "pfet_01v8"
device_w_um = 4.0
device_l_um = 1.0

[[cell]]
name = "mim_array_integrator_side"
kind = "MimArray"
unit_w_um = 6.92
unit_l_um = 6.92
groups = { CSA = 10, CSB = 10, CF = 20, CDAC = 10 }
columns = 10

# top-plate straps of each group between shield straps on SH, the top nets' jumpers between metal
# 4 shields
[[cell]]
name = "mim_array_shielded"
kind = "MimArray"
unit_w_um = 4.0
unit_l_um = 4.0
groups = { CA = 4, CB = 4, CC = 4 }
columns = 4
shield_net = "SH"

# the CMFB's capacitors: 3 + 1 + 1 units a side can't share a centroid, so the row is a mirror
# image, each P unit facing its N twin across the middle
[[cell]]
name = "mim_array_cmfb_mirror"
kind = "MimArray"
unit_w_um = 4.85
unit_l_um = 4.85
groups = { CHP = 3, C1P = 1, C2P = 1, CHN = 3, C1N = 1, C2N = 1 }
columns = 10
pattern = ["CHP C1P CHP C2P CHP CHN C2N CHN C1N CHN"]

[[cell]]
name = "mim_array_1to4"
kind = "MimArray"
unit_w_um = 4.0
unit_l_um = 4.0
groups = { CA = 2, CB = 8 }
columns = 5

[[cell]]
name = "pnp_array_1to8"
kind = "PnpArray"
device = "pnp_05v5_W3p40L3p40"
ratio = 8
grid = 3
dummy_ring = false

[[cell]]
name = "pnp_array_1to8_dummies"
kind = "PnpArray"
device = "pnp_05v5_W3p40L3p40"
ratio = 8
grid = 3
dummy_ring = true

[[cell]]
name = "res_array_w0p35_1to4"
kind = "ResArray"
width_um = 0.35
unit_l_um = 4.0
segments = 1
ratio = 4
dummies_a_side = 1

[[cell]]
name = "res_array_w0p69_1to9"
kind = "ResArray"
width_um = 0.69
unit_l_um = 6.0
segments = 2
ratio = 9
dummies_a_side = 1

[[cell]]
name = "res_array_w1p41_1to4"
kind = "ResArray"
width_um = 1.41
unit_l_um = 8.0
segments = 2
ratio = 4
dummies_a_side = 2

[[cell]]
name = "shielded_route_m2_straight"
kind = "ShieldedRoute"
layer = "metal2"
points_um = [[0.0, 0.0], [40.0, 0.0]]
width_um = 0.3
spacing_um = 0.3
shield_width_um = 0.4

[[cell]]
name = "shielded_route_m2_bent"
kind = "ShieldedRoute"
layer = "metal2"
points_um = [[0.0, 0.0], [0.0, 15.0], [20.0, 15.0], [20.0, 5.0], [35.0, 5.0]]
width_um = 0.3
spacing_um = 0.3
shield_width_um = 0.4

[[cell]]
name = "shielded_route_m3_bent_plane"
kind = "ShieldedRoute"
layer = "metal3"
points_um = [[0.0, 0.0], [20.0, 0.0], [20.0, 12.0], [40.0, 12.0]]
width_um = 0.4
spacing_um = 0.4
shield_width_um = 0.5
plane_below = true
