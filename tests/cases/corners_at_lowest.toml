# vdd exactly at the kit's lowest shipped supply (1.28 V today): refused.
[[corner]]
name = "ss_n40C_1v28"
process = "ss"
vdd = 1.28
temp = -40
