[[column]]
kind = "lv"
lower_n = ["MN0"]
lower_p = ["MP1"]
upper_p = ["MP0"]
upper_n = ["MN1"]
