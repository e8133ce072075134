* rg_buf_1: two-stage buffer
.subckt rg_buf_1 A X VDD VDDV VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP0 net1 A VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 X net1 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_buf_1
