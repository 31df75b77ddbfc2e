[[column]]
kind = "hv"
n = ["MN1", "MN2", "MN3"]
p = ["MP1", "MP2", "MP3"]

[[column]]
kind = "lv"
lower_n = ["MN0"]
lower_p = ["MP0"]
