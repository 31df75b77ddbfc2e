[[column]]
kind = "hv"
n = ["MN0"]
p = ["MP0"]
