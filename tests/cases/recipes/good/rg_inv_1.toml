kind = "logic"
sites = 3
