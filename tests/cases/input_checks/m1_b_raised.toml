[margin]
M1_b = 0.21
