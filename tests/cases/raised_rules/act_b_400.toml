[margin]
Act_b = 0.4
