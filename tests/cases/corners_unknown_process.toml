# fs is not a process the kit ships.
[[corner]]
name = "fs_025C_1v20"
process = "fs"
vdd = 1.20
temp = 25
