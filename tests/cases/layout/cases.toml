# Cases of the layout check (daelith.check.layout), run by tests/checks/test_layout_cases.py.
#
# Each case is a built test layout (build/gds/<base>.gds, from tests/cases/primitives.toml) or a
# cell of cells.py, with the edits of edit_gds.py made on it (move:X,Y:DX,DY in um and nm,
# delete:X,Y, cut:L/D:box, add:L/D:box, boxes in um; flatten first where a cut must reach the
# kit's own cells); the GDS goes to build/cases/layout/.
# intent: the intent file, default tests/cases/intent/<base>.toml, else intent/<intent> here.
# fails: the items that must fail, each by the start of its name; every other item must pass.
# says: text that an item's line must hold (the figure, the place), one string or a list.
# Places come from the built layouts (the build is byte-reproducible); an edit that misses its
# instance or cuts nothing stops the case.

# --- centroid: 5 nm ---------------------------------------------------------------------------
# mim_array_integrator_side: CSA and CSB have 10 units; the units at (23.70, 39.84) (CSA) and
# (33.72, 39.84) um (CSB) stand inside the core, so a move does not change the array's box.

[[case]]
name = "mim_csa_moved_40nm"
base = "mim_array_integrator_side"
edits = ["move:23.7,39.84:40,0"]
fails = []
says = { "centroid CSA" = "4.0 nm from the centre" }

[[case]]
name = "mim_csa_moved_50nm"
base = "mim_array_integrator_side"
edits = ["move:23.7,39.84:50,0"]
fails = []
says = { "centroid CSA" = "5.0 nm from the centre" }

[[case]]
name = "mim_csa_moved_60nm"
base = "mim_array_integrator_side"
edits = ["move:23.7,39.84:60,0"]
fails = ["centroid CSA"]
says = { "centroid CSA" = "6.0 nm from the centre" }

[[case]]
name = "mim_csa_60nm_csb_40nm"
base = "mim_array_integrator_side"
edits = ["move:23.7,39.84:60,0", "move:33.72,39.84:40,0"]
fails = ["centroid CSA"]
says = { "centroid CSA" = "6.0 nm", "centroid CSB" = "4.0 nm" }

[[case]]
name = "mim_csa_40nm_csb_60nm"
base = "mim_array_integrator_side"
edits = ["move:23.7,39.84:40,0", "move:33.72,39.84:60,0"]
fails = ["centroid CSB"]
says = { "centroid CSA" = "4.0 nm", "centroid CSB" = "6.0 nm" }

# pnp_array_1to8: E1, the centre unit, moved; E8 stays on the centre
[[case]]
name = "pnp_e1_moved_4nm"
base = "pnp_array_1to8"
edits = ["move:9.79,9.79:4,0"]
fails = []                         # the bare variant is held to ring and centroid only
says = { "centroid E1" = "4.0 nm", "centroid E8" = "0.0 nm" }

[[case]]
name = "pnp_e1_moved_6nm"
base = "pnp_array_1to8"
edits = ["move:9.79,9.79:6,0"]
fails = ["centroid E1"]
says = { "centroid E1" = "6.0 nm", "centroid E8" = "0.0 nm" }

[[case]]
name = "pnp_dummies_e1_moved_6nm"
base = "pnp_array_1to8_dummies"
edits = ["move:16.23,16.23:6,0"]
fails = ["centroid E1"]
says = { "centroid E1" = "6.0 nm", "centroid E8" = "0.0 nm" }

[[case]]
name = "pnp_dummies_e1_moved_5nm"
base = "pnp_array_1to8_dummies"
edits = ["move:16.23,16.23:0,5"]
fails = []
says = { "centroid E1" = "5.0 nm" }

# An outer unit moved outward by d touches no neighbour (a moved unit that overlaps one merges
# with it and fails the devices item instead). It widens the box of the sets' shapes by d, so
# the centre moves d/2: the sets without the unit end d/2 off, its own set d/2 - d/n (n units).

