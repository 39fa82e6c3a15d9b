# The name says 1v20, the values say 1.25 V.
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.25
temp = 25
