[margins]
Gat_b = 0.20
