# vdd_io is not a corner field.
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.20
temp = 25
vdd_io = 3.3
