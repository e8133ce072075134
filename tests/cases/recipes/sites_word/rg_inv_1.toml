kind = "logic"
sites = "three"
