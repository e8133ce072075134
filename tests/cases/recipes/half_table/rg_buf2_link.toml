kind = "floorplan"

[half]
nmos = "XN0 XN1 XN2"
pmos = "XP0 XP1 XP2"
