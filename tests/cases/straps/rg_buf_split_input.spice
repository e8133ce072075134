* buffer with the input PMOS in two fingers and the NMOS in one, as in the kit's sg13g2_buf_4
.subckt rg_buf_split_input A X VDD VDDV VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 net1 A VDDV VDD sg13_lv_pmos w=1.68u l=0.13u ng=2
XN1 X net1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XP1 X net1 VDDV VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends rg_buf_split_input
