kind = "logic"
sites = true
