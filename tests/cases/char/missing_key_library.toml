[switch_probe]
kind = "level_up"
function = "A"
inputs = { A = "VDD" }
outputs = { X = "VDDH" }
power = ["VDD", "VDDH"]
data = "A"
enable = ""
