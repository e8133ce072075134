* two-input XOR: input inverters and a complementary stage on both polarities
.subckt rg_xor2_logic A B Y VDD VDDV VSS
XN0 AN A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP0 AN A VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN1 BN B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP1 BN B VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN2 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 Y AN n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN5 n2 BN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 Y AN p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 p1 B VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 Y A p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP5 p2 BN VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_xor2_logic
