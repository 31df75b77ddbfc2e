[margin]
Cnt_f = 0.15
