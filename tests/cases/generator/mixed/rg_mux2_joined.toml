kind = "floorplan"

# no break after the select inverter, whose SN output is not a transmission gate terminal
[[half]]
nmos = "XN0 XN1 XN2 | XN3"
pmos = "XP0 | XP1 XP2 | XP3"