# pnp_array_1to8: the E8 unit left of the centre, at (3.35, 9.79) um, moved left; E1 is d/2 off,
# E8 3d/8
[[case]]
name = "pnp_e8_outer_moved_out_10nm"
base = "pnp_array_1to8"
edits = ["move:3.35,9.79:-10,0"]
fails = []
says = { "centroid E1" = "5.0 nm from the centre", "centroid E8" = "3.8 nm from the centre" }

[[case]]
name = "pnp_e8_outer_moved_out_14nm"
base = "pnp_array_1to8"
edits = ["move:3.35,9.79:-14,0"]
fails = ["centroid E1", "centroid E8"]
says = { "centroid E1" = "7.0 nm from the centre", "centroid E8" = "5.2 nm from the centre" }

# pnp_array_1to8_dummies: the E8 unit at (9.79, 16.23) um stands 10 nm (marker to marker) from
# the dummy left of it, so the two are moved left together
[[case]]
name = "pnp_dummies_e8_outer_moved_out_13nm"
base = "pnp_array_1to8_dummies"
edits = ["move:9.79,16.23:-13,0", "move:3.35,16.23:-13,0"]
fails = ["centroid E1"]
says = { "centroid E1" = "6.5 nm from the centre", "centroid E8" = "4.9 nm from the centre" }

[[case]]
name = "pnp_dummies_e8_outer_moved_out_14nm"
base = "pnp_array_1to8_dummies"
edits = ["move:9.79,16.23:-14,0", "move:3.35,16.23:-14,0"]
fails = ["centroid E1", "centroid E8"]
says = { "centroid E1" = "7.0 nm from the centre", "centroid E8" = "5.2 nm from the centre" }

# mim_array_1to4: CA has the two centre units, CB eight; the CB unit at the left end of the lower
# core row, (9.3, 16.96) um, moved left, 3.1 um clear of the dummy beside it: CA d/2 off, CB 3d/8
[[case]]
name = "mim_cb_outer_moved_out_10nm"
base = "mim_array_1to4"
edits = ["move:9.3,16.96:-10,0"]
fails = []
says = { "centroid CA" = "5.0 nm from the centre", "centroid CB" = "3.8 nm from the centre" }

[[case]]
name = "mim_cb_outer_moved_out_12nm"
base = "mim_array_1to4"
edits = ["move:9.3,16.96:-12,0"]
fails = ["centroid CA"]
says = { "centroid CA" = "6.0 nm from the centre", "centroid CB" = "4.5 nm from the centre" }

[[case]]
name = "mim_cb_outer_moved_out_14nm"
base = "mim_array_1to4"
edits = ["move:9.3,16.96:-14,0"]
fails = ["centroid CA", "centroid CB"]
says = { "centroid CA" = "7.0 nm from the centre", "centroid CB" = "5.2 nm from the centre" }

# res_array_w0p69_1to9: A has two segments; the one at x 7.365 um moved by 8 and 12 nm moves
# A's centroid by 4 and 6 nm
[[case]]
name = "res_a_moved_8nm"
base = "res_array_w0p69_1to9"
edits = ["move:7.365,5.08:8,0"]
fails = []
says = { "centroid A" = "4.0 nm", "centroid B" = "0.0 nm" }

[[case]]
name = "res_a_moved_12nm"
base = "res_array_w0p69_1to9"
edits = ["move:7.365,5.08:12,0"]
fails = ["centroid A"]
says = { "centroid A" = "6.0 nm" }

# --- N-well: 3 um, or equal within 5 nm ---------------------------------------------------------
# diff_pair_n_w2_l0p5: the row's channels span y 3.08..5.08 um; the leftmost matched unit's
# channels start at x 2.560 um (A at 3.205 um), the rightmost's end at 10.660 um (A at 10.015).

[[case]]
name = "nwell_left_3p00um"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-2.44,2.55,-0.44,5.55"]
fails = []
says = { "N-well pair" = "least 3.000 um from the mos at (3.205, 4.080) um" }

[[case]]
name = "nwell_left_2p99um"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-2.43,2.55,-0.43,5.55"]
fails = ["N-well pair"]
says = { "N-well pair" = "least 2.990 um from the mos at (3.205, 4.080) um" }

[[case]]
name = "nwell_right_3p00um"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:13.66,2.55,15.66,5.55"]
fails = []
says = { "N-well pair" = "least 3.000 um from the mos at (10.015, 4.080) um" }

