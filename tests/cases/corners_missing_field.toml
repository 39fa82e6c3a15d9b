# temp is missing.
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.20
