* rg_inv_1: inverter, logic on VDDV, NWell on VDD
.subckt rg_inv_1 A Y VDD VDDV VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_inv_1
