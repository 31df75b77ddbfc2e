[margin]
LU_b = 19.5
