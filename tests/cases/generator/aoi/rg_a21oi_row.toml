kind = "floorplan"

# B1 sits between the Y and the Y-p1 contact columns
[[half]]
nmos = "XN2 XN0 XN1"
pmos = "XP2 XP0 XP1"
