[[column]]
kind = "lv"
lower_n = ["MN0", "MP1"]
lower_p = ["MN1", "MP0"]
upper_p = ["MP2"]
upper_n = ["MN2"]
