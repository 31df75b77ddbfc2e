[margin]
Gat_a3 = 0.455
