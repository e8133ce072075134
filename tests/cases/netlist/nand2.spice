* nand2 with a continued device line and scaled values
.subckt nand2 A B Y VDD VDDV VSS
XN0 Y A x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 x B VSS VSS sg13_lv_nmos
+ w=740n l=130n  $ same device in nanometres
XP0 Y A VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends nand2
