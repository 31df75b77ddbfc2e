[[column]]
kind = "lv"
lower_n = ["MN0", "MN1"]
lower_p = ["MP1", "MP0"]
upper_p = ["MP2"]
