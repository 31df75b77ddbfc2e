# one clamp and one shifter for the library.toml reader's tests

[iso_and_x1]
kind = "isolation"
function = "A & EN"
inputs = { A = "VDD", EN = "VDD" }
outputs = { X = "VDD" }
power = ["VDD"]
ground = ["VSS"]
data = "A"
enable = "EN"

[lsup_xc_x1]
kind = "level_up"
function = "A"
inputs = { A = "VDD" }
outputs = { X = "VDDH" }
power = ["VDD", "VDDH"]
ground = ["VSS"]
data = "A"
enable = ""
