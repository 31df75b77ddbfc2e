[[column]]
kind = "lv"
lower_n = ["MN1"]
lower_p = ["MP1"]

[[column]]
kind = "hv_in"
n = ["MN0"]
upper_p = ["MP0"]
