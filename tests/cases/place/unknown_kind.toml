[[column]]
kind = "lvx"
lower_n = ["MN0", "MN1", "MN2"]
lower_p = ["MP0", "MP1", "MP2"]
