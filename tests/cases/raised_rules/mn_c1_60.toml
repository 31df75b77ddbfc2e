[margin]
Mn_c1 = 0.06
