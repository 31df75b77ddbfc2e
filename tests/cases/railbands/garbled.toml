[margin]
Mn_b = 0.25 um
