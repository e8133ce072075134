kind = "floorplan"
home = {A = 1}

[[half]]
nmos = "XN0 XN1"
pmos = "XP0 XP1"

[[half]]
nmos = "XN2"
pmos = "XP2"
