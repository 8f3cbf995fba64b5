[[corner]]
name = "fast_1p32V_125C"
process = "ff"
vdd = "high"
temp = 125
