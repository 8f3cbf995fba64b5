[[corner]
name = "fast_1p32V_125C"
