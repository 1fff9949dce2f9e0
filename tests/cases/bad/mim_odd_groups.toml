# expect: odd in a grid
# A deliberate bad input for the build: two groups of odd count, which cannot both have the centre as centroid.
[[cell]]
name = "mim"
kind = "MimArray"
groups = { CA = 3, CB = 7 }
columns = 5
