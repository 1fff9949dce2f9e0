# A deliberate bad input: not TOML.
cell = "diff_pair_n_w2_l0p5
[[matched]
name = pair
