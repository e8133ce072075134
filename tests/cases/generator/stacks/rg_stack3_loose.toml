kind = "logic"

[function]
Y = "!A"
