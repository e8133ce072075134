* rg_stack3: inverter with three devices in series on each side
.subckt rg_stack3 A Y VDD VDDV VSS
XN0 Y A NA VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN1 NA A NB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN2 NB A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 Y A PA VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XP1 PA A PB VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XP2 PB A VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends rg_stack3
