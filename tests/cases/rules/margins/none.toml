[margin]
