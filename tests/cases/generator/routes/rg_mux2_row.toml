kind = "floorplan"

# both transmission gates share M, each on a split poly column
[[half]]
nmos = "XN0 | XN1 XN2 | XN3"
pmos = "XP0 | XP1 XP2 | XP3"
