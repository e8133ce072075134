* inverting 2-to-1 mux: select inverter, two transmission gates, output inverter
.subckt rg_mux2_row A0 A1 S Y VDD VDDV VSS
XN0 SN S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP0 SN S VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN1 M SN A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 M S A0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 M S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 M SN A1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 Y M VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 Y M VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_mux2_row
