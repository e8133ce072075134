kind = "floorplan"

# A inverter with one series pair in each row below, B inverter with the other pairs above
[[half]]
nmos = "XN0 XN3 XN2"
pmos = "XP0 XP3 XP2"

[[half]]
nmos = "XN1 XN5 XN4"
pmos = "XP1 XP5 XP4"
