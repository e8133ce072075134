kind = "logic"
