kind = "floorplan"

[[half]]
nmos = "XN1 XN2"
pmos = "XP1 XP2"
