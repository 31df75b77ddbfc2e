[[column]]
kind = "lv"
lower_n = ["MN1"]
lower_p = ["MP1"]

[[column]]
kind = "hv_in"
n = ["MP0"]
p = ["MN0"]
