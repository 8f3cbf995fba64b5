[[corner]]
name = "fast_1p32V_125C"
process = "nokit"
vdd = 1.32
temp = 125
