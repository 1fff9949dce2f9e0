# Intent of mim_array_1to4 for daelith.check.layout (the format: its docstring).
cell = "mim_array_1to4"

[devices]
CA = { kind = "mim", top = "CA_T", bottom = "CA_B" }
CB = { kind = "mim", top = "CB_T", bottom = "CB_B" }

# the core groups are one matched array inside the p-tap ring on SUB; the ring of dummy units,
# both plates on DUM, stands at both ends of every row
[[matched]]
name = "array"
devices = ["CA", "CB"]
ring = "SUB"
off = ["DUM"]

# every group's centroid at the array's centre
[[centroid]]
devices = ["CA", "CB"]

[supplies]
AVSS = "SUB"
