* rg_nand3_tight: three-input NAND, a stack of three gate nets
.subckt rg_nand3_tight A B C Y VDD VDDV VSS
XN0 Y A NA VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 NA B NB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 NB C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XP1 Y B VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XP2 Y C VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends rg_nand3_tight
