* rg_buf2_link: B inverted to A, A driving one inverter in each half
.subckt rg_buf2_link B Y1 Y2 VDD VDDV VSS
XN0 A B VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP0 A B VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XN1 Y1 A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP1 Y1 A VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XN2 Y2 A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP2 Y2 A VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends rg_buf2_link
