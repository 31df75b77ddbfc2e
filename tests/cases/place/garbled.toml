[[column]
kind = "lv"
