[[column]]
kind = "lv"
lower_n = ["MN0"]
lower_p = ["MP1"]

[[column]]
kind = "hv_in"
n = ["MN1"]
p = ["MP0"]
