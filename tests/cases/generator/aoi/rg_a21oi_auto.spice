* and-or-invert, Y = !(A1 & A2 | B1)
.subckt rg_a21oi_auto A1 A2 B1 Y VDD VDDV VSS
XN0 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 p1 A1 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 p1 A2 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_a21oi_auto
