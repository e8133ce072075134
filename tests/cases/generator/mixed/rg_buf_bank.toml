kind = "floorplan"

[[half]]
nmos = "XN10 XN20 | XN30 XN40 | XN50 | XN11 XN21 | XN31 XN41 | XN51"
pmos = "XP10 XP20 | XP30 XP40 | XP50 | XP11 XP21 | XP31 XP41 | XP51"
