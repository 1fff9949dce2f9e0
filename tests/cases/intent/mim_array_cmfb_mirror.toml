# Intent of mim_array_cmfb_mirror for daelith.check.layout (the format: its docstring).
cell = "mim_array_cmfb_mirror"

[devices]
CHP = { kind = "mim", top = "CHP_T", bottom = "CHP_B" }
C1P = { kind = "mim", top = "C1P_T", bottom = "C1P_B" }
C2P = { kind = "mim", top = "C2P_T", bottom = "C2P_B" }
CHN = { kind = "mim", top = "CHN_T", bottom = "CHN_B" }
C1N = { kind = "mim", top = "C1N_T", bottom = "C1N_B" }
C2N = { kind = "mim", top = "C2N_T", bottom = "C2N_B" }

# one matched row inside the p-tap ring on SUB, the ring of dummy units (both plates on DUM) at
# both ends; the pattern is a mirror image, so there is no centroid item
[[matched]]
name = "array"
devices = ["CHP", "C1P", "C2P", "CHN", "C1N", "C2N"]
ring = "SUB"
off = ["DUM"]

[supplies]
AVSS = "SUB"
