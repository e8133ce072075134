kind = "floorplan"

# input inverters at the ends, Y in the middle of the complementary stage
[[half]]
nmos = "XN0 XN3 XN2 XN4 XN5 XN1"
pmos = "XP0 XP3 XP2 XP4 XP5 XP1"
