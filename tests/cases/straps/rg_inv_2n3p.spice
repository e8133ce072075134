* inverter with two NMOS and three PMOS fingers, so one gate column has no NMOS
.subckt rg_inv_2n3p A Y VDD VDDV VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDDV VDD sg13_lv_pmos w=3.36u l=0.13u ng=3
.ends rg_inv_2n3p
