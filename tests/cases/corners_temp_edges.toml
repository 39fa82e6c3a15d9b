# The device models' range is -40..125 C: both ends are inside, one degree
# past either end is an extrapolation.
[[corner]]
name = "tt_125C_1v20"
process = "tt"
vdd = 1.20
temp = 125

[[corner]]
name = "tt_126C_1v20"
process = "tt"
vdd = 1.20
temp = 126

[[corner]]
name = "tt_n40C_1v20"
process = "tt"
vdd = 1.20
temp = -40

[[corner]]
name = "tt_n41C_1v20"
process = "tt"
vdd = 1.20
temp = -41