[[case]]
name = "nwell_right_2p99um"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:13.65,2.55,15.65,5.55"]
fails = ["N-well pair"]
says = { "N-well pair" = "least 2.990 um from the mos at (10.015, 4.080) um" }

# an N-well strip 2 um above every channel: all under 3 um, all equal
[[case]]
name = "nwell_equal_2um"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-5,7.08,18,9.08"]
fails = []
says = { "N-well pair" = "spread 0.0 nm" }

# the same strip with a notch down over one end unit: that unit 4 or 6 nm nearer
[[case]]
name = "nwell_spread_4nm_first"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-5,7.08,18,9.08", "add:64/20:2.56,7.076,3.85,7.08"]
fails = []
says = { "N-well pair" = "least 1.996 um from the mos at (3.205, 4.080) um" }

[[case]]
name = "nwell_spread_6nm_first"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-5,7.08,18,9.08", "add:64/20:2.56,7.074,3.85,7.08"]
fails = ["N-well pair"]
says = { "N-well pair" = "least 1.994 um from the mos at (3.205, 4.080) um" }

[[case]]
name = "nwell_spread_4nm_last"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-5,7.08,18,9.08", "add:64/20:9.37,7.076,10.66,7.08"]
fails = []
says = { "N-well pair" = "least 1.996 um from the mos at (10.015, 4.080) um" }

[[case]]
name = "nwell_spread_6nm_last"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-5,7.08,18,9.08", "add:64/20:9.37,7.074,10.66,7.08"]
fails = ["N-well pair"]
says = { "N-well pair" = "least 1.994 um from the mos at (10.015, 4.080) um" }

# the strip with a notch up, 0.2 um wider than the unit each side, over one end unit: that
# unit 6 nm farther than the others, the greatest
[[case]]
name = "nwell_greatest_first"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-5,7.08,18,9.08", "cut:64/20:2.36,7.05,4.05,7.086"]
fails = ["N-well pair"]
says = { "N-well pair" = "greatest 2.006 um from the mos at (3.205, 4.080) um" }

[[case]]
name = "nwell_greatest_last"
base = "diff_pair_n_w2_l0p5"
edits = ["add:64/20:-5,7.08,18,9.08", "cut:64/20:9.17,7.05,10.86,7.086"]
fails = ["N-well pair"]
says = { "N-well pair" = "greatest 2.006 um from the mos at (10.015, 4.080) um" }

# --- dummies --------------------------------------------------------------------------------------

[[case]]
name = "pair_left_dummy_left_out"
base = "diff_pair_n_w2_l0p5"
edits = ["delete:0.9,4.05"]
fails = ["dummies pair row 1"]
says = { "dummies pair row 1" = "no device left of the leftmost matched mos at (3.205, 4.080) um" }

[[case]]
name = "pair_right_dummy_left_out"
base = "diff_pair_n_w2_l0p5"
edits = ["delete:12.3,4.05"]
fails = ["dummies pair row 1"]
[case.says]
"dummies pair row 1" = "no device right of the rightmost matched mos at (10.015, 4.080) um"

[[case]]
name = "pair_dummies_not_off"
base = "diff_pair_n_w2_l0p5"
intent = "pair_off_on_s.toml"
fails = ["dummies pair row 1"]
says = { "dummies pair row 1" = "gate on B; off nets: S" }

[[case]]
name = "res_right_dummy_left_out"
base = "res_array_w0p35_1to4"
edits = ["delete:5.155,4.08"]
fails = ["dummies pair row 1"]
says = { "dummies pair row 1" = "no device right of the rightmost matched res" }

[[case]]
name = "mim_row_dummy_left_out"
base = "mim_array_1to4"
edits = ["delete:2.2,16.96"]
fails = ["dummies array row 1"]
says = { "dummies array row 1" = "no device left of the leftmost matched mim" }

# --- guard ring -----------------------------------------------------------------------------------

[[case]]
name = "pair_ring_cut"
base = "diff_pair_n_w2_l0p5"
edits = ["cut:65/44:-1.2,3.0,-0.5,3.5"]
fails = ["guard ring pair"]
says = { "guard ring pair" = "close no ring" }

