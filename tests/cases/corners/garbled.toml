kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = = 125
