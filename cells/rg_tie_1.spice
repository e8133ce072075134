* rg_tie_1: HI and LO outputs, each held by a device whose gate is the other output
.subckt rg_tie_1 HI LO VDD VDDV VSS
XN0 LO HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 HI LO VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rg_tie_1
