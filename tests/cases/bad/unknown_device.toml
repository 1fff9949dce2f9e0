# expect: device = 'nfet_99v9'
# A deliberate bad input for the build: an unknown device.
[[cell]]
name = "pair"
kind = "DiffPair"
device = "nfet_99v9"