[[case]]
name = "mim_ring_cut"
base = "mim_array_1to4"
edits = ["cut:65/44:20,44.4,21,45.1"]
fails = ["guard ring array"]

[[case]]
name = "guard_ring_cell_ring_cut"
base = "guard_ring_n_8x8"
edits = ["cut:65/44:-4,2,-3,2.5"]
fails = ["guard ring M"]

# pnp_array_1to8_dummies: 5 x 5 kit PNP units at a 6.44 um pitch, each in its own p-tap
# collector ring (x 0.130..0.635 um on a unit's left side); the rings merge into one mesh on C,
# whose outermost ring, with metal 1 over it, is the array's guard ring (design review R17).
# Each cut takes a 1 um gap out of every layer of that ring (tap, psdm, licon, li1, mcon,
# metal 1): the gap opens one dummy's own ring, while every E1 and E8 unit still sits in a
# closed ring of the mesh, so only the dummies the ring must hold show the cut.
[[case]]
name = "pnp_dummies_ring_cut_left"
base = "pnp_array_1to8_dummies"
edits = ["flatten", "cut:65/44:-0.1,15.73,0.635,16.73", "cut:94/20:-0.1,15.73,0.635,16.73",
         "cut:66/44:-0.1,15.73,0.635,16.73", "cut:67/20:-0.1,15.73,0.635,16.73",
         "cut:67/44:-0.1,15.73,0.635,16.73", "cut:68/20:-0.1,15.73,0.635,16.73"]
fails = ["guard ring array"]
[case.says]
"guard ring array" = "the dummy pnp at (3.350, 16.230) um lies outside the closed tap ring on C"

# the same gap 5 nm short of the ring's inner edge: 5 nm of tap closes the ring
[[case]]
name = "pnp_dummies_ring_5nm_of_tap_left"
base = "pnp_array_1to8_dummies"
edits = ["flatten", "cut:65/44:-0.1,15.73,0.63,16.73", "cut:94/20:-0.1,15.73,0.63,16.73",
         "cut:66/44:-0.1,15.73,0.63,16.73", "cut:67/20:-0.1,15.73,0.63,16.73",
         "cut:67/44:-0.1,15.73,0.63,16.73", "cut:68/20:-0.1,15.73,0.63,16.73"]
fails = []
says = { "guard ring array" = "around 9 devices and 16 dummies" }

# the top side over the middle column: a dummy in no row of the group
[[case]]
name = "pnp_dummies_ring_cut_top"
base = "pnp_array_1to8_dummies"
edits = ["flatten", "cut:65/44:15.73,31.825,16.73,32.56", "cut:94/20:15.73,31.825,16.73,32.56",
         "cut:66/44:15.73,31.825,16.73,32.56", "cut:67/20:15.73,31.825,16.73,32.56",
         "cut:67/44:15.73,31.825,16.73,32.56", "cut:68/20:15.73,31.825,16.73,32.56"]
fails = ["guard ring array"]
says = { "guard ring array" = "the dummy pnp at (16.230, 29.110) um lies outside" }

# the left side of the lower left corner unit: a dummy in no row or column of the group
[[case]]
name = "pnp_dummies_ring_cut_corner"
base = "pnp_array_1to8_dummies"
edits = ["flatten", "cut:65/44:-0.1,2.85,0.635,3.85", "cut:94/20:-0.1,2.85,0.635,3.85",
         "cut:66/44:-0.1,2.85,0.635,3.85", "cut:67/20:-0.1,2.85,0.635,3.85",
         "cut:67/44:-0.1,2.85,0.635,3.85", "cut:68/20:-0.1,2.85,0.635,3.85"]
fails = ["guard ring array"]
says = { "guard ring array" = "the dummy pnp at (3.350, 3.350) um lies outside" }

