[margin]
Mn_a = 0.28
Mn_b = 0.29
