# vdd 0.01 V below the kit's lowest shipped supply (1.28 V today): accepted.
[[corner]]
name = "ss_n40C_1v27"
process = "ss"
vdd = 1.27
temp = -40
