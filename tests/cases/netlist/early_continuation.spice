* the first statement is a continuation
+ w=0.74u l=0.13u
.subckt inv A Y VDD VDDV VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDDV VDD sg13_lv_pmos w=1.12u l=0.13u
.ends inv
