[margin]
Gat_a = 0.135
