* master latch, clock inverters and error latch of a cross-edge flop, as one row
.subckt rg_master_row CLK NDD DYNB ER ERR NM M CLKB CLKI VDD VDDV VSS
XN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP0 CLKB CLK VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XN1 CLKI CLKB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 CLKI CLKB VDDV VDD sg13_lv_pmos w=0.52u l=0.13u ng=1
XN5 NM CLKB NDD VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP5 NM CLKI NDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XN6 M NM VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6 M NM VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP7 MFP M VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP8 NM CLKB MFP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN7 NM CLKI MFN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN8 MFN M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP17 YP DYNB VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP18 Y ERR YP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN20 Y DYNB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN21 Y ERR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP19 EP ER VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XP20 ERR Y EP VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XN22 ERR ER VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN23 ERR Y VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends rg_master_row
