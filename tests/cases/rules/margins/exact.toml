[margin]
Cnt_a = 0.165