# the left gap, and another through the li1 ring that the dummy shares with the E8 unit right
# of it (x 6.065..7.075 um; its metal 1 is B's bridge, left whole): both lie outside, and the
# group's unit is named before the dummy
[[case]]
name = "pnp_dummies_ring_cut_to_e8"
base = "pnp_array_1to8_dummies"
edits = ["flatten", "cut:65/44:-0.1,15.73,0.635,16.73", "cut:94/20:-0.1,15.73,0.635,16.73",
         "cut:66/44:-0.1,15.73,0.635,16.73", "cut:67/20:-0.1,15.73,0.635,16.73",
         "cut:67/44:-0.1,15.73,0.635,16.73", "cut:68/20:-0.1,15.73,0.635,16.73",
         "cut:65/44:6.0,15.73,7.1,16.73", "cut:94/20:6.0,15.73,7.1,16.73",
         "cut:66/44:6.0,15.73,7.1,16.73", "cut:67/20:6.0,15.73,7.1,16.73"]
fails = ["guard ring array"]
says = { "guard ring array" = "the pnp at (9.790, 16.230) um lies outside the closed tap ring" }

# pnp_array_1to8 (no dummies): the same gap on the left side opens an E8 unit's ring
[[case]]
name = "pnp_ring_cut_left"
base = "pnp_array_1to8"
edits = ["flatten", "cut:65/44:-0.1,9.29,0.635,10.29", "cut:94/20:-0.1,9.29,0.635,10.29",
         "cut:66/44:-0.1,9.29,0.635,10.29", "cut:67/20:-0.1,9.29,0.635,10.29",
         "cut:67/44:-0.1,9.29,0.635,10.29", "cut:68/20:-0.1,9.29,0.635,10.29"]
fails = ["guard ring array"]
[case.says]
"guard ring array" = "the pnp at (3.350, 9.790) um lies outside the closed tap ring on C"

# two_pairs (cells.py): two DiffPairs 30 um apart, each in its own p-tap ring on B, which holds
# off the dummies of both. The right ring's tap spans x 28.9..41.35 um; its left dummy's
# diffusion x 30.0..31.25 um and the first matched unit's x 31.8..33.05 um.
[[case]]
name = "two_pairs_each_ring_holds_its_own"
base = "two_pairs"
intent = "two_pairs.toml"
fails = []
[case.says]
"guard ring left" = "around 4 devices and 2 dummies"
"guard ring right" = "around 4 devices and 2 dummies"

[[case]]
name = "two_pairs_right_ring_cut"
base = "two_pairs"
intent = "two_pairs.toml"
edits = ["cut:65/44:28.8,3.0,29.5,4.0"]
fails = ["guard ring right"]
says = { "guard ring right" = "close no ring around the group's 4 devices" }

# the right ring redrawn between the left dummy and the first matched unit: the dummy lies
# beyond the ring's bounds, and is still held to it as the row's end
[[case]]
name = "two_pairs_right_dummy_left_out_of_its_ring"
base = "two_pairs"
intent = "two_pairs.toml"
edits = ["cut:65/44:28.8,-1.2,31.4,8.45", "add:65/44:31.4,-1.1,31.65,8.33",
         "add:94/20:31.35,-1.1,31.7,8.33"]
fails = ["guard ring right"]
says = { "guard ring right" = "the dummy mos at (30.625, 3.890) um lies outside" }

# --- shield: 95% -------------------------------------------------------------------------------
# shielded_wire (cells.py): SIG on met2 x 0..20 um, y 0..0.3 um; VSS 0.5 um above (y 0.8..1.1)
# and below (y -0.8..-0.5)

[[case]]
name = "shield_whole"
base = "shielded_wire"
intent = "shielded_wire.toml"
fails = []
says = { "shield SIG" = "100.0% of 20.000 um" }

[[case]]
name = "shield_cut_1p0um"
base = "shielded_wire"
intent = "shielded_wire.toml"
edits = ["cut:69/20:10,0.8,11,1.1"]
fails = []
says = { "shield SIG" = "95.0% of 20.000 um" }

[[case]]
name = "shield_cut_1p2um"
base = "shielded_wire"
intent = "shielded_wire.toml"
edits = ["cut:69/20:10,0.8,11.2,1.1"]
fails = ["shield SIG"]
says = { "shield SIG" = "94.0% of 20.000 um" }

[[case]]
name = "shield_cut_1p2um_below"
base = "shielded_wire"
intent = "shielded_wire.toml"
edits = ["cut:69/20:10,-0.8,11.2,-0.5"]
fails = ["shield SIG"]
says = { "shield SIG" = "1.200 um, x 10.000..11.200 um at y 0.150 um, none below" }

