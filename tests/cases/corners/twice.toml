[[corner]]
name = "fast_1p32V_125C"
process = "ff"
vdd = 1.32
temp = 125

[[corner]]
name = "fast_1p32V_125C"
process = "ff"
vdd = 1.32
temp = -40
