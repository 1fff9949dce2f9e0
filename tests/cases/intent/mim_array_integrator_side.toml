# Intent of mim_array_integrator_side for daelith.check.layout (the format: its docstring).
cell = "mim_array_integrator_side"

[devices]
CSA = { kind = "mim", top = "CSA_T", bottom = "CSA_B" }
CSB = { kind = "mim", top = "CSB_T", bottom = "CSB_B" }
CF = { kind = "mim", top = "CF_T", bottom = "CF_B" }
CDAC = { kind = "mim", top = "CDAC_T", bottom = "CDAC_B" }

# the core groups are one matched array inside the p-tap ring on SUB; the ring of dummy units,
# both plates on DUM, stands at both ends of every row
[[matched]]
name = "array"
devices = ["CSA", "CSB", "CF", "CDAC"]
ring = "SUB"
off = ["DUM"]

# every group's centroid at the array's centre
[[centroid]]
devices = ["CSA", "CSB", "CF", "CDAC"]

[supplies]
AVSS = "SUB"
