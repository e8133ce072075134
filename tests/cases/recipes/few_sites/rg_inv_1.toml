kind = "logic"
sites = 2
