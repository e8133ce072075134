* two cross-coupled inverter pairs placed apart, four trunks cross the middle
.subckt rg_latch_pair B C VDD VDDV VSS
XN0 C D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 C D VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 E B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 E B VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 B E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 B E VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 D C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 D C VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_latch_pair