# one cut in each shield (two cuts in one would leave the piece between them floating)
[[case]]
name = "shield_two_cuts_longer_last"
base = "shielded_wire"
intent = "shielded_wire.toml"
edits = ["cut:69/20:2,0.8,2.4,1.1", "cut:69/20:15,-0.8,15.8,-0.5"]
fails = ["shield SIG"]
[case.says]
"shield SIG" = ["94.0% of 20.000 um of SIG on met2 has VSS's metal on both sides within 0.5 um",
                "longest stretch without: 0.800 um, x 15.000..15.800 um at y 0.150 um, none below"]

[[case]]
name = "shield_two_cuts_longer_first"
base = "shielded_wire"
intent = "shielded_wire.toml"
edits = ["cut:69/20:2,-0.8,2.8,-0.5", "cut:69/20:15,0.8,15.4,1.1"]
fails = ["shield SIG"]
[case.says]
"shield SIG" = "longest stretch without: 0.800 um, x 2.000..2.800 um at y 0.150 um, none below"

# both shields cut 0.4 um at one place: none on either side there
[[case]]
name = "shield_both_sides_cut"
base = "shielded_wire"
intent = "shielded_wire.toml"
edits = ["cut:69/20:5,0.8,6.2,1.1", "cut:69/20:5,-0.8,6.2,-0.5"]
fails = ["shield SIG"]
[case.says]
"shield SIG" = ["94.0%", "1.200 um, x 5.000..6.200 um at y 0.150 um, none above or below"]

# two cuts in the upper shield: the piece between them is tied to nothing, so it is no shield
[[case]]
name = "shield_piece_cut_off"
base = "shielded_wire"
intent = "shielded_wire.toml"
edits = ["cut:69/20:2,0.8,2.4,1.1", "cut:69/20:15,0.8,15.8,1.1"]
fails = ["shield SIG"]
says = { "shield SIG" = "31.0% of 20.000 um" }

[[case]]
name = "shield_other_net_between"
base = "shielded_wire"
intent = "shielded_wire.toml"
edits = ["add:69/20:5,0.44,7,0.66"]
fails = ["shield SIG"]
says = { "shield SIG" = "90.0%" }

# the shields stand 0.5 um off: with 0.495 um asked, none is within it
[[case]]
name = "shield_spacing_5nm_short"
base = "shielded_wire"
intent = "shielded_wire_0p495.toml"
fails = ["shield SIG"]
says = { "shield SIG" = "0.0% of 20.000 um" }

# --- supplies and the substrate marker (design review R2) ---------------------------------------
# supplies (cells.py): AVSS taps x 0..1 and 10..11 um (y 0..1); DVSS taps x 3..4 and 7..8 um
# (y 4..5) inside the marker x 2..9, y 3..6 um; AVDD and DVDD n-taps at y 8..9 um

[[case]]
name = "supplies_apart"
base = "supplies"
intent = "supplies.toml"
fails = []

[[case]]
name = "dvss_first_tap_outside"
base = "supplies"
intent = "supplies.toml"
edits = ["cut:81/53:2,3,5.5,6"]
fails = ["substrate marker DVSS taps inside"]
[case.says]
"substrate marker DVSS taps inside" = ["1 of 2 tap shape(s) on DVSS not inside 81/53",
                                       "first at (3.000, 4.000)"]

[[case]]
name = "dvss_last_tap_outside"
base = "supplies"
intent = "supplies.toml"
edits = ["cut:81/53:5.5,3,9,6"]
fails = ["substrate marker DVSS taps inside"]
says = { "substrate marker DVSS taps inside" = "first at (7.000, 4.000)" }

[[case]]
name = "dvss_tap_on_marker_edge"
base = "supplies"
intent = "supplies.toml"
edits = ["cut:81/53:2,3,3,6"]
fails = []

[[case]]
name = "dvss_tap_5nm_past_marker_edge"
base = "supplies"
intent = "supplies.toml"
edits = ["cut:81/53:2,3,3.005,6"]
fails = ["substrate marker DVSS taps inside"]

