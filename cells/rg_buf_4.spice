* rg_buf_4: two-stage buffer, output stage four times that of rg_buf_1
.subckt rg_buf_4 A X VDD VDDV VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 net1 A VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XP1 X net1 VDDV VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends rg_buf_4
