kind = "floorplan"

# AN goes up to the NAND, Z comes back down to the output inverter
[[half]]
nmos = "XN0 XN3"
pmos = "XP0 XP3"

[[half]]
nmos = "XN1 XN2"
pmos = "XP1 XP2"
