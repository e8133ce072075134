* rg_cwdly_1: checking-window generator, CW is CLK inverted and delayed by tau
.subckt rg_cwdly_1 CLK CW VDD VDDV VSS
* FIRST STAGE
* Three devices in series on each side. The narrow NMOS stack pulls D1 down slowly into
* the wide gates of the second stage, which sets most of tau_close.
XN0 D1 CLK N1A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN1 N1A CLK N1B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN2 N1B CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 D1 CLK P1A VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP1 P1A CLK P1B VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP2 P1B CLK VDDV VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* SECOND STAGE
XN3 D2 D1 N2A VSS sg13_lv_nmos w=1.17u l=0.13u ng=1
XN4 N2A D1 N2B VSS sg13_lv_nmos w=1.17u l=0.13u ng=1
XN5 N2B D1 VSS VSS sg13_lv_nmos w=1.17u l=0.13u ng=1
XP3 D2 D1 P2A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 P2A D1 P2B VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP5 P2B D1 VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* OUTPUT STAGE
* Two fingers as wide as the diffusion bands allow, so that tau moves little with the
* count of flops on CW.
XN6 CW D2 VSS VSS sg13_lv_nmos w=2.34u l=0.13u ng=2
XP6 CW D2 VDDV VDD sg13_lv_pmos w=2.9u l=0.13u ng=2
.ends rg_cwdly_1
