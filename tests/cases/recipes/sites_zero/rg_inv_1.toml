kind = "logic"
sites = 0
