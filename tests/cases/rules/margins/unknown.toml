[margin]
Gat_e = 0.10
