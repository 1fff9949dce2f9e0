# expect: ratio = 0
# A deliberate bad input for the build: a mirror ratio of 0.
[[cell]]
name = "mirror"
kind = "CascodeMirror"
ratio = 0
