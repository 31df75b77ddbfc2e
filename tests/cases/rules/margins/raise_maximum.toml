[margin]
LU_b = 20.005
