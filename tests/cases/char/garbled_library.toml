[switch_probe]
kind = "level_up"
function = "A
