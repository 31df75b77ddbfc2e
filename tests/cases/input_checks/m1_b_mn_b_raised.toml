[margin]
M1_b = 0.21
Mn_b = 0.23
