# Intent of res_array_w0p35_1to4 for daelith.check.layout (the format: its docstring).
cell = "res_array_w0p35_1to4"

[devices]
# A's and B's segments: their ends touch A1, A2, A_link... and B1, B2, B_link...
A = { kind = "res", ends = "A*" }
B = { kind = "res", ends = "B*" }

# one row inside the p-tap ring on SUB; the dummy segments at both ends have both heads on SUB
[[matched]]
name = "pair"
devices = ["A", "B"]
ring = "SUB"
off = ["SUB"]

# A against B: one centroid
[[centroid]]
devices = ["A", "B"]

[supplies]
AVSS = "SUB"
