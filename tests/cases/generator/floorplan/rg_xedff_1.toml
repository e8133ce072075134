kind = "floorplan"

# LOWER HALF: clocks, input delay, master gate, slave loop and output
[[half]]
nmos = "XN0 XN1 | XN13 XN10 | XN11 XN12 XN6 | XN2 XN3 | XN4 XN5"
pmos = "XP0 XP1 | XP13 XP10 | XP12 XP11 XP6 | XP2 XP3 | XP4 XP5"

# UPPER HALF: slave gate, master loop, detector and error latch
[[half]]
nmos = "XN9 | XN7 XN8 XN14 XN16 XN15 XN17 XN18 | XN19 XN22 XN23 XN21 XN20"
pmos = "XP9 | XP8 XP7 XP14 XP16 XP21 - - | XP15 XP19 XP20 | XP18 XP17"
