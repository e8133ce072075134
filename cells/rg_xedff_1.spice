* rg_xedff_1: transmission-gate flip-flop with a cross-edge transition detector and error latch
.subckt rg_xedff_1 CLK D CW ER Q ERR VDD VDDV VSS
* CLOCK INVERTERS
XN0 CLKB CLK VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP0 CLKB CLK VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XN1 CLKI CLKB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 CLKI CLKB VDDV VDD sg13_lv_pmos w=0.52u l=0.13u ng=1

* INPUT INVERTER
* The wide PMOS puts the trip point high, so on a slow rising D the D-with-NM branch has its
* gate well up before NM starts to fall.
XN2 ND D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 ND D VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* DELAY
* Two inverters hold NM back from ND, so a late D edge keeps a detector branch on long enough to
* pull DYN past the keeper. The wide NMOS of the first stage loads ND for the same reason, and
* the wide PMOS of the second stage keeps the master's settle short.
XN3 NDB ND VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 NDB ND VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN4 NDD NDB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 NDD NDB VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1

* MASTER
XN5 NM CLKB NDD VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XP5 NM CLKI NDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XN6 M NM VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6 M NM VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP7 MFP M VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP8 NM CLKB MFP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN7 NM CLKI MFN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN8 MFN M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1

* SLAVE
XN9 S CLKI M VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP9 S CLKB M VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN10 SB S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP10 SB S VDDV VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
XP11 SFP SB VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP12 S CLKI SFP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN11 S CLKB SFN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN12 SFN SB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1

* OUTPUT INVERTER
XN13 Q SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP13 Q SB VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* DETECTOR
XP14 DYN CW VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
* Each branch has a footer of its own, so the DYN drains can sit at both ends of one
* diffusion with the footers sharing VSS in its middle.
XN14 F1 CW VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN15 DYN D X1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN16 X1 NM F1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN24 F2 CW VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN17 DYN ND X2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN18 X2 M F2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN19 DYNB DYN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* The wide PMOS of the DYNB inverter raises its trip point, so a shallow dip of DYN is flagged.
XP15 DYNB DYN VDDV VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* Two keeper devices in series, because a single one at the smallest contacted width is
* strong enough to hold DYN against a branch in the slow pre-edge cases.
XP16 DYN DYNB KP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP21 KP DYNB VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* ERROR LATCH
XP17 YP DYNB VDDV VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XP18 Y ERR YP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XN20 Y DYNB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN21 Y ERR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP19 EP ER VDDV VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XP20 ERR Y EP VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XN22 ERR ER VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN23 ERR Y VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends rg_xedff_1
