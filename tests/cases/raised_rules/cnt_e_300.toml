[margin]
Cnt_e = 0.3