[[case]]
name = "avss_first_tap_inside"
base = "supplies"
intent = "supplies.toml"
edits = ["add:81/53:-0.5,-0.5,1.5,1.5"]
fails = ["substrate marker AVSS taps outside"]
says = { "substrate marker AVSS taps outside" = "first at (0.000, 0.000)" }

[[case]]
name = "avss_last_tap_inside"
base = "supplies"
intent = "supplies.toml"
edits = ["add:81/53:9.5,-0.5,11.5,1.5"]
fails = ["substrate marker AVSS taps outside"]
says = { "substrate marker AVSS taps outside" = "first at (10.000, 0.000)" }

[[case]]
name = "avss_tap_touching_marker"
base = "supplies"
intent = "supplies.toml"
edits = ["add:81/53:1.0,-0.5,2.0,1.5"]
fails = []

[[case]]
name = "avss_tap_5nm_into_marker"
base = "supplies"
intent = "supplies.toml"
edits = ["add:81/53:0.995,-0.5,2.0,1.5"]
fails = ["substrate marker AVSS taps outside"]

[[case]]
name = "avss_dvss_joined"
base = "supplies"
intent = "supplies.toml"
edits = ["add:68/20:5.0,0.5,5.5,4.5"]
# joined, every tap of the one net is both AVSS's and DVSS's: the marker items fail too
fails = ["supply AVSS/DVSS apart", "substrate marker DVSS taps inside",
         "substrate marker AVSS taps outside"]
says = { "supply AVSS/DVSS apart" = "AVSS and DVSS are one net" }

[[case]]
name = "avdd_dvdd_joined"
base = "supplies"
intent = "supplies.toml"
edits = ["add:68/20:0,8.2,11,8.8"]
fails = ["supply AVDD/DVDD apart"]

[[case]]
name = "dvss_without_taps"
base = "supplies"
intent = "supplies.toml"
edits = ["cut:65/44:2.9,3.9,8.1,5.1"]
fails = ["supply DVSS taps", "substrate marker DVSS taps inside"]

# --- inputs that must fail ------------------------------------------------------------------------

[[case]]
name = "gds_missing"
base = "diff_pair_n_w2_l0p5"
gds = "missing"
fails = ["gds"]
says = { "gds" = "the GDS is missing" }

[[case]]
name = "gds_garbled"
base = "diff_pair_n_w2_l0p5"
gds = "garbled"
fails = ["gds"]
says = { "gds" = "can't read it" }

[[case]]
name = "intent_missing"
base = "diff_pair_n_w2_l0p5"
intent = "no_such_intent.toml"
fails = ["intent"]
says = { "intent" = "the intent file is missing" }

[[case]]
name = "intent_garbled"
base = "diff_pair_n_w2_l0p5"
intent = "garbled.toml"
fails = ["intent"]
says = { "intent" = "not TOML" }

[[case]]
name = "intent_unknown_key"
base = "diff_pair_n_w2_l0p5"
intent = "unknown_key.toml"
fails = ["intent"]
says = { "intent" = "unknown key 'rings'" }

[[case]]
name = "intent_nothing_to_check"
base = "diff_pair_n_w2_l0p5"
intent = "nothing_to_check.toml"
fails = ["intent"]
says = { "intent" = "names nothing to check" }

[[case]]
name = "intent_net_not_in_gds"
base = "diff_pair_n_w2_l0p5"
intent = "net_not_in_gds.toml"
fails = ["nets"]
says = { "nets" = "'AVSS', which no label of the GDS carries" }

[[case]]
name = "intent_set_matches_nothing"
base = "diff_pair_n_w2_l0p5"
intent = "set_matches_nothing.toml"
fails = ["devices"]
says = { "devices" = "matches no device" }

[[case]]
name = "intent_device_in_two_sets"
base = "diff_pair_n_w2_l0p5"
intent = "device_in_two_sets.toml"
fails = ["devices"]
says = { "devices" = "each device may belong to one" }

[[case]]
name = "intent_of_another_cell"
base = "diff_pair_n_w2_l0p5"
intent = "another_cell.toml"
fails = ["gds"]
says = { "gds" = "no cell 'diff_pair_p_w4_l1'" }
