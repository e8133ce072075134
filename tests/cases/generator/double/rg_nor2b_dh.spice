* Y = !A & B on two rows: the lower row inverts A and buffers the upper NAND output
.subckt rg_nor2b_dh A B Y VDD VDDV VSS
XN0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 AN A VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 Y Z VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 Z AN n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Z AN VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Z B VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_nor2b_dh
