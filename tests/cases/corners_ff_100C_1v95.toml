# The kit's ff_100C_1v95 as a validation point: fa_4's outputs have unequal max_capacitance.
[[corner]]
name = "ff_100C_1v95"
process = "ff"
vdd = 1.95
temp = 100
validation = true
