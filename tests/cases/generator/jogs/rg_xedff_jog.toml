kind = "floorplan"

# a floorplan of the cross-edge flop that routes with Metal1 jogs on some columns
align = [["XP9", "XP8"], ["XP12", "XP5"]]
[[half]]
nmos = "XN17 XN18 XN24 XN14 XN16 XN15 | XN23 XN22 XN13 | XN9 XN11 XN12 XN10"
pmos = "- - - XP14 XP21 XP16 | XP20 XP19 XP11 XP12 XP9 | XP13 XP10"
[[half]]
nmos = "XN2 XN19 | XN3 XN20 XN21 XN4 | XN6 XN8 XN7 XN5 - | XN0 XN1"
pmos = "XP2 XP15 | XP3 XP17 XP18 | - XP6 XP4 XP5 XP8 XP7 | XP0 XP1"
