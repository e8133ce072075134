* and2 with a two-finger output
.subckt rg_and2_2 A B X VDD VDDV VSS
XN0 nz A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 nz A VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 nz B VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 X nz VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP2 X nz VDDV VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends rg_and2_2
