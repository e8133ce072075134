* five buffers with the first stages placed together, so every middle net crosses the channel
.subckt rg_buf_bank A1 A2 A3 A4 A5 X1 X2 X3 X4 X5 VDD VDDV VSS
XN10 M1 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP10 M1 A1 VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN20 M2 A2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP20 M2 A2 VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN30 M3 A3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP30 M3 A3 VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN40 M4 A4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP40 M4 A4 VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN50 M5 A5 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP50 M5 A5 VDDV VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN11 X1 M1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP11 X1 M1 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN21 X2 M2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP21 X2 M2 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN31 X3 M3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP31 X3 M3 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN41 X4 M4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP41 X4 M4 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN51 X5 M5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP51 X5 M5 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_buf_bank
