# expect: nokind
# A deliberate bad input for the build: an unknown cell kind.
[[cell]]
name = "x"
kind = "nokind"
