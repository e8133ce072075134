kind = "floorplan"

# select inverter and the A0 gate below, the A1 gate and output inverter above
[[half]]
nmos = "XN0 | XN1"
pmos = "XP0 | XP1"

[[half]]
nmos = "XN2 | XN3"
pmos = "XP2 | XP3"
