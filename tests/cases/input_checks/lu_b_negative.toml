[margin]
LU_b = -0.5
