kind = "floorplan"

# a floorplan of the cross-edge flop that routes with Metal1 jogs on some columns
align = [["XP9", "XP8"], ["XP12", "XP5"]]
home = {CLKI = "upper", D = "lower", DYNB = "upper", ERR = "lower", M = "lower", ND = "lower", NDB = "upper", NDD = "upper", NM = "upper", S = "lower", Y = "lower"}
[[half]]
nmos = "XN19 XN3 | XN2 | XN17 XN18 XN24 XN14 XN16 XN15 | XN10 XN12 XN11 XN9 | XN13"
pmos = "XP15 XP3 | XP2 | - - XP14 XP21 XP16 - | XP10 XP13 | XP9 XP12 XP11"
[[half]]
nmos = "XN23 XN22 | XN21 XN20 | XN0 XN1 | XN4 XN5 XN7 XN8 XN6"
pmos = "XP20 XP19 | XP18 XP17 | XP0 XP1 | XP7 XP8 XP5 XP4 XP6"
