* rg_tg2: two transmission gates in series, A to X to Y
.subckt rg_tg2 A Y S SN VDD VDDV VSS
XN1 X S A VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XN2 Y S X VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP1 X SN A VDD sg13_lv_pmos w=0.52u l=0.13u ng=1
XP2 Y SN X VDD sg13_lv_pmos w=0.52u l=0.13u ng=1
.ends rg_tg2
