[margin]
Gat_a4 = 0.405
