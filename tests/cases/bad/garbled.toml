# expect: is not TOML
# A deliberate bad input for the build: a garbled file.
[[cell]
name = "pair
