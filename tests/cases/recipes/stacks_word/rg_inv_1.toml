kind = "logic"
sites = 3
tight_stacks = "yes"
