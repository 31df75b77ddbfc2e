[[column]]
kind = "lv"
lower_n = ["MN0", "MN1", "MN9"]
lower_p = ["MP1", "MP0"]
upper_p = ["MP2"]
upper_n = ["MN2"]
