* rg_nor2_wide: NOR2 whose first PMOS has its first contact on the top channel track
.subckt rg_nor2_wide A B Y VDD VDDV VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP0 P A VDDV VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XP1 Y B P VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends rg_nor2_wide
