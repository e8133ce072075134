kind = "floorplan"
align = [["XP1", "XP2", "XP0"]]

[[half]]
nmos = "XN0 XN1"
pmos = "XP0 XP1"

[[half]]
nmos = "XN2"
pmos = "XP2"
