kind = "floorplan"

[[half]]
nmos = "XN23 XN22 | XN20 XN21 | XN0 XN1 | - XN5 XN7 XN8 XN6"
pmos = "XP20 XP19 | XP17 XP18 | XP0 XP1 | XP7 XP8 XP5 - XP6"
