kind = "logic"
tight_stacks = true

[function]
Y = "!(A&B&C)"
