[margin]
LU_b = 20.0
