[[column]]
kind = "hv_in"
n = ["MN0", "MN1"]
p = ["MP0", "MP1"]
