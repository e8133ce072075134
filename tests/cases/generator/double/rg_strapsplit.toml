kind = "floorplan"
[home]
A = "lower"
[[half]]
nmos = "XN0"
pmos = "XP0"
[[half]]
nmos = "XN1 | XN2"
pmos = "XP1 | XP2"
