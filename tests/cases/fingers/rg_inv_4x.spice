* four-finger inverter for the placer and generator tests
.subckt rg_inv_4x A Y VDD VDDV VSS
XN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XP0 Y A VDDV VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends rg_inv_4x
