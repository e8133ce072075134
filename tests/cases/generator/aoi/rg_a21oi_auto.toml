kind = "logic"

[function]
Y = "!(A1 & A2 | B1)"
