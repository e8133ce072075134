* two-input NAND with two fingers on every device
.subckt rg_nand2_2 A B Y VDD VDDV VSS
XN0 Y A n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XN1 n1 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDDV VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XP1 Y B VDDV VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends rg_nand2_2
