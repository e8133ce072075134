* buffer with three output fingers as wide as the diffusion bands allow
.subckt rg_buf_full_band A X VDD VDDV VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 net1 A VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=3.51u l=0.13u ng=3
XP1 X net1 VDDV VDD sg13_lv_pmos w=4.35u l=0.13u ng=3
.ends rg_buf_full_band
