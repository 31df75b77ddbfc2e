[margin]
Gat_b = 0.18
