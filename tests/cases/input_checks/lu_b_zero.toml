[margin]
LU_b = 0
