# The supplies cell of cells.py: analog and digital supplies, the DVSS taps in the marker.
cell = "supplies"

[supplies]
AVDD = "AVDD"
AVSS = "AVSS"
DVDD = "DVDD"
DVSS = "DVSS"
