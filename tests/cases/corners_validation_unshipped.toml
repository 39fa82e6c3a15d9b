# validation = true on a point the kit does not ship: refused.
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.20
temp = 25
validation = true
