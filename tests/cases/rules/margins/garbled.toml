[margin]
Gat_b = 0.20
NW_b1 =
