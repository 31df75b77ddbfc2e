[margin]
Cnt_c = 0.08
